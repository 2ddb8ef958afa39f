dac8 mid-scale carry 127 to 128 and back, start position held

.include $ROOT/circuits/dac8_core.spice
.include $ROOT/build/encoder/rtc_encoder.spice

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

* The encoder is replaced by its own output flip-flops, clocked through its clock
* chain, so the drivers see the encoder's timing at the rising edge.
XCHAIN clk clk_root dvdd 0 rtc_clock_chain
VDU_0 du_0_d 0 {dvdd}
VDU_1 du_1_d 0 {dvdd}
VDU_2 du_2_d 0 {dvdd}
VDU_3 du_3_d 0 {dvdd}
VDU_4 du_4_d 0 {dvdd}
VDU_5 du_5_d 0 {dvdd}
VDU_6 du_6_d 0 {dvdd}
VDU_7 du_7_d 0 PWL(0n 0 60n 0 60.1n {dvdd} 100n {dvdd} 100.1n 0)
VDU_8 du_8_d 0 0
VDU_9 du_9_d 0 0
VDU_10 du_10_d 0 0
VDU_11 du_11_d 0 0
VDU_12 du_12_d 0 0
VDU_13 du_13_d 0 0
VDU_14 du_14_d 0 0
VDU_15 du_15_d 0 0
VDB_0 db_0_d 0 PWL(0n {dvdd} 60n {dvdd} 60.1n 0 100n 0 100.1n {dvdd})
VDB_1 db_1_d 0 PWL(0n {dvdd} 60n {dvdd} 60.1n 0 100n 0 100.1n {dvdd})
VDB_2 db_2_d 0 PWL(0n {dvdd} 60n {dvdd} 60.1n 0 100n 0 100.1n {dvdd})
VDB_3 db_3_d 0 PWL(0n {dvdd} 60n {dvdd} 60.1n 0 100n 0 100.1n {dvdd})
XF0 clk_root du_0_d vbench 0 0 dvdd dvdd du_0 sky130_fd_sc_hd__dfrtp_1
XF1 clk_root du_1_d vbench 0 0 dvdd dvdd du_1 sky130_fd_sc_hd__dfrtp_1
XF2 clk_root du_2_d vbench 0 0 dvdd dvdd du_2 sky130_fd_sc_hd__dfrtp_1
XF3 clk_root du_3_d vbench 0 0 dvdd dvdd du_3 sky130_fd_sc_hd__dfrtp_1
XF4 clk_root du_4_d vbench 0 0 dvdd dvdd du_4 sky130_fd_sc_hd__dfrtp_1
XF5 clk_root du_5_d vbench 0 0 dvdd dvdd du_5 sky130_fd_sc_hd__dfrtp_1
XF6 clk_root du_6_d vbench 0 0 dvdd dvdd du_6 sky130_fd_sc_hd__dfrtp_1
XF7 clk_root du_7_d vbench 0 0 dvdd dvdd du_7 sky130_fd_sc_hd__dfrtp_1
XF8 clk_root du_8_d vbench 0 0 dvdd dvdd du_8 sky130_fd_sc_hd__dfrtp_1
XF9 clk_root du_9_d vbench 0 0 dvdd dvdd du_9 sky130_fd_sc_hd__dfrtp_1
XF10 clk_root du_10_d vbench 0 0 dvdd dvdd du_10 sky130_fd_sc_hd__dfrtp_1
XF11 clk_root du_11_d vbench 0 0 dvdd dvdd du_11 sky130_fd_sc_hd__dfrtp_1
XF12 clk_root du_12_d vbench 0 0 dvdd dvdd du_12 sky130_fd_sc_hd__dfrtp_1
XF13 clk_root du_13_d vbench 0 0 dvdd dvdd du_13 sky130_fd_sc_hd__dfrtp_1
XF14 clk_root du_14_d vbench 0 0 dvdd dvdd du_14 sky130_fd_sc_hd__dfrtp_1
XF15 clk_root du_15_d vbench 0 0 dvdd dvdd du_15 sky130_fd_sc_hd__dfrtp_1
XF16 clk_root db_0_d vbench 0 0 dvdd dvdd db_0 sky130_fd_sc_hd__dfrtp_1
XF17 clk_root db_1_d vbench 0 0 dvdd dvdd db_1 sky130_fd_sc_hd__dfrtp_1
XF18 clk_root db_2_d vbench 0 0 dvdd dvdd db_2 sky130_fd_sc_hd__dfrtp_1
XF19 clk_root db_3_d vbench 0 0 dvdd dvdd db_3 sky130_fd_sc_hd__dfrtp_1

