dac8 switching instants of all twenty cells

* Under the row's own configuration the blocks around the row are these schematics;
* the sign-off replaces each listed block with its own netlist.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/power_down.spice
.include $ROOT/circuits/unary_array.spice
.include $ROOT/circuits/binary_sources.spice
.include $ROOT/circuits/output_load.spice
.include $ROOT/circuits/dac8_core.spice

* supplies through 1 ohm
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

* Every cell's data goes high at the rising edge at 50 ns and low again at 90 ns,
* from kit flip-flops clocked at the CLK pin, so all twenty cells switch at the
* falling edges at 60 ns and 100 ns. The encoder never selects all sixteen unary
* cells, so it is left out.
VDATA data_d 0 PWL(0n 0 40n 0 40.1n {dvdd} 80n {dvdd} 80.1n 0)
XFU0 clk data_d 0 0 vbench vbench du_0 sky130_fd_sc_hd__dfxtp_1
XFU1 clk data_d 0 0 vbench vbench du_1 sky130_fd_sc_hd__dfxtp_1
XFU2 clk data_d 0 0 vbench vbench du_2 sky130_fd_sc_hd__dfxtp_1
XFU3 clk data_d 0 0 vbench vbench du_3 sky130_fd_sc_hd__dfxtp_1
XFU4 clk data_d 0 0 vbench vbench du_4 sky130_fd_sc_hd__dfxtp_1
XFU5 clk data_d 0 0 vbench vbench du_5 sky130_fd_sc_hd__dfxtp_1
XFU6 clk data_d 0 0 vbench vbench du_6 sky130_fd_sc_hd__dfxtp_1
XFU7 clk data_d 0 0 vbench vbench du_7 sky130_fd_sc_hd__dfxtp_1
XFU8 clk data_d 0 0 vbench vbench du_8 sky130_fd_sc_hd__dfxtp_1
XFU9 clk data_d 0 0 vbench vbench du_9 sky130_fd_sc_hd__dfxtp_1
XFU10 clk data_d 0 0 vbench vbench du_10 sky130_fd_sc_hd__dfxtp_1
XFU11 clk data_d 0 0 vbench vbench du_11 sky130_fd_sc_hd__dfxtp_1
XFU12 clk data_d 0 0 vbench vbench du_12 sky130_fd_sc_hd__dfxtp_1
XFU13 clk data_d 0 0 vbench vbench du_13 sky130_fd_sc_hd__dfxtp_1
XFU14 clk data_d 0 0 vbench vbench du_14 sky130_fd_sc_hd__dfxtp_1
XFU15 clk data_d 0 0 vbench vbench du_15 sky130_fd_sc_hd__dfxtp_1
XFB0 clk data_d 0 0 vbench vbench db_0 sky130_fd_sc_hd__dfxtp_1
XFB1 clk data_d 0 0 vbench vbench db_1 sky130_fd_sc_hd__dfxtp_1
XFB2 clk data_d 0 0 vbench vbench db_2 sky130_fd_sc_hd__dfxtp_1
XFB3 clk data_d 0 0 vbench vbench db_3 sky130_fd_sc_hd__dfxtp_1

XDUT du_0 du_1 du_2 du_3 du_4 du_5 du_6 du_7 du_8 du_9 du_10 du_11 du_12 du_13 du_14 du_15 db_0 db_1 db_2 db_3 clk 0 iref outp outn avdd 0 dvdd dac8_core

