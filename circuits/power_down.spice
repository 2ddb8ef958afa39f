* power-down control

* PD (DVDD level) enters through a cross-coupled shifter onto AVDD. PDH is high in
* power-down. While DVDD is off, MD pulls PDH up and MN3 pulls PDHB down, so the core
* powers down whichever supply rises first.
.subckt power_down PD CLK CLKG PDH KB AVDDR AVDD AVSS DVDD

* level shifter: NMOS W 1 overpower the PMOS W 0.42 L 0.5 at DVDD 1.62 V, AVDD 1.98 V
XMN1 PDHB PD AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN2 passes a low PD to PDH and turns off once PD reaches DVDD, so no DVDD-level
* signal reaches a PMOS gate on AVDD
XMN2 PDH DVDD PD AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 PDHB PDH AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 PDH PDHB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 PDHB PDH AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DVDD-off detector, L 1 so that it stays in deep subthreshold at DVDD 0.36 V below AVDD
XMD PDH DVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock gate: in power-down CLKG rests low and the latches stay open onto the cleared
* encoder outputs. The PMOS on CLK only ever leaks into a node already at AVDD there.
XGN1 CLKN CLK GS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN2 GS PDHB AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP1 CLKN CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP2 CLKN PDHB AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* N 0.84 P 1.68 into the row's 14.5 um of clock buffer gate keep CLKG's edges as slow
* as the CLK pin's. With N 2 P 4 the sharper clock phases kicked VOUT by 2 mV at the
* rising edge, out of the settling band.
XGIN CLKG CLKN AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGIP CLKG CLKN AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* release pulse: KB goes low when PD falls and stays low until DL falls, 45 to 83 ns,
* while the weak PMOS charges the gate capacitance on SLOW. With an L 10 PMOS in its
* place every operating point of the core took about 60% longer.
XSN SLOW PDH AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP SLOW PDH AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSC AVSS SLOW AVSS AVSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDN DL SLOW AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP DL SLOW AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN1 KB PDHB KS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN2 KS DL AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKP1 KB PDHB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKP2 KB DL AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Switch the row's supply, because its 20 drivers and clock buffer leak about 3 uA at
* ff, 85 C through the PMOS of W 2 and W 8 that are off whatever the data. The
* high-threshold header leaks about 5 pA/um there. W 4000 gives 1.3 ohm at ss_cold,
* so the row's rail dips about 4 mV when the clock phases switch.
XHGN HG PDHB AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHGP HG PDHB AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH0 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH1 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH2 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH3 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH4 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH5 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH6 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH7 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH8 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH9 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH10 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH11 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH12 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH13 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH14 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH15 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH16 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH17 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH18 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH19 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH20 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH21 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH22 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH23 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH24 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH25 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH26 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH27 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH28 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH29 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH30 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH31 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH32 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH33 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH34 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH35 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH36 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH37 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH38 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XH39 AVDDR HG AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
* rail held low in power-down, so the row wakes from a known state
XHD AVDDR PDH AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling of the row rail, 4 x 0.85 pF of gate
XHC0 AVSS AVDDR AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHC1 AVSS AVDDR AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHC2 AVSS AVDDR AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHC3 AVSS AVDDR AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends power_down