XDUT du_0 du_1 du_2 du_3 du_4 du_5 du_6 du_7 du_8 du_9 du_10 du_11 du_12 du_13 du_14 du_15 db_0 db_1 db_2 db_3 clk iref outp outn avdd 0 dac8_core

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
save v(clk) v(outp) v(outn) v(avdd) v(dvdd_src) v(xdut.ck) v(xdut.ckb) v(du_0) v(du_1) v(du_2) v(du_3) v(du_4) v(du_5) v(du_6) v(du_7) v(du_8) v(du_9) v(du_10) v(du_11) v(du_12) v(du_13) v(du_14) v(du_15) v(db_0) v(db_1) v(db_2) v(db_3) v(xdut.gnu_0) v(xdut.gpu_0) v(xdut.gnu_1) v(xdut.gpu_1) v(xdut.gnu_2) v(xdut.gpu_2) v(xdut.gnu_3) v(xdut.gpu_3) v(xdut.gnu_4) v(xdut.gpu_4) v(xdut.gnu_5) v(xdut.gpu_5) v(xdut.gnu_6) v(xdut.gpu_6) v(xdut.gnu_7) v(xdut.gpu_7) v(xdut.gnu_8) v(xdut.gpu_8) v(xdut.gnu_9) v(xdut.gpu_9) v(xdut.gnu_10) v(xdut.gpu_10) v(xdut.gnu_11) v(xdut.gpu_11) v(xdut.gnu_12) v(xdut.gpu_12) v(xdut.gnu_13) v(xdut.gpu_13) v(xdut.gnu_14) v(xdut.gpu_14) v(xdut.gnu_15) v(xdut.gpu_15) v(xdut.gnb_0) v(xdut.gpb_0) v(xdut.gnb_1) v(xdut.gpb_1) v(xdut.gnb_2) v(xdut.gpb_2) v(xdut.gnb_3) v(xdut.gpb_3)
tran 0.1n 145n 0 1n
wrdata glitch.txt v(clk) v(outp) v(outn) v(avdd) v(dvdd_src) v(xdut.ck) v(xdut.ckb) v(du_0) v(du_1) v(du_2) v(du_3) v(du_4) v(du_5) v(du_6) v(du_7) v(du_8) v(du_9) v(du_10) v(du_11) v(du_12) v(du_13) v(du_14) v(du_15) v(db_0) v(db_1) v(db_2) v(db_3) v(xdut.gnu_0) v(xdut.gpu_0) v(xdut.gnu_1) v(xdut.gpu_1) v(xdut.gnu_2) v(xdut.gpu_2) v(xdut.gnu_3) v(xdut.gpu_3) v(xdut.gnu_4) v(xdut.gpu_4) v(xdut.gnu_5) v(xdut.gpu_5) v(xdut.gnu_6) v(xdut.gpu_6) v(xdut.gnu_7) v(xdut.gpu_7) v(xdut.gnu_8) v(xdut.gpu_8) v(xdut.gnu_9) v(xdut.gpu_9) v(xdut.gnu_10) v(xdut.gpu_10) v(xdut.gnu_11) v(xdut.gpu_11) v(xdut.gnu_12) v(xdut.gpu_12) v(xdut.gnu_13) v(xdut.gpu_13) v(xdut.gnu_14) v(xdut.gpu_14) v(xdut.gnu_15) v(xdut.gpu_15) v(xdut.gnb_0) v(xdut.gpb_0) v(xdut.gnb_1) v(xdut.gpb_1) v(xdut.gnb_2) v(xdut.gpb_2) v(xdut.gnb_3) v(xdut.gpb_3)
rusage time
.endc
.end
