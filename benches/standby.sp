dac8 standby current with PD high, code 255 held and CLK stopped

.include $ROOT/circuits/dac8_core.spice
.include $ROOT/circuits/dac8.spice
.include $ROOT/build/encoder/rtc_encoder.spice

* supplies through 1 ohm, bench logic on a supply of its own
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 1
VBENCH vbench 0 {dvdd}

* IREF off, as the chip's bias generator leaves it in power-down; the resistor stays
RIREF avdd iref 10meg

* CLK stopped high, then stopped low from 400 ns
VCLK clk_src 0 PWL(0 {dvdd} 400n {dvdd} 400.1n 0)
XCLK clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* PD, RTC_EN and CODE 255 held high through kit buffers
XBPD vbench 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* Pulse RST_N low first, because the operating point may leave an encoder latch at
* its metastable point, where no noise in the transient would move it
VRST rst_src 0 PWL(0 0 20n 0 20.1n {dvdd})
XBRST rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
XBRTC vbench 0 0 vbench vbench rtc_en sky130_fd_sc_hd__buf_2
XBCODE vbench 0 0 vbench vbench code sky130_fd_sc_hd__buf_2

XDUT clk rst_n rtc_en pd code code code code code code code code iref outp outn avdd 0 dvdd 0 dac8

* 1 pF kit MIM loads
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.option klu
* Gear integration, because the trapezoidal rule rings in the supply currents at the long
* time steps of a static circuit
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(pd) v(avdd) v(iref) v(dvdd) v(outp) v(outn) i(VAVDD) i(VDVDD) v(xdut.xcore.pdh) v(xdut.xcore.clkg) v(xdut.unary_0) v(xdut.unary_15) v(xdut.bin_0) v(xdut.bin_3)
tran 1n 800n 0 5n
wrdata standby.txt v(clk) v(pd) v(avdd) v(iref) v(dvdd) v(outp) v(outn) i(VAVDD) i(VDVDD) v(xdut.xcore.pdh) v(xdut.xcore.clkg) v(xdut.unary_0) v(xdut.unary_15) v(xdut.bin_0) v(xdut.bin_3)
rusage time
.endc
.end
