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
failing cycles at tt, ss_cold and ff_hot. The hold time at the pin has not been
measured apart; the flow, with its minimum input delay set to match, is to
check it and is not built yet.
