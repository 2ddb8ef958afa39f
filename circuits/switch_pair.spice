* differential switch pair

* GN high steers the cell current into OUTN, GP high into OUTP.
* W 6 L 0.15: vgs 0.95 V at 62.75 uA at ss_cold keeps node A at 0.67 V. Binary
* cells scale w with their current.
.subckt switch_pair OUTP OUTN A GP GN AVSS w=6
XN OUTN GN A AVSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XP OUTP GP A AVSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends switch_pair
