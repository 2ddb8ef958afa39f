# Test cases

The files `rc_tran.txt`, `rc_ac.txt` and `rc_dc.txt` were written by ngspice 45 from the deck `rc.sp` in this folder. To write them again, run `ngspice -b rc.sp` here. The deck exercises the header layout of `wrdata` with a hierarchical node, a node name longer than the 15-character field, and difference expressions written with and without blanks.
