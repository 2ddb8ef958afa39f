Full bench ran out of time
==========================

The first ``full`` deck used ``tran 50p``. ngspice takes the print step as the
largest time step, so the 882 ns record needed at least 17,600 points of about
2,500 transistors, and the run passed its 30-minute limit.

The deck now uses a 0.25 ns print step and lets the truncation-error control
refine the steps around each edge. VOUT is sampled 19 ns after each update,
where it has long settled, and the edges are found by interpolation.
