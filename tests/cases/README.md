# Test cases

The files `rc_tran.txt`, `rc_ac.txt` and `rc_dc.txt` were written by ngspice 45 from the deck `rc.sp` in this folder. To write them again, run `ngspice -b rc.sp` here. The deck exercises the header layout of `wrdata` with a hierarchical node, a node name longer than the 15-character field, and difference expressions written with and without blanks.

The files `noise_density.txt` and `noise_parts_raw.txt` are typed in: a noise density table of known integral, and a spot noise summary of 3, 4 and 5 nV/sqrt(Hz).

The file `model_equal_cells.txt` holds one parameter set of the behavioural model with equal cells, 500 ohm loads to 1.8 V and no conductance, whose static ramp is a straight line of 3.921875 mV per code.

The `flow_*.log` files are cut from one run of `logic/flow/run.sh`, with the work path shortened. `flow_drc.rpt` and `flow_small_spef.txt` are written by hand in the detailed router's and OpenRCX's formats.

The files `rails_ladder_network.txt`, `rails_ladder_two_pins_network.txt` and `rails_ladder.spice` are typed in, in the formats that Magic's `extresist` and `ext2spice` write. They hold a ladder of four 10 ohm resistors from the AVSS pin, closed by a fifth resistor to a second pin in the two-pin file. With 1 mA into each node, the nodes sit at 40, 70, 90 and 100 mV with one pin, and at 20, 30, 30 and 20 mV with two. The netlist places a unit source on each node, one with its terminals swapped and one written over a continuation line, in two cells behind cascodes, with a dummy that must be left out.
