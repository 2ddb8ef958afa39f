Operating-point file refused
============================

The waveform reader required at least two rows, so the one-row file that
``wrdata`` writes after ``op`` in the ``psrr`` bench was refused and the bench
gave no value. The reader now takes ``min_rows``. The ``psrr`` post script
asks for one row, and everything else still requires two.
