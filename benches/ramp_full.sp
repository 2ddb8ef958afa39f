dac8 every code at the 16 start positions

* All 256 codes at each start position, 4096 DC points, about 0.2 s each at one
* thread. scripts/post_ramp_full.py takes its linearity from every code and from the
* 272 points that the ramp bench sweeps, so the two can be compared (make ramp-full).
.include $ROOT/circuits/dac8_core.spice
.include $ROOT/benches/ramp_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach start 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter VSTART dc = $start
  dc VCODE 0 255 1
  wrdata ramp_full_{$start}.txt v(outp)-v(outn)
  echo "swept every code at start position $start"
end
.endc
.end
