Encoder takes the next code
===========================

The encoder's flip-flops are clocked through a chain of three kit clock
buffers on DVDD, which keeps the drivers' hold margin at the rising edge. That
insertion also delays the encoder's own capture of CODE, RTC_EN and RST_N. Chip
logic clocked by the same CLK net launches the next code a flip-flop's
clock-to-output after the edge, before the delayed clock reaches the encoder,
so the encoder takes code n+1 where it should take code n.

``full`` drives its inputs from flip-flops clocked at the CLK pin. With the
encoder's data inputs wired straight to its flip-flops (``make encoder
ENCODER_SPICE_FLAGS="--clock-stages 3 --input-stages 0"``), ``signoff sim
signoff/dac8.toml full --corner ff_hot`` counted 35 failing cycles of 35, each
showing the binary word of the next code, and a largest error of 14.9 LSB.

Each data input now passes a chain of four clkbuf_1 cells before its
flip-flop, a longer delay than the clock chain's, so that the pins can be
specified with a hold time of zero at CLK. With these chains ``full`` reads 0
failing cycles at tt, ss_cold and ff_hot.

The chains have since been replaced by the OpenROAD flow's own hold repair.
Its SDC sets a minimum input delay of 0 at the CLK pin, the flow delays each
input beyond the routed clock insertion, and the benches simulate the routed
netlist. The input hold slack is 0.60 ns at the slow corner and 0.18 ns at the
fast corner (the `flow` bench), and ``full`` reads 0 failing cycles on it.
