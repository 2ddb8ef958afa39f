* unary current-source array

* Headroom, read from the gm/ID tables (tables/gmid_nfet_01v8_*.csv):
*   unit source W 2 L 4 at 1.96 uA/um: vgs 0.82 V, vdsat 0.19 V (ss_cold) to 0.26 V (ff_hot)
*   cascode W 16 L 1 at 3.92 uA/um, vsb 0.35 V: vdsat 0.15 V (ss_cold) to 0.20 V (ff_hot)
*   switch W 6 L 0.15 at 10.5 uA/um, vsb 0.7 V: vgs 0.95 V (ss_cold), 0.85 V (ff_hot)
* At ss_cold (AVDD 1.62 V) node A is 1.62 - 0.95 = 0.67 V, above 0.55 V. The bias
* holds the sources' drains at 0.38 to 0.43 V at every corner and crossing, so the
* cascode keeps 0.26 V across it at ss_cold, 0.11 V over vdsat. When slow and hot
* (ss, 85 C, AVDD 1.62 V) node A rises to 0.72 V and the cascode keeps 0.1 V over
* its vdsat of 0.21 V. At the lowest output (1.00 V: ff, 85 C, high resistance,
* AVDD 1.62 V) node A is 0.79 V and the cascode keeps 0.18 V over vdsat. The switch
* may leave saturation there, because the cascode sets the output resistance.

* One 16 LSB source: sixteen separate unit devices, so each draws its own mismatch
* and the binary sources reuse exactly the same unit. Unit W 2 L 4, 8 um2:
* sigma(I)/I about 0.8% for one unit (tables/mismatch_nfet_01v8.csv, A_VT 3.4 mV um,
* gm/ID 7.5), 0.2% for sixteen, against the 0.5% budget.
.subckt unary_array_source D G S
XU0 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU6 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU7 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU8 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU9 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU10 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU11 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU12 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU13 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU14 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU15 D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unary_array_source

* One array cell: source and cascode. The cascode drain is node A of the cell.
.subckt unary_array_cell A VBN VCN AVSS
XS S VBN AVSS unary_array_source
* cascode W 16 L 1: vdsat 0.15 to 0.20 V, L 1 for output resistance (AVDD rejection)
XC A VCN S AVSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends unary_array_cell

* Cells in ring order 0 to 15. The dummy ring is 68 unit devices tied off, as drawn:
* a row of 18 below and above the array and one at each end of the 16 unit rows.
.subckt unary_array A_0 A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 VBN VCN AVSS
X0 A_0 VBN VCN AVSS unary_array_cell
X1 A_1 VBN VCN AVSS unary_array_cell
X2 A_2 VBN VCN AVSS unary_array_cell
X3 A_3 VBN VCN AVSS unary_array_cell
X4 A_4 VBN VCN AVSS unary_array_cell
X5 A_5 VBN VCN AVSS unary_array_cell
X6 A_6 VBN VCN AVSS unary_array_cell
X7 A_7 VBN VCN AVSS unary_array_cell
X8 A_8 VBN VCN AVSS unary_array_cell
X9 A_9 VBN VCN AVSS unary_array_cell
X10 A_10 VBN VCN AVSS unary_array_cell
X11 A_11 VBN VCN AVSS unary_array_cell
X12 A_12 VBN VCN AVSS unary_array_cell
X13 A_13 VBN VCN AVSS unary_array_cell
X14 A_14 VBN VCN AVSS unary_array_cell
X15 A_15 VBN VCN AVSS unary_array_cell

* dummy ring
XD0 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD7 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD8 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD9 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD10 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD11 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD12 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD13 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD14 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD15 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD16 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD17 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD18 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD19 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD20 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD21 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD22 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD23 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD24 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD25 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD26 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD27 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD28 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD29 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD30 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD31 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD32 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD33 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD34 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD35 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD36 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD37 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD38 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD39 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD40 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD41 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD42 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD43 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD44 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD45 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD46 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD47 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD48 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD49 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD50 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD51 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD52 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD53 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD54 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD55 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD56 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD57 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD58 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD59 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD60 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD61 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD62 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD63 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD64 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD65 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD66 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD67 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unary_array
