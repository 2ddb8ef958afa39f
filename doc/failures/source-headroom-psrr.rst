AVDD rejection at full scale only 44 dB
=======================================

The first bias put the sources' drains at 0.37 to 0.39 V, with unit devices of
W 1 L 4 whose vdsat is 0.31 V. The sources sat at the edge of saturation
(gds/ID 0.33 per volt against 0.03 in deep saturation), so node A, which
follows AVDD through the switch gate, moved the cell current. The PMOS mirror
that feeds the VCN diode (W 4 L 1) let 2.7 mV of the 50 mV ripple onto VCN.
The AC bench read 44.4 dB at full scale at tt.

The unit device is now W 2 L 4. Its vdsat is about 0.2 V for the same
matching (gm/ID rises as the area doubles). The cascode is W 16 L 1, the PMOS
mirror W 32 L 1 and the VCN diode W 0.6 L 2, which puts the sources' drains at
0.41 V (ss_cold) to 0.48 V (ff_hot). The same bench reads 51.2 dB.
