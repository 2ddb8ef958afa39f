dac8 mid-scale carry 127 to 128 and back, start position held

* Under the row's own configuration the blocks around the row are these schematics;
* the sign-off replaces each listed block with its own netlist.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/power_down.spice
.include $ROOT/circuits/unary_array.spice
.include $ROOT/circuits/binary_sources.spice
.include $ROOT/circuits/output_load.spice
.include $ROOT/circuits/dac8_core.spice
.include $ROOT/build/encoder/rtc_encoder.spice

* supplies through 1 ohm
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 1
VBENCH vbench 0 {dvdd}

* reference current
.param iref=62.75u
IREF avdd iref {iref}
RIREF avdd iref 10meg

* 50 MHz clock with 100 ps edges through the bench clock buffer
VCLK clk_src 0 PULSE(0 {dvdd} 9.95n 100p 100p 9.9n 20n)
XCLK clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* The routed encoder takes 127, then 128 at the rising edge at 70 ns and 127
* again at 110 ns, from flip-flops clocked at the CLK pin. RTC_EN is low, so the
* start position stays at cell 0.

* Release reset in the middle of the first clock cycle, so the encoder leaves reset
* from a known state and registers its first code at 30 ns.
VRST rst_src 0 PWL(0n 0 15n 0 15.1n {dvdd})
XBRST rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
XBRTC 0 0 0 vbench vbench rtc_en sky130_fd_sc_hd__buf_2
VCODE_LOW code_low_d 0 PWL(0n {dvdd} 40n {dvdd} 40.1n 0 80n 0 80.1n {dvdd})
VCODE_HIGH code_high_d 0 PWL(0n 0 40n 0 40.1n {dvdd} 80n {dvdd} 80.1n 0)
XFC0 clk code_low_d 0 0 vbench vbench code_0 sky130_fd_sc_hd__dfxtp_1
XFC1 clk code_low_d 0 0 vbench vbench code_1 sky130_fd_sc_hd__dfxtp_1
XFC2 clk code_low_d 0 0 vbench vbench code_2 sky130_fd_sc_hd__dfxtp_1
XFC3 clk code_low_d 0 0 vbench vbench code_3 sky130_fd_sc_hd__dfxtp_1
XFC4 clk code_low_d 0 0 vbench vbench code_4 sky130_fd_sc_hd__dfxtp_1
XFC5 clk code_low_d 0 0 vbench vbench code_5 sky130_fd_sc_hd__dfxtp_1
XFC6 clk code_low_d 0 0 vbench vbench code_6 sky130_fd_sc_hd__dfxtp_1
XFC7 clk code_high_d 0 0 vbench vbench code_7 sky130_fd_sc_hd__dfxtp_1
XENC clk rst_n rtc_en 0 code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 du_0 du_1 du_2 du_3 du_4 du_5 du_6 du_7 du_8 du_9 du_10 du_11 du_12 du_13 du_14 du_15 db_0 db_1 db_2 db_3 dvdd 0 rtc_encoder

XDUT du_0 du_1 du_2 du_3 du_4 du_5 du_6 du_7 du_8 du_9 du_10 du_11 du_12 du_13 du_14 du_15 db_0 db_1 db_2 db_3 clk 0 iref outp outn avdd 0 dvdd dac8_core

* 1 pF kit MIM loads
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* KLU factors the 16,000 equations of the kit cells about twice as fast as the default solver
.option klu

