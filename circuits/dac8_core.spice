* dac8 core

* The bias input VBN is the IREF pin itself.
.subckt dac8_core UNARY_0 UNARY_1 UNARY_2 UNARY_3 UNARY_4 UNARY_5 UNARY_6 UNARY_7 UNARY_8 UNARY_9 UNARY_10 UNARY_11 UNARY_12 UNARY_13 UNARY_14 UNARY_15 BIN_0 BIN_1 BIN_2 BIN_3 CLK IREF OUTP OUTN AVDD AVSS

* bias and sources
XBIAS IREF VCN AVDD AVSS bias
XUA A_0 A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 IREF VCN AVSS unary_array
XBS B_0 B_1 B_2 B_3 IREF VCN AVSS binary_sources

* clock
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

* binary cells use the unary switch size, so every driver sees the same load
* and all twenty switch at the same time
XDB0 BIN_0 CK CKB GPB_0 GNB_0 AVDD AVSS latch_driver
XSB0 OUTP OUTN B_0 GPB_0 GNB_0 AVSS switch_pair w=6
XDB1 BIN_1 CK CKB GPB_1 GNB_1 AVDD AVSS latch_driver
XSB1 OUTP OUTN B_1 GPB_1 GNB_1 AVSS switch_pair w=6
XDB2 BIN_2 CK CKB GPB_2 GNB_2 AVDD AVSS latch_driver
XSB2 OUTP OUTN B_2 GPB_2 GNB_2 AVSS switch_pair w=6
XDB3 BIN_3 CK CKB GPB_3 GNB_3 AVDD AVSS latch_driver
XSB3 OUTP OUTN B_3 GPB_3 GNB_3 AVSS switch_pair w=6

* loads
XLOAD OUTP OUTN AVDD AVSS output_load

* Estimated capacitance of the wires that are not drawn. The extractions of the
* array and the binary sources hold their own VBN, VCN and AVSS straps and the
* cells' inner nodes, so no estimate stands for those.
* node A from the array to the switches, about 150 um on metal 2
CWAU0 A_0 AVSS 20f
CWAU1 A_1 AVSS 20f
CWAU2 A_2 AVSS 20f
CWAU3 A_3 AVSS 20f
CWAU4 A_4 AVSS 20f
CWAU5 A_5 AVSS 20f
CWAU6 A_6 AVSS 20f
CWAU7 A_7 AVSS 20f
CWAU8 A_8 AVSS 20f
CWAU9 A_9 AVSS 20f
CWAU10 A_10 AVSS 20f
CWAU11 A_11 AVSS 20f
CWAU12 A_12 AVSS 20f
CWAU13 A_13 AVSS 20f
CWAU14 A_14 AVSS 20f
CWAU15 A_15 AVSS 20f
* node A of the binary cells, the same run
CWAB0 B_0 AVSS 20f
CWAB1 B_1 AVSS 20f
CWAB2 B_2 AVSS 20f
CWAB3 B_3 AVSS 20f
* encoder outputs to the drivers
CWDU0 UNARY_0 AVSS 25f
CWDU1 UNARY_1 AVSS 25f
CWDU2 UNARY_2 AVSS 25f
CWDU3 UNARY_3 AVSS 25f
CWDU4 UNARY_4 AVSS 25f
CWDU5 UNARY_5 AVSS 25f
CWDU6 UNARY_6 AVSS 25f
CWDU7 UNARY_7 AVSS 25f
CWDU8 UNARY_8 AVSS 25f
CWDU9 UNARY_9 AVSS 25f
CWDU10 UNARY_10 AVSS 25f
CWDU11 UNARY_11 AVSS 25f
CWDU12 UNARY_12 AVSS 25f
CWDU13 UNARY_13 AVSS 25f
CWDU14 UNARY_14 AVSS 25f
CWDU15 UNARY_15 AVSS 25f
CWDB0 BIN_0 AVSS 25f
CWDB1 BIN_1 AVSS 25f
CWDB2 BIN_2 AVSS 25f
CWDB3 BIN_3 AVSS 25f

* outputs and clock phases, along the twenty cells (about 400 um)
CWOP OUTP AVSS 80f
CWON OUTN AVSS 80f
CWCK CK AVSS 60f
CWCKB CKB AVSS 60f
.ends dac8_core
