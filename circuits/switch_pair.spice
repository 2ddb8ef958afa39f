* differential switch pair

* GN high steers the cell current into OUTN, GP high into OUTP.
* W 6 L 0.15 for a unary cell: vgs about 0.9 V at 62.75 uA at ss_cold keeps node A
* at 0.7 V. Binary cells scale W with their current, down to the 0.42 um minimum.
.subckt switch_pair OUTP OUTN A GP GN AVSS w=6
XN OUTN GN A AVSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XP OUTP GP A AVSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends switch_pair
