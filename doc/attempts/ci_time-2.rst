..
   ----------------------------------------------------------------------------
   ci_time-2.rst  Stage run CPU time, attempt 2: tolerances and integration
   ----------------------------------------------------------------------------

=========================================================
Stage run CPU time, attempt 2: tolerances and integration
=========================================================

With trtol 1 kept, the tolerances and the integration method were varied
on the first 11 periods of the stage bench at tt (core extracted), which
hold the wake-up and three conversions. The reference run took 4711 time
points, 18806 Newton iterations and 137 s alone; runs side by side were
compared with each other, because a shared machine moves the time by up to
20 %.

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Analysis time (s), side by side
   * - reference (reltol 1e-3, trtol 1)
     - 18828
     - 109
   * - vntol 1e-5
     - 18530
     - 110
   * - xmu 0.3
     - 18411
     - 116
   * - method gear
     - 25384
     - 162
   * - method gear, maxord 3
     - 25707
     - 153

Two whole runs at tt with the error control held constant, reltol 2e-3 with
trtol 0.5 and reltol 3e-3 with trtol 0.33, took 9.2 CPU-minutes each.

Result
======

No setting cut the time by more than a few percent, and gear integration
took 40 % more steps. Device evaluation takes three quarters of the time
(104 of 137 s), for about 880 transistors and 1160 extracted capacitors,
at four iterations a time point and about 360 accepted time points a
period.
