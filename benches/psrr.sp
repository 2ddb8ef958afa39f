dac8 supply rejection of 50 mV at 1 MHz, AC about the operating point

.include $ROOT/circuits/dac8_core.spice

* supplies through 1 ohm, each with a 50 mV ripple source in series
VAVDD avdd_src 0 {vdd}
VRIPA avdd_src avdd_rip dc 0 ac 0
RAVDD avdd_rip avdd 1
VDVDD dvdd_src 0 {dvdd}
VRIPD dvdd_src dvdd_rip dc 0 ac 0
RDVDD dvdd_rip dvdd 1

* reference current, with the least source resistance that the IREF pin allows
.param riref=10meg
.param iref=62.75u
IREF avdd iref {iref}
RIREF avdd iref {riref}

* clock held low, so every driver latch is open
VCLK clk_src 0 0
XCLK clk_src 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4

* code from DC sources through kit buffers, start position 0
VCODE code 0 128
BU0 du_src_0 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (0 + 1))
BU1 du_src_1 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (1 + 1))
BU2 du_src_2 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (2 + 1))
BU3 du_src_3 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (3 + 1))
BU4 du_src_4 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (4 + 1))
BU5 du_src_5 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (5 + 1))
BU6 du_src_6 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (6 + 1))
BU7 du_src_7 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (7 + 1))
BU8 du_src_8 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (8 + 1))
BU9 du_src_9 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (9 + 1))
BU10 du_src_10 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (10 + 1))
BU11 du_src_11 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (11 + 1))
BU12 du_src_12 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (12 + 1))
BU13 du_src_13 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (13 + 1))
BU14 du_src_14 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (14 + 1))
BU15 du_src_15 0 V = {dvdd} * u(v(code) + 0.5 - 16 * (15 + 1))
BB0 db_src_0 0 V = {dvdd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
BB1 db_src_1 0 V = {dvdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
BB2 db_src_2 0 V = {dvdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
BB3 db_src_3 0 V = {dvdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
XBU0 du_src_0 0 0 dvdd dvdd du_0 sky130_fd_sc_hd__buf_2
XBU1 du_src_1 0 0 dvdd dvdd du_1 sky130_fd_sc_hd__buf_2
XBU2 du_src_2 0 0 dvdd dvdd du_2 sky130_fd_sc_hd__buf_2
XBU3 du_src_3 0 0 dvdd dvdd du_3 sky130_fd_sc_hd__buf_2
XBU4 du_src_4 0 0 dvdd dvdd du_4 sky130_fd_sc_hd__buf_2
XBU5 du_src_5 0 0 dvdd dvdd du_5 sky130_fd_sc_hd__buf_2
XBU6 du_src_6 0 0 dvdd dvdd du_6 sky130_fd_sc_hd__buf_2
XBU7 du_src_7 0 0 dvdd dvdd du_7 sky130_fd_sc_hd__buf_2
XBU8 du_src_8 0 0 dvdd dvdd du_8 sky130_fd_sc_hd__buf_2
XBU9 du_src_9 0 0 dvdd dvdd du_9 sky130_fd_sc_hd__buf_2
XBU10 du_src_10 0 0 dvdd dvdd du_10 sky130_fd_sc_hd__buf_2
XBU11 du_src_11 0 0 dvdd dvdd du_11 sky130_fd_sc_hd__buf_2
XBU12 du_src_12 0 0 dvdd dvdd du_12 sky130_fd_sc_hd__buf_2
XBU13 du_src_13 0 0 dvdd dvdd du_13 sky130_fd_sc_hd__buf_2
XBU14 du_src_14 0 0 dvdd dvdd du_14 sky130_fd_sc_hd__buf_2
XBU15 du_src_15 0 0 dvdd dvdd du_15 sky130_fd_sc_hd__buf_2
XBB0 db_src_0 0 0 dvdd dvdd db_0 sky130_fd_sc_hd__buf_2
XBB1 db_src_1 0 0 dvdd dvdd db_1 sky130_fd_sc_hd__buf_2
XBB2 db_src_2 0 0 dvdd dvdd db_2 sky130_fd_sc_hd__buf_2
XBB3 db_src_3 0 0 dvdd dvdd db_3 sky130_fd_sc_hd__buf_2

XDUT du_0 du_1 du_2 du_3 du_4 du_5 du_6 du_7 du_8 du_9 du_10 du_11 du_12 du_13 du_14 du_15 db_0 db_1 db_2 db_3 clk 0 iref outp outn avdd 0 dvdd dac8_core

* 1 pF kit MIM loads
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* code 0, every cell on OUTP
alter VCODE dc = 0
op
wrdata psrr_op_0.txt v(avdd) v(outp) v(outn) v(xdut.xrow.gnu_0) v(xdut.xrow.gpu_0) v(xdut.xrow.gnu_1) v(xdut.xrow.gpu_1) v(xdut.xrow.gnu_2) v(xdut.xrow.gpu_2) v(xdut.xrow.gnu_3) v(xdut.xrow.gpu_3) v(xdut.xrow.gnu_4) v(xdut.xrow.gpu_4) v(xdut.xrow.gnu_5) v(xdut.xrow.gpu_5) v(xdut.xrow.gnu_6) v(xdut.xrow.gpu_6) v(xdut.xrow.gnu_7) v(xdut.xrow.gpu_7) v(xdut.xrow.gnu_8) v(xdut.xrow.gpu_8) v(xdut.xrow.gnu_9) v(xdut.xrow.gpu_9) v(xdut.xrow.gnu_10) v(xdut.xrow.gpu_10) v(xdut.xrow.gnu_11) v(xdut.xrow.gpu_11) v(xdut.xrow.gnu_12) v(xdut.xrow.gpu_12) v(xdut.xrow.gnu_13) v(xdut.xrow.gpu_13) v(xdut.xrow.gnu_14) v(xdut.xrow.gpu_14) v(xdut.xrow.gnu_15) v(xdut.xrow.gpu_15) v(xdut.xrow.gnb_0) v(xdut.xrow.gpb_0) v(xdut.xrow.gnb_1) v(xdut.xrow.gpb_1) v(xdut.xrow.gnb_2) v(xdut.xrow.gpb_2) v(xdut.xrow.gnb_3) v(xdut.xrow.gpb_3)
alter VRIPA acmag = 0.05
alter VRIPD acmag = 0
ac lin 1 1meg 1meg
let avdd_code0_db = -20 * log10(mag(v(outp) - v(outn)) / 0.05)
print avdd_code0_db
set avdd_code0_plot = $curplot
alter VRIPA acmag = 0
alter VRIPD acmag = 0.05
ac lin 1 1meg 1meg
let dvdd_code0_db = -20 * log10(mag(v(outp) - v(outn)) / 0.05)
print dvdd_code0_db
set dvdd_code0_plot = $curplot

* code 128, mid-scale
alter VCODE dc = 128
op
wrdata psrr_op_128.txt v(avdd) v(outp) v(outn) v(xdut.xrow.gnu_0) v(xdut.xrow.gpu_0) v(xdut.xrow.gnu_1) v(xdut.xrow.gpu_1) v(xdut.xrow.gnu_2) v(xdut.xrow.gpu_2) v(xdut.xrow.gnu_3) v(xdut.xrow.gpu_3) v(xdut.xrow.gnu_4) v(xdut.xrow.gpu_4) v(xdut.xrow.gnu_5) v(xdut.xrow.gpu_5) v(xdut.xrow.gnu_6) v(xdut.xrow.gpu_6) v(xdut.xrow.gnu_7) v(xdut.xrow.gpu_7) v(xdut.xrow.gnu_8) v(xdut.xrow.gpu_8) v(xdut.xrow.gnu_9) v(xdut.xrow.gpu_9) v(xdut.xrow.gnu_10) v(xdut.xrow.gpu_10) v(xdut.xrow.gnu_11) v(xdut.xrow.gpu_11) v(xdut.xrow.gnu_12) v(xdut.xrow.gpu_12) v(xdut.xrow.gnu_13) v(xdut.xrow.gpu_13) v(xdut.xrow.gnu_14) v(xdut.xrow.gpu_14) v(xdut.xrow.gnu_15) v(xdut.xrow.gpu_15) v(xdut.xrow.gnb_0) v(xdut.xrow.gpb_0) v(xdut.xrow.gnb_1) v(xdut.xrow.gpb_1) v(xdut.xrow.gnb_2) v(xdut.xrow.gpb_2) v(xdut.xrow.gnb_3) v(xdut.xrow.gpb_3)
alter VRIPA acmag = 0.05
alter VRIPD acmag = 0
ac lin 1 1meg 1meg
let avdd_mid_db = -20 * log10(mag(v(outp) - v(outn)) / 0.05)
print avdd_mid_db
set avdd_mid_plot = $curplot
alter VRIPA acmag = 0
alter VRIPD acmag = 0.05
ac lin 1 1meg 1meg
let dvdd_mid_db = -20 * log10(mag(v(outp) - v(outn)) / 0.05)
print dvdd_mid_db
set dvdd_mid_plot = $curplot

* code 255, 255 LSB on OUTN
alter VCODE dc = 255
op
wrdata psrr_op_255.txt v(avdd) v(outp) v(outn) v(xdut.xrow.gnu_0) v(xdut.xrow.gpu_0) v(xdut.xrow.gnu_1) v(xdut.xrow.gpu_1) v(xdut.xrow.gnu_2) v(xdut.xrow.gpu_2) v(xdut.xrow.gnu_3) v(xdut.xrow.gpu_3) v(xdut.xrow.gnu_4) v(xdut.xrow.gpu_4) v(xdut.xrow.gnu_5) v(xdut.xrow.gpu_5) v(xdut.xrow.gnu_6) v(xdut.xrow.gpu_6) v(xdut.xrow.gnu_7) v(xdut.xrow.gpu_7) v(xdut.xrow.gnu_8) v(xdut.xrow.gpu_8) v(xdut.xrow.gnu_9) v(xdut.xrow.gpu_9) v(xdut.xrow.gnu_10) v(xdut.xrow.gpu_10) v(xdut.xrow.gnu_11) v(xdut.xrow.gpu_11) v(xdut.xrow.gnu_12) v(xdut.xrow.gpu_12) v(xdut.xrow.gnu_13) v(xdut.xrow.gpu_13) v(xdut.xrow.gnu_14) v(xdut.xrow.gpu_14) v(xdut.xrow.gnu_15) v(xdut.xrow.gpu_15) v(xdut.xrow.gnb_0) v(xdut.xrow.gpb_0) v(xdut.xrow.gnb_1) v(xdut.xrow.gpb_1) v(xdut.xrow.gnb_2) v(xdut.xrow.gpb_2) v(xdut.xrow.gnb_3) v(xdut.xrow.gpb_3)
alter VRIPA acmag = 0.05
alter VRIPD acmag = 0
ac lin 1 1meg 1meg
let avdd_code255_db = -20 * log10(mag(v(outp) - v(outn)) / 0.05)
print avdd_code255_db
set avdd_code255_plot = $curplot
alter VRIPA acmag = 0
alter VRIPD acmag = 0.05
ac lin 1 1meg 1meg
let dvdd_code255_db = -20 * log10(mag(v(outp) - v(outn)) / 0.05)
print dvdd_code255_db
set dvdd_code255_plot = $curplot

* Full scale is the worse of codes 0 and 255. Each figure lives in the plot of its own
* analysis, so fetch it by the plot's name.
let avdd_mid_db = {$avdd_mid_plot}.avdd_mid_db
let avdd_code0_db = {$avdd_code0_plot}.avdd_code0_db
let avdd_code255_db = {$avdd_code255_plot}.avdd_code255_db
let dvdd_mid_db = {$dvdd_mid_plot}.dvdd_mid_db
let dvdd_code0_db = {$dvdd_code0_plot}.dvdd_code0_db
let dvdd_code255_db = {$dvdd_code255_plot}.dvdd_code255_db
let avdd_full_db = avdd_code0_db
if avdd_code255_db < avdd_full_db
  let avdd_full_db = avdd_code255_db
end
print avdd_full_db
let dvdd_full_db = dvdd_code0_db
if dvdd_code255_db < dvdd_full_db
  let dvdd_full_db = dvdd_code255_db
end
print dvdd_full_db

* keep the printed figures for the post script's check
print avdd_mid_db avdd_code0_db avdd_code255_db avdd_full_db dvdd_mid_db dvdd_code0_db dvdd_code255_db dvdd_full_db > psrr_figures.txt
.endc
.end
