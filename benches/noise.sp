dac8 output noise at mid-scale, .noise about the operating point

.include $ROOT/circuits/dac8_core.spice
.include $ROOT/benches/ramp_circuit.spice

* The deck keeps ngspice's default sparse solver, because KLU breaks .noise.

* The two checks below stand apart from the DAC and share only ground, so neither
* adds to the noise of V(OUTP, OUTN).

* one kit load alone, 0.5 mA through one side
XLCHECK lcheck_p lcheck_n 0 0 output_load
ILCHECK 0 lcheck_p dc 0.5m

* the thick-oxide VCN diode of the bias alone at its 15.7 uA
XDCHECK dcheck dcheck 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
IDCHECK 0 dcheck dc 15.7u

* circuit temperature in degrees C, for 4kTR
BTEMP tcheck 0 V = temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* operating point at code 128, start position 0
alter VCODE dc = 128
alter VSTART dc = 0
op
wrdata noise_op.txt v(outp) v(outn) v(tcheck) v(lcheck_p) v(dcheck) v(xdut.vcn)
echo "operating point at code 128 written"

* IREF carries the unit input, so the input-referred noise is in A/sqrt(Hz)
alter IREF acmag = 1
alter ILCHECK acmag = 1
alter IDCHECK acmag = 1

* differential output density, 1 kHz to 1 GHz
noise v(outp, outn) IREF dec 20 1k 1g
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let total_1k_1g_uv = onoise_total * 1e6
print total_1k_1g_uv > noise_total.txt
echo "output density written"

* load alone against 4kTR
noise v(lcheck_p) ILCHECK dec 1 100k 10meg
setplot noise3
wrdata noise_load.txt onoise_spectrum
echo "load check written"

* diode alone, whose drain current noise is the input-referred noise
noise v(dcheck) IDCHECK dec 1 100k 100meg
setplot noise5
wrdata noise_diode.txt onoise_spectrum inoise_spectrum
echo "diode check written"

* every device's share of the output density at 1 MHz
noise v(outp, outn) IREF dec 1 1meg 1meg 1
setplot noise7
set filetype=ascii
write noise_parts.raw
echo "contributions at 1 MHz written"
.endc
.end
