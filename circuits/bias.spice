* global NMOS bias

.subckt bias_unit D G S
XU D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_unit

* IREF enters VBN and sets it through a replica of one unary source and its cascode, so the
* array copies IREF at the same drain voltages. VCN is a thick-oxide diode of 15.7 uA
* mirrored from VBN.
.subckt bias VBN VCN PDH KB AVDD AVSS

* replica source, sixteen unit devices as in the array
XR0 SR VBN AVSS bias_unit
XR1 SR VBN AVSS bias_unit
XR2 SR VBN AVSS bias_unit
XR3 SR VBN AVSS bias_unit
XR4 SR VBN AVSS bias_unit
XR5 SR VBN AVSS bias_unit
XR6 SR VBN AVSS bias_unit
XR7 SR VBN AVSS bias_unit
XR8 SR VBN AVSS bias_unit
XR9 SR VBN AVSS bias_unit
XR10 SR VBN AVSS bias_unit
XR11 SR VBN AVSS bias_unit
XR12 SR VBN AVSS bias_unit
XR13 SR VBN AVSS bias_unit
XR14 SR VBN AVSS bias_unit
XR15 SR VBN AVSS bias_unit
* replica cascode, as in the array
XRC VBN VCN SR AVSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VCN branch: four unit devices sink 15.7 uA from a PMOS mirror
XB0 PM VBN AVSS bias_unit
XB1 PM VBN AVSS bias_unit
XB2 PM VBN AVSS bias_unit
XB3 PM VBN AVSS bias_unit
* PMOS mirror W 32 L 1: low overdrive, because the pfet threshold is near 1 V at
* L 1 and the sinks below need 0.3 V at ss_cold. L 1 keeps VCN off the AVDD ripple.
XP1 PM PM AVDD AVDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XP2 VCN PM AVDD AVDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* VCN diode, thick-oxide W 6 L 4 at 2.6 uA/um, near its density of zero temperature
* coefficient: 1.22 V (ff) to 1.28 V (ss) over -20 to 85 C. The cascodes' VGS moves
* with the process by about as much, so the sources' drains stay at 0.38 to 0.43 V
* everywhere. A thin-oxide diode at this voltage is strongly inverted and rises about
* 1 mV/K, which pushed the cascodes out of saturation when slow and hot.
XD VCN VCN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* decoupling, 1.8 pF each at tt
XCB VBN AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC VCN AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down switches: VBN stays below 0.12 V with 62.75 uA still flowing into IREF
XSB VBN PDH AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC VCN PDH AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release kick: while KB is low after power-down, VCN and VBN get a current of their own,
* so the replica runs at once and VBN does not wait for IREF alone to charge 15.5 pF
XKC VCN KB AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKB VBN KB AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
