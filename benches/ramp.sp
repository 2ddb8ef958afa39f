dac8 static levels at the 16 start positions

* The encoder is replaced by kit buffers, because a flip-flop holds its state through a
* DC sweep. CLK stays low, so every driver latch is open.
* Each start position is swept over its 16 unary levels, and the binary words once.
* The sign-off runs ngspice in HSPICE compatibility, which solves a full operating
* point at every point of a DC sweep, so the 4096-code sweep would take over an hour.
.include $ROOT/circuits/dac8_core.spice

* supplies through 1 ohm
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 1

* reference current from the chip's bias generator
IREF avdd iref 62.75u
RIREF avdd iref 10meg

* clock held low through the bench clock buffer
VCLK clk_src 0 0
XCLK clk_src 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4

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

XDUT DU_0 DU_1 DU_2 DU_3 DU_4 DU_5 DU_6 DU_7 DU_8 DU_9 DU_10 DU_11 DU_12 DU_13 DU_14 DU_15 DB_0 DB_1 DB_2 DB_3 clk iref outp outn avdd 0 dac8_core

* 1 pF kit MIM loads
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach start 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter VSTART dc = $start
  dc VCODE 0 240 16
  wrdata ramp_unary_{$start}.txt v(outp)-v(outn)
  echo "swept the unary levels at start position $start"
end
alter VSTART dc = 0
dc VCODE 0 15 1
wrdata ramp_binary.txt v(outp)-v(outn)
echo "swept the binary words"
.endc
.end
