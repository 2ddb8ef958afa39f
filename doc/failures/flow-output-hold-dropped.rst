Output hold constraint dropped by the flow
==========================================

The encoder's SDC gives UNARY and BIN two output delays: a minimum delay
against the rising edge, which keeps them from changing until the drivers'
latches have closed, and a maximum delay against the falling edge, at which
the latches open. The second ``set_output_delay`` was written without
``-add_delay``, so OpenSTA replaced the first with it. The SDC that the flow
wrote after each step (``6_final.sdc``) held no minimum output delay, and the
flow never checked or repaired the outputs' hold.

The missing lines were seen in ``6_final.sdc`` of a run in which the minimum
delay had been raised from 0.2 ns to 0.46 ns while the routed netlist and both
slacks stayed exactly the same as before.

The falling-edge delay now carries ``-add_delay``. With it, the 40 output
delays are all in ``6_final.sdc``, and the worst output hold path at the fast
corner has 0.185 ns of slack against the 0.46 ns requirement.
