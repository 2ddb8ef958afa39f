Binary cells commuting late at the mid-scale carry
==================================================

The first row gave every cell the unary switch pair (W 6 L 0.15), so the
binary cells pushed 1/16 to 1/2 of the unary current through the same switch
and the same node A capacitance. Node A of a small cell cannot follow the
switch gates down to their crossing point, so both switches sag off together
and the current moves only when the rising gate has nearly reached AVDD. Bit 0
crossed its midpoint about 0.4 ns after the unary cell, and the four binary
cells turning off at 127 to 128 drew 1.5 to 2.7 pV s each from the
outputs against 0.23 pV s for the unary cell turning on. ``glitch`` read 6.16,
5.61 and 6.79 pV s at tt, ss_cold and ff_hot, with a 16 mV spike for a
3.9 mV step.

Each binary switch is now scaled with its current (W 3 and 1.5 for bits 3
and 2, W 1 and 0.75 for bits 1 and 0, design note "Narrow binary switch out
of cascode headroom"), so every cell's node B sits near the unary cell's node A
with less switch capacitance. A dummy gate on each binary switch gate (drain,
source and body on AVSS, design note "Dummy switch gates heavier than the
switches") keeps every driver's load at the unary cell's. With the row drawn
and extracted, ``glitch`` reads 2.09, 2.89 and 1.33 pV s at tt, ss_cold and
ff_hot in the sign-off, against 5 pV s aimed for, and at most 3.55 pV s at the
crossings.