* Tighten reltol from its default of 1e-3, where the time step decided what a kit
* flip-flop captured at a clock edge. Check a figure with --at tran_reltol=1e-5.
.param tran_reltol=1e-4
.options reltol={tran_reltol}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(outp) v(outn) v(avdd) v(dvdd_src) v(xdut.xrow.ck) v(xdut.xrow.ckb) v(du_0) v(du_1) v(du_2) v(du_3) v(du_4) v(du_5) v(du_6) v(du_7) v(du_8) v(du_9) v(du_10) v(du_11) v(du_12) v(du_13) v(du_14) v(du_15) v(db_0) v(db_1) v(db_2) v(db_3) v(xdut.xrow.gnu_0) v(xdut.xrow.gpu_0) v(xdut.xrow.gnu_1) v(xdut.xrow.gpu_1) v(xdut.xrow.gnu_2) v(xdut.xrow.gpu_2) v(xdut.xrow.gnu_3) v(xdut.xrow.gpu_3) v(xdut.xrow.gnu_4) v(xdut.xrow.gpu_4) v(xdut.xrow.gnu_5) v(xdut.xrow.gpu_5) v(xdut.xrow.gnu_6) v(xdut.xrow.gpu_6) v(xdut.xrow.gnu_7) v(xdut.xrow.gpu_7) v(xdut.xrow.gnu_8) v(xdut.xrow.gpu_8) v(xdut.xrow.gnu_9) v(xdut.xrow.gpu_9) v(xdut.xrow.gnu_10) v(xdut.xrow.gpu_10) v(xdut.xrow.gnu_11) v(xdut.xrow.gpu_11) v(xdut.xrow.gnu_12) v(xdut.xrow.gpu_12) v(xdut.xrow.gnu_13) v(xdut.xrow.gpu_13) v(xdut.xrow.gnu_14) v(xdut.xrow.gpu_14) v(xdut.xrow.gnu_15) v(xdut.xrow.gpu_15) v(xdut.xrow.gnb_0) v(xdut.xrow.gpb_0) v(xdut.xrow.gnb_1) v(xdut.xrow.gpb_1) v(xdut.xrow.gnb_2) v(xdut.xrow.gpb_2) v(xdut.xrow.gnb_3) v(xdut.xrow.gpb_3)
tran 0.1n 145n 0 1n
wrdata glitch.txt v(clk) v(outp) v(outn) v(avdd) v(dvdd_src) v(xdut.xrow.ck) v(xdut.xrow.ckb) v(du_0) v(du_1) v(du_2) v(du_3) v(du_4) v(du_5) v(du_6) v(du_7) v(du_8) v(du_9) v(du_10) v(du_11) v(du_12) v(du_13) v(du_14) v(du_15) v(db_0) v(db_1) v(db_2) v(db_3) v(xdut.xrow.gnu_0) v(xdut.xrow.gpu_0) v(xdut.xrow.gnu_1) v(xdut.xrow.gpu_1) v(xdut.xrow.gnu_2) v(xdut.xrow.gpu_2) v(xdut.xrow.gnu_3) v(xdut.xrow.gpu_3) v(xdut.xrow.gnu_4) v(xdut.xrow.gpu_4) v(xdut.xrow.gnu_5) v(xdut.xrow.gpu_5) v(xdut.xrow.gnu_6) v(xdut.xrow.gpu_6) v(xdut.xrow.gnu_7) v(xdut.xrow.gpu_7) v(xdut.xrow.gnu_8) v(xdut.xrow.gpu_8) v(xdut.xrow.gnu_9) v(xdut.xrow.gpu_9) v(xdut.xrow.gnu_10) v(xdut.xrow.gpu_10) v(xdut.xrow.gnu_11) v(xdut.xrow.gpu_11) v(xdut.xrow.gnu_12) v(xdut.xrow.gpu_12) v(xdut.xrow.gnu_13) v(xdut.xrow.gpu_13) v(xdut.xrow.gnu_14) v(xdut.xrow.gpu_14) v(xdut.xrow.gnu_15) v(xdut.xrow.gpu_15) v(xdut.xrow.gnb_0) v(xdut.xrow.gpb_0) v(xdut.xrow.gnb_1) v(xdut.xrow.gpb_1) v(xdut.xrow.gnb_2) v(xdut.xrow.gpb_2) v(xdut.xrow.gnb_3) v(xdut.xrow.gpb_3)
rusage time
.endc
.end
