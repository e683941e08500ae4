..
   ----------------------------------------------------------------------------
   ci_time-3.rst  Stage run CPU time, attempt 3: device bypass
   ----------------------------------------------------------------------------

============================================
Stage run CPU time, attempt 3: device bypass
============================================

ngspice can skip the evaluation of a device whose terminal voltages moved
less than the tolerances since the last iteration (option bypass). Since
device evaluation takes three quarters of the stage run (attempt 2), the
whole stage bench was run with bypass 1 at each corner on the netlists of
the last CI run, and every conversion was compared with that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU-minutes, three runs side by side
     - Largest change of a conversion's residue error (mV)
     - Residue error (mV), without and with bypass
   * - tt
     - 5.3
     - 0.144
     - 0.241, 0.366
   * - ss_cold
     - 6.1
     - 0.084
     - 0.145, 0.173
   * - ff_hot
     - 5.7
     - 0.179
     - 0.370, 0.486

Result
======

Bypass met the budget with room to spare and left every code unchanged, but
it moved the residue error by up to 0.18 mV, and at ff_hot the error rose
to 0.49 mV of the 0.6 mV limit. It was not kept. The stage run stays at
9.5 CPU-minutes at tt, over its 8-minute budget, and is recorded as out of
reach with the present netlists and simulator.
