# Test cases

The files `rc_tran.txt`, `rc_ac.txt` and `rc_dc.txt` were written by ngspice 45 from the deck `rc.sp` in this folder. To write them again, run `ngspice -b rc.sp` here. The deck exercises the header layout of `wrdata` with a hierarchical node, a node name longer than the 15-character field, and difference expressions written with and without blanks.

The files `noise_density.txt` and `noise_parts.raw` are typed in: a noise density table of known integral, and a spot noise summary of 3, 4 and 5 nV/sqrt(Hz).

The file `model_equal_cells.txt` holds one parameter set of the behavioural model with equal cells, 500 ohm loads to 1.8 V and no conductance, whose static ramp is a straight line of 3.921875 mV per code.

The `flow_*.log` files are cut from one run of `logic/flow/run.sh`, with the work path shortened. `flow_drc.rpt` and `flow_small.spef` are written by hand in the detailed router's and OpenRCX's formats.
