* dac8 core with held or open outputs, for the model's parameter deck

* Every cell's data is the decode of VCODE and VSTART, as in the ramp benches, or its
* force source, whichever is high, through a kit buffer on DVDD. CLK stays low in every
* DC and AC analysis, so every driver latch is open, and runs at 50 MHz in the transient.
* A hold fixture on each output holds it when its resistor is altered to 1 mohm and leaves
* it open at 1 Tohm. OUTP is held at VHOLD and OUTN as far below the hold voltage as OUTP
* is above it. The outputs then draw a constant total current from AVDD, as in operation,
* so the 1 ohm in series with AVDD adds nothing to the load resistance that is measured.

* supplies through 1 ohm
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 1

* reference current from the chip's bias generator; the deck that includes this
* fixture defines iref
IREF avdd iref {iref}
RIREF avdd iref 10meg

* Clock as in the whole circuit's bench, low at the operating point, first falling edge
* at 20 ns: 100 ps edges through the bench clock buffer on a supply of its own. The
* clocked deck adds the whole circuit's other loads on CLK (model_clock_load.spice).
VBENCH vbench 0 {dvdd}
VCLK clk_src 0 dc 0 pulse(0 {dvdd} 9.95n 100p 100p 9.9n 20n)
XCLK clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* starting guesses of each point's operating point
.nodeset v(iref)=0.8 v(outp)={vdd-0.25} v(outn)={vdd-0.25}

* code, start position and hold voltages
VCODE code 0 0
VSTART start 0 0
VHOLD hold 0 {vdd-0.25}
BHOLDN hold_opposite 0 V = {2*(vdd-0.25)} - v(hold)

* Force sources, 0 or 1. In the transient unary cell 8 turns on at the falling edge at
* 20 ns and off at the one at 60 ns, and binary cell k likewise 80 (k + 1) ns later.
VFU0 fu_0 0 0
VFU1 fu_1 0 0
VFU2 fu_2 0 0
VFU3 fu_3 0 0
VFU4 fu_4 0 0
VFU5 fu_5 0 0
VFU6 fu_6 0 0
VFU7 fu_7 0 0
VFU8 fu_8 0 dc 0 pulse(0 1 12n 100p 100p 40n 1)
VFU9 fu_9 0 0
VFU10 fu_10 0 0
VFU11 fu_11 0 0
VFU12 fu_12 0 0
VFU13 fu_13 0 0
VFU14 fu_14 0 0
VFU15 fu_15 0 0
VFB0 fb_0 0 dc 0 pulse(0 1 92n 100p 100p 40n 1)
VFB1 fb_1 0 dc 0 pulse(0 1 172n 100p 100p 40n 1)
VFB2 fb_2 0 dc 0 pulse(0 1 252n 100p 100p 40n 1)
VFB3 fb_3 0 dc 0 pulse(0 1 332n 100p 100p 40n 1)

* Decode unary cell i as asserted when code >= 16 (k + 1), with k = (i - start) mod 16,
* or when its force source is 1.
BU0 du_src_0 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (0 - v(start) + 16 * u(v(start) - 0 - 0.5) + 1)) + v(fu_0))
BU1 du_src_1 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (1 - v(start) + 16 * u(v(start) - 1 - 0.5) + 1)) + v(fu_1))
BU2 du_src_2 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (2 - v(start) + 16 * u(v(start) - 2 - 0.5) + 1)) + v(fu_2))
BU3 du_src_3 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (3 - v(start) + 16 * u(v(start) - 3 - 0.5) + 1)) + v(fu_3))
BU4 du_src_4 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (4 - v(start) + 16 * u(v(start) - 4 - 0.5) + 1)) + v(fu_4))
BU5 du_src_5 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (5 - v(start) + 16 * u(v(start) - 5 - 0.5) + 1)) + v(fu_5))
BU6 du_src_6 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (6 - v(start) + 16 * u(v(start) - 6 - 0.5) + 1)) + v(fu_6))
BU7 du_src_7 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (7 - v(start) + 16 * u(v(start) - 7 - 0.5) + 1)) + v(fu_7))
BU8 du_src_8 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (8 - v(start) + 16 * u(v(start) - 8 - 0.5) + 1)) + v(fu_8))
BU9 du_src_9 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (9 - v(start) + 16 * u(v(start) - 9 - 0.5) + 1)) + v(fu_9))
BU10 du_src_10 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (10 - v(start) + 16 * u(v(start) - 10 - 0.5) + 1)) + v(fu_10))
BU11 du_src_11 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (11 - v(start) + 16 * u(v(start) - 11 - 0.5) + 1)) + v(fu_11))
BU12 du_src_12 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (12 - v(start) + 16 * u(v(start) - 12 - 0.5) + 1)) + v(fu_12))
BU13 du_src_13 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (13 - v(start) + 16 * u(v(start) - 13 - 0.5) + 1)) + v(fu_13))
BU14 du_src_14 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (14 - v(start) + 16 * u(v(start) - 14 - 0.5) + 1)) + v(fu_14))
BU15 du_src_15 0 V = {dvdd} * min(1, u(v(code) + 0.5 - 16 * (15 - v(start) + 16 * u(v(start) - 15 - 0.5) + 1)) + v(fu_15))

