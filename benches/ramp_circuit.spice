* dac8 core with its data fed as DC levels, shared by the ramp and ramp_full benches.
* The encoder is replaced by kit buffers, because a flip-flop holds its state through a
* DC sweep. CLK stays low, so every driver latch is open. VCODE sets the code and
* VSTART the start position of the run of unary cells.
* The sign-off runs ngspice in HSPICE compatibility, which solves a full operating
* point at every point of a DC sweep. The nodesets start each of those solves near
* the answer: about 34 Newton iterations a point instead of about 170 with gmin
* stepping, and the same levels to within 1 uV.

* supplies through 1 ohm
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 1

* reference current from the chip's bias generator
.param iref=62.75u
IREF avdd iref {iref}
RIREF avdd iref 10meg

* clock held low through the bench clock buffer
VCLK clk_src 0 0
XCLK clk_src 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4

* starting guesses of each point's operating point: IREF near its pin voltage, the
* outputs a quarter volt below AVDD (mid-scale)
.nodeset v(iref)=0.8 v(outp)={vdd-0.25} v(outn)={vdd-0.25}

* code and start position as swept voltages
VCODE code 0 0
VSTART start 0 0

* Decode unary cell i as asserted when code >= 16 (k + 1), with k = (i - start) mod 16.
BU0 du_src_0 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (0 - v(start) + 16 * u(v(start) - 0 - 0.5) + 1))
BU1 du_src_1 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (1 - v(start) + 16 * u(v(start) - 1 - 0.5) + 1))
BU2 du_src_2 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (2 - v(start) + 16 * u(v(start) - 2 - 0.5) + 1))
BU3 du_src_3 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (3 - v(start) + 16 * u(v(start) - 3 - 0.5) + 1))
BU4 du_src_4 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (4 - v(start) + 16 * u(v(start) - 4 - 0.5) + 1))
BU5 du_src_5 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (5 - v(start) + 16 * u(v(start) - 5 - 0.5) + 1))
BU6 du_src_6 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (6 - v(start) + 16 * u(v(start) - 6 - 0.5) + 1))
BU7 du_src_7 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (7 - v(start) + 16 * u(v(start) - 7 - 0.5) + 1))
BU8 du_src_8 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (8 - v(start) + 16 * u(v(start) - 8 - 0.5) + 1))
BU9 du_src_9 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (9 - v(start) + 16 * u(v(start) - 9 - 0.5) + 1))
BU10 du_src_10 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (10 - v(start) + 16 * u(v(start) - 10 - 0.5) + 1))
BU11 du_src_11 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (11 - v(start) + 16 * u(v(start) - 11 - 0.5) + 1))
BU12 du_src_12 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (12 - v(start) + 16 * u(v(start) - 12 - 0.5) + 1))
BU13 du_src_13 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (13 - v(start) + 16 * u(v(start) - 13 - 0.5) + 1))
BU14 du_src_14 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (14 - v(start) + 16 * u(v(start) - 14 - 0.5) + 1))
BU15 du_src_15 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (15 - v(start) + 16 * u(v(start) - 15 - 0.5) + 1))

* binary bits
BB0 db_src_0 0 V = {dvdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
BB1 db_src_1 0 V = {dvdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
BB2 db_src_2 0 V = {dvdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
BB3 db_src_3 0 V = {dvdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))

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
