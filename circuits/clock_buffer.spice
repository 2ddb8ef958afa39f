* driver clock buffer

* CK follows CLK through two stages and CKB through one, so the two phases
* land within one small stage of each other.
.subckt clock_buffer CLK CK CKB AVDD AVSS

* CK path: W 0.84/1.68 into W 4/8, which drives 26 um of latch gates and
* 86 to 95 fF of drawn wire on each phase
XA1N N1 CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA1P N1 CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XA2N CK N1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2P CK N1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CKB path: one W 4/8 stage driven straight from the CLK pin
XB1N CKB CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1P CKB CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends clock_buffer
