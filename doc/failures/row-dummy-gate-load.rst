Dummy switch gates heavier than the switches
============================================

The binary cells' dummy gates first made up the whole missing switch width
(W 6 less the switch). Their drain and source sit at AVSS, so a dummy inverts
once its gate passes about 0.5 V, while a switch, whose source is node A at
about 0.7 V, inverts only near the crossing point. The dummies loaded the
drivers more than the unary switches, and the binary cells crossed 10 to 20 ps
after the unary cells, bit 0 the latest. On the extracted row the spread of
the twenty switching instants read 21.8 ps at ss_cold, over its 20 ps limit.

Each dummy is now half the missing switch width (W 2.62, 2.5, 2.25 and 1.5 for
bits 0 to 3, with the switches of W 0.75, 1, 1.5 and 3), and the binary cells
cross within 5 ps of the unary cells. ``skew.spread_ps`` on the extracted row
reads 4.37, 8.15 and 2.42 ps at tt, ss_cold and ff_hot in the sign-off.
