* dac8 core

* The bias input VBN is the IREF pin itself.
.subckt dac8_core UNARY_0 UNARY_1 UNARY_2 UNARY_3 UNARY_4 UNARY_5 UNARY_6 UNARY_7 UNARY_8 UNARY_9 UNARY_10 UNARY_11 UNARY_12 UNARY_13 UNARY_14 UNARY_15 BIN_0 BIN_1 BIN_2 BIN_3 CLK PD IREF OUTP OUTN AVDD AVSS DVDD

* power-down control and the gated clock
XPDC PD CLK CLKG PDH KB AVDDR AVDD AVSS DVDD power_down

* bias and sources
XBIAS IREF VCN PDH KB AVDD AVSS bias
XUA A_0 A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 IREF VCN AVSS unary_array
XBS B_0 B_1 B_2 B_3 IREF VCN AVSS binary_sources

* drivers, switches and clock buffer
XROW UNARY_0 UNARY_1 UNARY_2 UNARY_3 UNARY_4 UNARY_5 UNARY_6 UNARY_7 UNARY_8 UNARY_9 UNARY_10 UNARY_11 UNARY_12 UNARY_13 UNARY_14 UNARY_15 BIN_0 BIN_1 BIN_2 BIN_3 A_0 A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15 B_0 B_1 B_2 B_3 CLKG OUTP OUTN AVDDR AVSS switch_row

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

* outputs from the row's centre to the loads, about 60 um on metal 4; the row's
* extraction holds the buses along the row and the clock phases
CWOP OUTP AVSS 15f
CWON OUTN AVSS 15f

* gated clock from the power-down control to the row's clock buffer, about 20 um
CWCG CLKG AVSS 5f
.ends dac8_core
