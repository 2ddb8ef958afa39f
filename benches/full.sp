dac8 whole circuit with its encoder, reset, MSB sequence and one sine period

.include $ROOT/circuits/dac8_core.spice
.include $ROOT/circuits/dac8.spice
.include $ROOT/build/encoder/rtc_encoder.spice
.include $ROOT/benches/full_stimulus.spice

* supplies through 1 ohm, bench logic on a supply of its own
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 1
VBENCH vbench 0 {dvdd}

* reference current
IREF avdd iref 62.75u
RIREF avdd iref 10meg

* 50 MHz clock with 100 ps edges through the bench clock buffer
VCLK clk_src 0 PULSE(0 {dvdd} 9.95n 100p 100p 9.9n 20n)
XCLK clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* Inputs come from flip-flops clocked straight from the CLK pin, so they change
* one clock-to-output delay after the edge, as chip logic would.
XFRST clk rst_n_d 0 0 vbench vbench rst_n sky130_fd_sc_hd__dfxtp_1
XFRTC clk rtc_en_d 0 0 vbench vbench rtc_en sky130_fd_sc_hd__dfxtp_1
XFC0 clk code_d_0 0 0 vbench vbench code_0 sky130_fd_sc_hd__dfxtp_1
XFC1 clk code_d_1 0 0 vbench vbench code_1 sky130_fd_sc_hd__dfxtp_1
XFC2 clk code_d_2 0 0 vbench vbench code_2 sky130_fd_sc_hd__dfxtp_1
XFC3 clk code_d_3 0 0 vbench vbench code_3 sky130_fd_sc_hd__dfxtp_1
XFC4 clk code_d_4 0 0 vbench vbench code_4 sky130_fd_sc_hd__dfxtp_1
XFC5 clk code_d_5 0 0 vbench vbench code_5 sky130_fd_sc_hd__dfxtp_1
XFC6 clk code_d_6 0 0 vbench vbench code_6 sky130_fd_sc_hd__dfxtp_1
XFC7 clk code_d_7 0 0 vbench vbench code_7 sky130_fd_sc_hd__dfxtp_1

XDUT clk rst_n rtc_en 0 code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 iref outp outn avdd 0 dvdd 0 dac8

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
save v(clk) v(outp) v(outn) v(avdd) v(avdd_src) v(dvdd_src) i(VAVDD) i(VDVDD) v(xdut.xcore.xrow.gnu_0) v(xdut.xcore.xrow.gpu_0) v(xdut.xcore.xrow.gnu_1) v(xdut.xcore.xrow.gpu_1) v(xdut.xcore.xrow.gnu_2) v(xdut.xcore.xrow.gpu_2) v(xdut.xcore.xrow.gnu_3) v(xdut.xcore.xrow.gpu_3) v(xdut.xcore.xrow.gnu_4) v(xdut.xcore.xrow.gpu_4) v(xdut.xcore.xrow.gnu_5) v(xdut.xcore.xrow.gpu_5) v(xdut.xcore.xrow.gnu_6) v(xdut.xcore.xrow.gpu_6) v(xdut.xcore.xrow.gnu_7) v(xdut.xcore.xrow.gpu_7) v(xdut.xcore.xrow.gnu_8) v(xdut.xcore.xrow.gpu_8) v(xdut.xcore.xrow.gnu_9) v(xdut.xcore.xrow.gpu_9) v(xdut.xcore.xrow.gnu_10) v(xdut.xcore.xrow.gpu_10) v(xdut.xcore.xrow.gnu_11) v(xdut.xcore.xrow.gpu_11) v(xdut.xcore.xrow.gnu_12) v(xdut.xcore.xrow.gpu_12) v(xdut.xcore.xrow.gnu_13) v(xdut.xcore.xrow.gpu_13) v(xdut.xcore.xrow.gnu_14) v(xdut.xcore.xrow.gpu_14) v(xdut.xcore.xrow.gnu_15) v(xdut.xcore.xrow.gpu_15) v(xdut.xcore.xrow.gnb_0) v(xdut.xcore.xrow.gpb_0) v(xdut.xcore.xrow.gnb_1) v(xdut.xcore.xrow.gpb_1) v(xdut.xcore.xrow.gnb_2) v(xdut.xcore.xrow.gpb_2) v(xdut.xcore.xrow.gnb_3) v(xdut.xcore.xrow.gpb_3)
tran 0.25n 402n 0 2n
wrdata full.txt v(clk) v(outp) v(outn) v(avdd) v(avdd_src) v(dvdd_src) i(VAVDD) i(VDVDD) v(xdut.xcore.xrow.gnu_0) v(xdut.xcore.xrow.gpu_0) v(xdut.xcore.xrow.gnu_1) v(xdut.xcore.xrow.gpu_1) v(xdut.xcore.xrow.gnu_2) v(xdut.xcore.xrow.gpu_2) v(xdut.xcore.xrow.gnu_3) v(xdut.xcore.xrow.gpu_3) v(xdut.xcore.xrow.gnu_4) v(xdut.xcore.xrow.gpu_4) v(xdut.xcore.xrow.gnu_5) v(xdut.xcore.xrow.gpu_5) v(xdut.xcore.xrow.gnu_6) v(xdut.xcore.xrow.gpu_6) v(xdut.xcore.xrow.gnu_7) v(xdut.xcore.xrow.gpu_7) v(xdut.xcore.xrow.gnu_8) v(xdut.xcore.xrow.gpu_8) v(xdut.xcore.xrow.gnu_9) v(xdut.xcore.xrow.gpu_9) v(xdut.xcore.xrow.gnu_10) v(xdut.xcore.xrow.gpu_10) v(xdut.xcore.xrow.gnu_11) v(xdut.xcore.xrow.gpu_11) v(xdut.xcore.xrow.gnu_12) v(xdut.xcore.xrow.gpu_12) v(xdut.xcore.xrow.gnu_13) v(xdut.xcore.xrow.gpu_13) v(xdut.xcore.xrow.gnu_14) v(xdut.xcore.xrow.gpu_14) v(xdut.xcore.xrow.gnu_15) v(xdut.xcore.xrow.gpu_15) v(xdut.xcore.xrow.gnb_0) v(xdut.xcore.xrow.gpb_0) v(xdut.xcore.xrow.gnb_1) v(xdut.xcore.xrow.gpb_1) v(xdut.xcore.xrow.gnb_2) v(xdut.xcore.xrow.gpb_2) v(xdut.xcore.xrow.gnb_3) v(xdut.xcore.xrow.gpb_3)
rusage time
.endc
.end
