dac8 binary sources, each binary word and the carry into every unary cell

* The drawn binary sources are the listed cell. The blocks around them are the
* schematics, so the sources see the real bias, switches, drivers and loads.
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/power_down.spice
.include $ROOT/circuits/unary_array.spice
.include $ROOT/circuits/switch_pair.spice
.include $ROOT/circuits/latch_driver.spice
.include $ROOT/circuits/clock_buffer.spice
.include $ROOT/circuits/switch_row.spice
.include $ROOT/circuits/output_load.spice
.include $ROOT/circuits/dac8_core.spice
.include $ROOT/benches/ramp_circuit.spice

* Codes 0 to 15 at start position 0 give the 16 binary words. Code 16 at start
* position k steers unary cell k alone, so 16 more points give the carry from
* word 15 into each unary cell.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
alter VSTART dc = 0
dc VCODE 0 15 1
wrdata binary_words.txt v(outp)-v(outn)
echo "swept the binary words 0 to 15"
alter VCODE dc = 16
dc VSTART 0 15 1
wrdata binary_cells.txt v(outp)-v(outn)
echo "swept unary cell k alone into OUTN, k = 0 to 15"
.endc
.end
