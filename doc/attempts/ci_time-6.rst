..
   ----------------------------------------------------------------------------
   ci_time-6.rst  Stage run CPU time, attempt 6: bench drivers and costs
   ----------------------------------------------------------------------------

======================================================
Stage run CPU time, attempt 6: bench drivers and costs
======================================================

After attempts 4 and 5 one stage run at tt takes 8.6 CPU-minutes alone,
against a budget of 8.

Tried
=====

The four kit inverters that drive PH1, PH1E, PH2 and PD were made inv_1 in
place of inv_4, which takes 24 of the stage's 1100 transistors out, and the
first 11 periods of the stage bench were run with each, side by side: 129.0
against 129.4 s, the same in iterations and time points within 3 %.

Each drawn block was then taken from extraction alone, on the same 11
periods, four runs side by side.

.. list-table::
   :header-rows: 1

   * - Blocks extracted beside the MDAC core
     - CPU seconds
     - Device load time (s)
   * - none
     - 107.8
     - 81.4
   * - bias generator
     - 106.3
     - 79.3
   * - ladder (30 switch fingers)
     - 114.2
     - 86.2
   * - six comparators
     - 130.6
     - 98.9

Every run took the same number of time points and iterations within 1 %.
The extracted comparator holds 50 transistors against 41 on the schematic
and 214 coupling and ground capacitances among its 31 nets, 1284 in the
stage. By an estimate from the load time per transistor, the capacitances
take about two thirds of the comparators' 21 %. A copy with the comparators' capacitances
under 0.1 fF dropped, a third of them, saved 4.5 % of a whole run, which the
extraction that signoff makes does not allow.

Result
======

The smaller drivers saved nothing and were not kept. The remaining excess
comes with the extracted comparators, which every bench of the stage
configuration must simulate, and the budget stands missed with 8.6
CPU-minutes as its best figure. A comparator drawn with its shared lines
shielded from its inner nets would couple fewer pairs of nets, which is
left to the layout of the sub-ADC as one cell.
