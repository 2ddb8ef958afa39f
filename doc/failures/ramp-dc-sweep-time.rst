Static ramp too slow for the sign-off
=====================================

The first ``ramp`` deck swept all 256 codes at each of the 16 start positions,
4096 DC points. The sign-off runs ngspice in HSPICE compatibility
(``ngbehavior=hsa``), and in that mode a DC sweep solves a full operating point,
with gmin stepping, at every point. Each point then cost about 165 Newton
iterations and 1.2 s, so one run would have taken 80 minutes, and the 15 runs of
the dnl and inl rows (5 samples at 3 corners) far more than the CI allows. A
transient that holds each code for 4 ns with the latches open cost 0.66 s per
code, no better. Nodesets on the bias and output nodes removed the gmin stepping
but left 36 iterations per point.

The bench now sweeps the 16 unary levels at each start position (code 16 m) and
the 16 binary words once (codes 0 to 15), 272 points in all. The post script
composes code 16 m + b as the unary level m plus the step of binary word b,
because the binary cells stay in place whichever unary cells are on. What this
leaves out is the change of the binary step with the output level through the
cells' output resistance.

Even the 272 points took 6.4 to 10.4 min a run, against 1.5 min in the CPU
budget. The gmin stepping came from each solve starting at the kit's junction
guesses, where the IREF node and the outputs start far from their answers.
Nodesets on IREF (0.8 V) and on both outputs (a quarter volt below AVDD) start
each solve close enough that it converges directly, in about 34 iterations
instead of about 170. The levels agree with the old ones within 1 uV, the
figures of all 15 runs are unchanged, and a run now takes about 1 min.

The same nodesets make the 4096-point sweep an 11 to 14 minute run, so it is kept as
``make ramp-full``, which reads the linearity from every code and from the
composition side by side.
