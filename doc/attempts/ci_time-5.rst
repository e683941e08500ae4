..
   ----------------------------------------------------------------------------
   ci_time-5.rst  Stage run CPU time, attempt 5: step control
   ----------------------------------------------------------------------------

===========================================
Stage run CPU time, attempt 5: step control
===========================================

After attempt 4 one stage run at tt takes 8.6 CPU-minutes alone with the
sub-ADC and bias extracted. The stage bench gives `tran 0.5n TSTOP 0 10n`,
and a larger print step could have let ngspice take longer steps after each
of the twelve edges of the phase sources in a period.

Tried
=====

The first 11 periods of the stage bench (wake-up and two conversions) were
run with print steps of 0.5, 1 and 2 ns, three runs side by side on the same
netlists.

.. list-table::
   :header-rows: 1

   * - Print step
     - CPU seconds
     - Accepted and rejected time points
   * - 0.5 ns
     - 142.8
     - 3273, 1040
   * - 1 ns
     - 145.9
     - 3272, 1040
   * - 2 ns
     - 141.3
     - 3271, 1040

Result
======

The time points are set by the truncation error at the circuit's own edges,
not by the sources' breakpoints, and no setting saved time. Not kept.
