dac8 wake-up from power-down at full scale, static data

.include $ROOT/circuits/dac8_core.spice

* supplies through 1 ohm, bench logic on a supply of its own
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 1
VBENCH vbench 0 {dvdd}

* reference current, on throughout, so the power-down switch sinks it until PD falls
.param iref=62.75u
IREF avdd iref {iref}
RIREF avdd iref 10meg

* clock stopped low, so every latch is open onto the data
VCLK clk_src 0 0
XCLK clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* code 255 from start position 0 through kit buffers: UNARY_15 is the idle cell
XDATA vbench 0 0 vbench vbench data sky130_fd_sc_hd__buf_2
XIDLE 0 0 0 vbench vbench idle sky130_fd_sc_hd__buf_2

* PD high from the start, released at 100 ns through a kit buffer
.param release=100n
VPD pd_src 0 PWL(0 {dvdd} {release} {dvdd} {release + 0.1n} 0)
XBPD pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

XDUT data data data data data data data data data data data data data data data idle data data data data clk pd iref outp outn avdd 0 dvdd dac8_core

* 1 pF kit MIM loads
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(pd) v(outp) v(outn) v(iref) v(xdut.vcn) v(xdut.pdh) v(xdut.kb) v(avdd)
* The last microsecond shows that VOUT has settled, so it is the final value
tran 1n 3.6u 0 2n
wrdata wake.txt v(pd) v(outp) v(outn) v(iref) v(xdut.vcn) v(xdut.pdh) v(xdut.kb) v(avdd)
rusage time
.endc
.end
