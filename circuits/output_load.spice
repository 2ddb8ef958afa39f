* output load resistors

* Each side is two res_high_po 5.73 x 16.37 in parallel: 500 ohm at tt and 27 C,
* 586 ohm at high resistance and 85 C. The 1.063 mA of full scale spreads over
* 11.46 um of width, 93 uA/um, inside the 100 uA/um preferred for the kit's P+ poly
* precision resistors (SkyWater SKY130 PDK documentation, P+ poly precision
* resistors, operating ranges).
.subckt output_load OUTP OUTN AVDD AVSS
XRP1 AVDD OUTP AVSS sky130_fd_pr__res_high_po w=5.73 l=16.37
XRP2 AVDD OUTP AVSS sky130_fd_pr__res_high_po w=5.73 l=16.37
XRN1 AVDD OUTN AVSS sky130_fd_pr__res_high_po w=5.73 l=16.37
XRN2 AVDD OUTN AVSS sky130_fd_pr__res_high_po w=5.73 l=16.37
.ends output_load
