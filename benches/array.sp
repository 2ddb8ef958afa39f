dac8 unary array, one cell at a time through its switch pair and the loads

* The drawn array is the listed cell. The blocks around it are the schematics, so
* the cells see the real bias, switches, drivers and loads.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/power_down.spice
.include $ROOT/circuits/binary_sources.spice
.include $ROOT/circuits/switch_pair.spice
.include $ROOT/circuits/latch_driver.spice
.include $ROOT/circuits/clock_buffer.spice
.include $ROOT/circuits/switch_row.spice
.include $ROOT/circuits/output_load.spice
.include $ROOT/circuits/dac8_core.spice
.include $ROOT/benches/ramp_circuit.spice

* Code 16 at start position k steers cell k alone into OUTN, and code 0 steers
* every cell into OUTP, so 17 points give the 16 cell weights.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
alter VCODE dc = 16
dc VSTART 0 15 1
wrdata array_cells.txt v(outp)-v(outn)
echo "swept cell k alone into OUTN, k = 0 to 15"
alter VCODE dc = 0
alter VSTART dc = 0
op
wrdata array_idle.txt v(outp)-v(outn)
echo "solved every cell into OUTP"
.endc
.end
