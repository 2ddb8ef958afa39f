* binary current sources

* Unit device as in the unary array: nfet W 2 L 4, 3.92 uA. An n LSB source is n units,
* so sigma(I)/I is 0.8% / sqrt(n), inside the 0.5% x sqrt(16/n) budget.
.subckt binary_sources_unit D G S
XU D G S S sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends binary_sources_unit

.subckt binary_sources A_0 A_1 A_2 A_3 VBN VCN AVSS

* 1 LSB
X0U0 S0 VBN AVSS binary_sources_unit
* cascode W 1 L 1: the unary cascode's current density
XC0 A_0 VCN S0 AVSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 2 LSB
X1U0 S1 VBN AVSS binary_sources_unit
X1U1 S1 VBN AVSS binary_sources_unit
* cascode W 2 L 1
XC1 A_1 VCN S1 AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 LSB
X2U0 S2 VBN AVSS binary_sources_unit
X2U1 S2 VBN AVSS binary_sources_unit
X2U2 S2 VBN AVSS binary_sources_unit
X2U3 S2 VBN AVSS binary_sources_unit
* cascode W 4 L 1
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
* cascode W 8 L 1
XC3 A_3 VCN S3 AVSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends binary_sources
