dac8 core polarity at codes 0 and 255

* A short check that VOUT rises with the code by about one LSB per code: the
* core at two DC points, with the data through kit buffers and every latch open.
.include $ROOT/circuits/dac8_core.spice
.include $ROOT/benches/ramp_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc VCODE 0 255 255
wrdata polarity.txt v(outp)-v(outn)
echo "swept codes 0 and 255"
.endc
.end
