RC ladder for the wrdata reader
.subckt stage a b
r1 a n1 1k
c1 n1 0 1p
xtail n1 b tail
.ends
.subckt tail a b
r1 a node_near_output 1k
c1 node_near_output 0 1p
r2 node_near_output b 100
.ends

vin in 0 pulse(0 1 1n 0.1n 0.1n 5n 10n) ac 1
x1 in out stage
rl out 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 6n
wrdata rc_tran.txt v(in) v(x1.n1) v(x1.xtail.node_near_output) v(in)-v(out) v(in) - v(x1.n1) i(vin)
ac dec 2 1e6 1e9
wrdata rc_ac.txt v(out) v(x1.n1)
dc vin 0 1 0.25
wrdata rc_dc.txt v(out) i(vin)
.endc
.end
