* switching row

* Twenty steering cells, each a latch_driver and a switch_pair, in one row with the
* clock buffer at its centre.
.subckt switch_row UNARY_0 UNARY_1 UNARY_2 UNARY_3 UNARY_4 UNARY_5 UNARY_6 UNARY_7 UNARY_8 UNARY_9 UNARY_10 UNARY_11 UNARY_12 UNARY_13 UNARY_14 UNARY_15 BIN_0 BIN_1 BIN_2 BIN_3 A_0 A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 B_0 B_1 B_2 B_3 CLK OUTP OUTN AVDD AVSS

* clock phases for every driver
XCLK CLK CK CKB AVDD AVSS clock_buffer

* unary cells
XDU0 UNARY_0 CK CKB GPU_0 GNU_0 AVDD AVSS latch_driver
XSU0 OUTP OUTN A_0 GPU_0 GNU_0 AVSS switch_pair w=6
XDU1 UNARY_1 CK CKB GPU_1 GNU_1 AVDD AVSS latch_driver
XSU1 OUTP OUTN A_1 GPU_1 GNU_1 AVSS switch_pair w=6
XDU2 UNARY_2 CK CKB GPU_2 GNU_2 AVDD AVSS latch_driver
XSU2 OUTP OUTN A_2 GPU_2 GNU_2 AVSS switch_pair w=6
XDU3 UNARY_3 CK CKB GPU_3 GNU_3 AVDD AVSS latch_driver
XSU3 OUTP OUTN A_3 GPU_3 GNU_3 AVSS switch_pair w=6
XDU4 UNARY_4 CK CKB GPU_4 GNU_4 AVDD AVSS latch_driver
XSU4 OUTP OUTN A_4 GPU_4 GNU_4 AVSS switch_pair w=6
XDU5 UNARY_5 CK CKB GPU_5 GNU_5 AVDD AVSS latch_driver
XSU5 OUTP OUTN A_5 GPU_5 GNU_5 AVSS switch_pair w=6
XDU6 UNARY_6 CK CKB GPU_6 GNU_6 AVDD AVSS latch_driver
XSU6 OUTP OUTN A_6 GPU_6 GNU_6 AVSS switch_pair w=6
XDU7 UNARY_7 CK CKB GPU_7 GNU_7 AVDD AVSS latch_driver
XSU7 OUTP OUTN A_7 GPU_7 GNU_7 AVSS switch_pair w=6
XDU8 UNARY_8 CK CKB GPU_8 GNU_8 AVDD AVSS latch_driver
XSU8 OUTP OUTN A_8 GPU_8 GNU_8 AVSS switch_pair w=6
XDU9 UNARY_9 CK CKB GPU_9 GNU_9 AVDD AVSS latch_driver
XSU9 OUTP OUTN A_9 GPU_9 GNU_9 AVSS switch_pair w=6
XDU10 UNARY_10 CK CKB GPU_10 GNU_10 AVDD AVSS latch_driver
XSU10 OUTP OUTN A_10 GPU_10 GNU_10 AVSS switch_pair w=6
XDU11 UNARY_11 CK CKB GPU_11 GNU_11 AVDD AVSS latch_driver
XSU11 OUTP OUTN A_11 GPU_11 GNU_11 AVSS switch_pair w=6
XDU12 UNARY_12 CK CKB GPU_12 GNU_12 AVDD AVSS latch_driver
XSU12 OUTP OUTN A_12 GPU_12 GNU_12 AVSS switch_pair w=6
XDU13 UNARY_13 CK CKB GPU_13 GNU_13 AVDD AVSS latch_driver
XSU13 OUTP OUTN A_13 GPU_13 GNU_13 AVSS switch_pair w=6
XDU14 UNARY_14 CK CKB GPU_14 GNU_14 AVDD AVSS latch_driver
XSU14 OUTP OUTN A_14 GPU_14 GNU_14 AVSS switch_pair w=6
XDU15 UNARY_15 CK CKB GPU_15 GNU_15 AVDD AVSS latch_driver
XSU15 OUTP OUTN A_15 GPU_15 GNU_15 AVSS switch_pair w=6

* Binary switches are scaled with their current, so every cell's node A sits near the
* unary cell's VGS with less switch capacitance. Bits 0 and 1 stay wider than their
* current asks, because a narrow switch's higher threshold left the 1 LSB cascode 26 mV
* over vdsat at ss, 85 C, AVDD 1.62 V. A dummy gate on each switch gate, drain and source
* on AVSS, gives every driver the unary cell's load. It inverts from 0.5 V on its gate,
* well before a switch does, so it is half the missing switch width.
* 1 LSB: switch W 0.75, dummy gate W 2.62
XDB0 BIN_0 CK CKB GPB_0 GNB_0 AVDD AVSS latch_driver
XSB0 OUTP OUTN B_0 GPB_0 GNB_0 AVSS switch_pair w=0.75
XGDP0 AVSS GPB_0 AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.62 l=0.15 ad=0.7598 as=0.7598 pd=5.82 ps=5.82
XGDN0 AVSS GNB_0 AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.62 l=0.15 ad=0.7598 as=0.7598 pd=5.82 ps=5.82
* 2 LSB: switch W 1, dummy gate W 2.5
XDB1 BIN_1 CK CKB GPB_1 GNB_1 AVDD AVSS latch_driver
XSB1 OUTP OUTN B_1 GPB_1 GNB_1 AVSS switch_pair w=1
XGDP1 AVSS GPB_1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XGDN1 AVSS GNB_1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 4 LSB: switch W 1.5, dummy gate W 2.25
XDB2 BIN_2 CK CKB GPB_2 GNB_2 AVDD AVSS latch_driver
XSB2 OUTP OUTN B_2 GPB_2 GNB_2 AVSS switch_pair w=1.5
XGDP2 AVSS GPB_2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XGDN2 AVSS GNB_2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* 8 LSB: switch W 3, dummy gate W 1.5
XDB3 BIN_3 CK CKB GPB_3 GNB_3 AVDD AVSS latch_driver
XSB3 OUTP OUTN B_3 GPB_3 GNB_3 AVSS switch_pair w=3
XGDP3 AVSS GPB_3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGDN3 AVSS GNB_3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends switch_row
