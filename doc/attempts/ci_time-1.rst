..
   ----------------------------------------------------------------------------
   ci_time-1.rst  Stage run CPU time, attempt 1: error control
   ----------------------------------------------------------------------------

============================================
Stage run CPU time, attempt 1: error control
============================================

The stage bench converts 32 staircase levels after a counted wake-up from
power-down, 41 periods in all, and one run at tt must take at most 8
CPU-minutes. The run took 9.5 CPU-minutes with the core extracted, at
reltol 1e-3, trtol 1 and steps of up to 10 ns.

Tried
=====

The truncation-error control was loosened so that the quiet part of each
phase takes fewer and longer steps. Each setting ran the stage bench at tt on
the same netlists and was compared with reltol 1e-4 (residue error 0.20 mV).

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU-minutes
     - Residue error (mV)
   * - trtol 7 (the default)
     - 5.0
     - 0.84
   * - trtol 2
     - 7.3
     - 0.35
   * - trtol 7, chgtol 1e-15
     - 7.3
     - 0.51

Result
======

Every setting that met the budget moved the residue error by 0.15 mV or
more, a quarter of its 0.6 mV limit, because the summing nodes float during
PH2 and the looser control lets them drift. None was kept.
