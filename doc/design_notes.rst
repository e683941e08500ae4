..
   ----------------------------------------------------------------------------
   design_notes.rst  Design failures met and how each was mended
   ----------------------------------------------------------------------------

========================
valor-stage design notes
========================

Each note gives a failure met while building the stage, its cause and the
fix. Figures come from schematic simulations at the corner named.

1. MDAC array
=============

1.1 Top-plate switch too weak at VCM
------------------------------------

A regular nfet_01v8 of 4 µm as the top-plate switch measured 42 kΩ at
ss_cold with its source at VCM (0.9 V) and a 1.71 V gate, because the body
effect of 0.9 V raises its threshold close to the overdrive. A pfet at the
same node is no better (32 kΩ). The switch is now an nfet_01v8_lvt of 16 µm
(840 Ω at ss_cold), and the bottom-plate switches are LVT transmission gates
(1.7 kΩ worst at mid-scale). The pfet_01v8_lvt needs a length of at least
0.35 µm, which the netlist keeps.

1.2 Pedestal without the dummy
------------------------------

Without its dummy the 16 µm top-plate switch leaves a step of -8.1 mV on
each summing node when P1E opens (tt, array alone with a 30 fF gate load).
With the half-size dummy driven one inverter after the switch gate the step
is below 0.03 mV. The dummy must turn on only after the switch is off.
Driven at the same instant, the charge it draws would come from VCM through
the switch that is still on, and nothing would cancel.
