* dac8 top level

* The encoder is the routed netlist that its OpenROAD flow writes (rtc_encoder).
.subckt dac8 CLK RST_N RTC_EN PD CODE_0 CODE_1 CODE_2 CODE_3 CODE_4 CODE_5 CODE_6 CODE_7 IREF OUTP OUTN AVDD AVSS DVDD DVSS
XENC CLK RST_N RTC_EN PD CODE_0 CODE_1 CODE_2 CODE_3 CODE_4 CODE_5 CODE_6 CODE_7 UNARY_0 UNARY_1 UNARY_2 UNARY_3 UNARY_4 UNARY_5 UNARY_6 UNARY_7 UNARY_8 UNARY_9 UNARY_10 UNARY_11 UNARY_12 UNARY_13 UNARY_14 UNARY_15 BIN_0 BIN_1 BIN_2 BIN_3 DVDD DVSS rtc_encoder
XCORE UNARY_0 UNARY_1 UNARY_2 UNARY_3 UNARY_4 UNARY_5 UNARY_6 UNARY_7 UNARY_8 UNARY_9 UNARY_10 UNARY_11 UNARY_12 UNARY_13 UNARY_14 UNARY_15 BIN_0 BIN_1 BIN_2 BIN_3 CLK PD IREF OUTP OUTN AVDD AVSS DVDD dac8_core
.ends dac8
