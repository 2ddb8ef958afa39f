dac8 static levels at the 16 start positions

* Each start position is swept over its 16 unary levels, and the binary words once
* (272 points); scripts/post_ramp.py composes the 256 codes of each.
.include $ROOT/circuits/dac8_core.spice
.include $ROOT/benches/ramp_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach start 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter VSTART dc = $start
  dc VCODE 0 240 16
  wrdata ramp_unary_{$start}.txt v(outp)-v(outn)
  echo "swept the unary levels at start position $start"
end
alter VSTART dc = 0
dc VCODE 0 15 1
wrdata ramp_binary.txt v(outp)-v(outn)
echo "swept the binary words"
.endc
.end
