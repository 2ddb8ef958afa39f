Model too slow for the spurs bench
==================================

The first model ran one parameter set at a time. In Icarus a record of 16384
cycles took 2.9 s, and the ``spurs`` bench runs 20 seeds, 6 tones and 2 codings,
which would have taken about 12 minutes against 2 minutes in the CPU budget. Most
of the time went to loops over the 20 cells in every cycle and to the automatic
functions that held each term.

The model now takes several parameter sets at once (parameter ``SETS``), so the
encoder and the clock run once for all seeds. Each side's sums over the unary cells
are kept from cycle to cycle, and only the unary cells that switch move them, by a
change precomputed from the parameter file. The binary cells switch in most cycles,
so their share is a table entry for each 4-bit word. The exponential pole needs two
``$exp`` calls per side and cycle. The bench also runs each tone once after a lead-in
of the record's last 64 codes instead of twice in a row. A run of 20 sets over 8256
cycles now takes about 5.4 s, against 8.3 s in the first version with sets, and the
results agree within 1e-13 V. The ``spurs`` bench takes 128 s of CPU at tt (57 s in
ngspice), which is still 8 s over its budget of 2 minutes.
