* binary current sources

* Unit device as in the unary array: nfet W 2 L 4, 3.92 uA. An n LSB source is n units,
* so sigma(I)/I is 0.8% / sqrt(n), inside the 0.5% x sqrt(16/n) budget.
.subckt binary_sources_unit D G S
XU D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends binary_sources_unit

* Sources in bit order, each unit a separate instance. The dummy units are tied off as
* drawn: a column of 15 on each side of the sources, a row of three at each end, and
* every row of the sources' column that no source takes.
.subckt binary_sources A_0 A_1 A_2 A_3 VBN VCN AVSS

* 1 LSB
X0U0 S0 VBN AVSS binary_sources_unit
* cascode W 1 L 1: the unary cascode's current density
XC0 A_0 VCN S0 AVSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 2 LSB
X1U0 S1 VBN AVSS binary_sources_unit
X1U1 S1 VBN AVSS binary_sources_unit
* cascode W 2 L 1, same density
XC1 A_1 VCN S1 AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 LSB
X2U0 S2 VBN AVSS binary_sources_unit
X2U1 S2 VBN AVSS binary_sources_unit
X2U2 S2 VBN AVSS binary_sources_unit
X2U3 S2 VBN AVSS binary_sources_unit
* cascode W 4 L 1, same density
XC2 A_2 VCN S2 AVSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 8 LSB
X3U0 S3 VBN AVSS binary_sources_unit
X3U1 S3 VBN AVSS binary_sources_unit
X3U2 S3 VBN AVSS binary_sources_unit
X3U3 S3 VBN AVSS binary_sources_unit
X3U4 S3 VBN AVSS binary_sources_unit
X3U5 S3 VBN AVSS binary_sources_unit
X3U6 S3 VBN AVSS binary_sources_unit
X3U7 S3 VBN AVSS binary_sources_unit
* cascode W 8 L 1, same density
XC3 A_3 VCN S3 AVSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dummies, W 2 L 4 as the unit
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
.ends binary_sources