* 1 pF kit MIM loads
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.option klu
.param tran_reltol=1e-4
.options reltol={tran_reltol}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(outp) v(outn) v(avdd) v(dvdd_src) v(xdut.xrow.ck) v(xdut.xrow.ckb) v(du_0) v(du_1) v(du_2) v(du_3) v(du_4) v(du_5) v(du_6) v(du_7) v(du_8) v(du_9) v(du_10) v(du_11) v(du_12) v(du_13) v(du_14) v(du_15) v(db_0) v(db_1) v(db_2) v(db_3) v(xdut.xrow.gnu_0) v(xdut.xrow.gpu_0) v(xdut.xrow.gnu_1) v(xdut.xrow.gpu_1) v(xdut.xrow.gnu_2) v(xdut.xrow.gpu_2) v(xdut.xrow.gnu_3) v(xdut.xrow.gpu_3) v(xdut.xrow.gnu_4) v(xdut.xrow.gpu_4) v(xdut.xrow.gnu_5) v(xdut.xrow.gpu_5) v(xdut.xrow.gnu_6) v(xdut.xrow.gpu_6) v(xdut.xrow.gnu_7) v(xdut.xrow.gpu_7) v(xdut.xrow.gnu_8) v(xdut.xrow.gpu_8) v(xdut.xrow.gnu_9) v(xdut.xrow.gpu_9) v(xdut.xrow.gnu_10) v(xdut.xrow.gpu_10) v(xdut.xrow.gnu_11) v(xdut.xrow.gpu_11) v(xdut.xrow.gnu_12) v(xdut.xrow.gpu_12) v(xdut.xrow.gnu_13) v(xdut.xrow.gpu_13) v(xdut.xrow.gnu_14) v(xdut.xrow.gpu_14) v(xdut.xrow.gnu_15) v(xdut.xrow.gpu_15) v(xdut.xrow.gnb_0) v(xdut.xrow.gpb_0) v(xdut.xrow.gnb_1) v(xdut.xrow.gpb_1) v(xdut.xrow.gnb_2) v(xdut.xrow.gpb_2) v(xdut.xrow.gnb_3) v(xdut.xrow.gpb_3)
tran 0.1n 110n 0 0.05n
wrdata skew.txt v(clk) v(outp) v(outn) v(avdd) v(dvdd_src) v(xdut.xrow.ck) v(xdut.xrow.ckb) v(du_0) v(du_1) v(du_2) v(du_3) v(du_4) v(du_5) v(du_6) v(du_7) v(du_8) v(du_9) v(du_10) v(du_11) v(du_12) v(du_13) v(du_14) v(du_15) v(db_0) v(db_1) v(db_2) v(db_3) v(xdut.xrow.gnu_0) v(xdut.xrow.gpu_0) v(xdut.xrow.gnu_1) v(xdut.xrow.gpu_1) v(xdut.xrow.gnu_2) v(xdut.xrow.gpu_2) v(xdut.xrow.gnu_3) v(xdut.xrow.gpu_3) v(xdut.xrow.gnu_4) v(xdut.xrow.gpu_4) v(xdut.xrow.gnu_5) v(xdut.xrow.gpu_5) v(xdut.xrow.gnu_6) v(xdut.xrow.gpu_6) v(xdut.xrow.gnu_7) v(xdut.xrow.gpu_7) v(xdut.xrow.gnu_8) v(xdut.xrow.gpu_8) v(xdut.xrow.gnu_9) v(xdut.xrow.gpu_9) v(xdut.xrow.gnu_10) v(xdut.xrow.gpu_10) v(xdut.xrow.gnu_11) v(xdut.xrow.gpu_11) v(xdut.xrow.gnu_12) v(xdut.xrow.gpu_12) v(xdut.xrow.gnu_13) v(xdut.xrow.gpu_13) v(xdut.xrow.gnu_14) v(xdut.xrow.gpu_14) v(xdut.xrow.gnu_15) v(xdut.xrow.gpu_15) v(xdut.xrow.gnb_0) v(xdut.xrow.gpb_0) v(xdut.xrow.gnb_1) v(xdut.xrow.gpb_1) v(xdut.xrow.gnb_2) v(xdut.xrow.gpb_2) v(xdut.xrow.gnb_3) v(xdut.xrow.gpb_3)
rusage time
.endc
.end
