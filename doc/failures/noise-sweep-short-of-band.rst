Noise sweep ending short of its band
===================================

A first try of the ``noise`` bench swept ``dec 10 1k 25meg`` and took ngspice's
own integrated noise as the figure for 1 kHz to 25 MHz. A decade sweep stops at
its last grid point below the stop frequency, here 19.95 MHz, so the total read
43.6 uV rms at tt against 48.4 uV over the whole band. The bench now sweeps
1 kHz to 1 GHz at 20 points a decade, which ends on its stop frequency, and the
post script integrates the band from the density table. It fails where its
integral over the whole sweep differs from ngspice's by more than 1%, and where
a band edge lies outside the table.
