..
   ----------------------------------------------------------------------------
   ci_time-4.rst  Stage run CPU time, attempt 4: ladder switch fingers
   ----------------------------------------------------------------------------

====================================================
Stage run CPU time, attempt 4: ladder switch fingers
====================================================

With the comparators, the ladder and the bias generator drawn and simulated
from their extractions, one stage run at tt (`signoff sim` of the stage bench
at 2.5 MS/s) took about 9.8 CPU-minutes beside two other runs, against a
budget of 8, where the same run with those blocks on their schematics took
6.5 CPU-minutes alone. Magic extracts every finger of a transistor as a
transistor of its own, and the ladder's cut switches were drawn as 40 and 80
fingers of 5 and 10 µm, 120 transistors of the stage's 1190.

Tried
=====

A copy of the extracted ladder with the fingers of each switch merged into
one transistor ran 11 periods of the stage bench in 518 s against 550 s,
three runs side by side. The switches only change state at power-down, so
they were redrawn as 10 and 20 fingers of 20 and 40 µm, turned along the
string (design notes, 6.12).

Result
======

Kept. The extracted ladder holds 48 transistors instead of 138, its worst tap
pair moved 0.12 to 0.15 mV closer to its place, and one stage run at tt took
8.6 CPU-minutes alone, still over the budget.