* binary bits, or their force sources
BB0 db_src_0 0 V = {dvdd} * min(1, floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2) + v(fb_0))
BB1 db_src_1 0 V = {dvdd} * min(1, floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4) + v(fb_1))
BB2 db_src_2 0 V = {dvdd} * min(1, floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8) + v(fb_2))
BB3 db_src_3 0 V = {dvdd} * min(1, floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16) + v(fb_3))

* data buffers on DVDD
XBU0 du_src_0 0 0 dvdd dvdd DU_0 sky130_fd_sc_hd__buf_2
XBU1 du_src_1 0 0 dvdd dvdd DU_1 sky130_fd_sc_hd__buf_2
XBU2 du_src_2 0 0 dvdd dvdd DU_2 sky130_fd_sc_hd__buf_2
XBU3 du_src_3 0 0 dvdd dvdd DU_3 sky130_fd_sc_hd__buf_2
XBU4 du_src_4 0 0 dvdd dvdd DU_4 sky130_fd_sc_hd__buf_2
XBU5 du_src_5 0 0 dvdd dvdd DU_5 sky130_fd_sc_hd__buf_2
XBU6 du_src_6 0 0 dvdd dvdd DU_6 sky130_fd_sc_hd__buf_2
XBU7 du_src_7 0 0 dvdd dvdd DU_7 sky130_fd_sc_hd__buf_2
XBU8 du_src_8 0 0 dvdd dvdd DU_8 sky130_fd_sc_hd__buf_2
XBU9 du_src_9 0 0 dvdd dvdd DU_9 sky130_fd_sc_hd__buf_2
XBU10 du_src_10 0 0 dvdd dvdd DU_10 sky130_fd_sc_hd__buf_2
XBU11 du_src_11 0 0 dvdd dvdd DU_11 sky130_fd_sc_hd__buf_2
XBU12 du_src_12 0 0 dvdd dvdd DU_12 sky130_fd_sc_hd__buf_2
XBU13 du_src_13 0 0 dvdd dvdd DU_13 sky130_fd_sc_hd__buf_2
XBU14 du_src_14 0 0 dvdd dvdd DU_14 sky130_fd_sc_hd__buf_2
XBU15 du_src_15 0 0 dvdd dvdd DU_15 sky130_fd_sc_hd__buf_2
XBB0 db_src_0 0 0 dvdd dvdd DB_0 sky130_fd_sc_hd__buf_2
XBB1 db_src_1 0 0 dvdd dvdd DB_1 sky130_fd_sc_hd__buf_2
XBB2 db_src_2 0 0 dvdd dvdd DB_2 sky130_fd_sc_hd__buf_2
XBB3 db_src_3 0 0 dvdd dvdd DB_3 sky130_fd_sc_hd__buf_2

XDUT DU_0 DU_1 DU_2 DU_3 DU_4 DU_5 DU_6 DU_7 DU_8 DU_9 DU_10 DU_11 DU_12 DU_13 DU_14 DU_15 DB_0 DB_1 DB_2 DB_3 clk 0 iref outp outn avdd 0 dvdd dac8_core

* 1 pF kit MIM loads
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* hold fixtures, open; the zero-volt sources read each side's hold current
RHOLDP hold hold_p 1e12
VHOLDP hold_p outp 0
RHOLDN hold_opposite hold_n 1e12
VHOLDN hold_n outn 0

* AC probes, a unit current into one output at a time
IACP 0 outp dc 0 ac 0
IACN 0 outn dc 0 ac 0
