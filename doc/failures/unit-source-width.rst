Binary sources off by 13 to 20 percent
======================================

A 1 LSB source drawn as one finger of W 1 um carried 13% (tt) to 19% (ss_cold)
less current per micron than the 16 LSB source drawn as one device of W 16 um
with 16 fingers, at the same gate voltage. The kit's models are binned by the
width of the whole instance, so the wide device and the narrow one take
different model cards. Binary weights built that way would have put a
systematic error of up to 0.2 LSB on every odd code.

Every source is now built from separate instances of one unit device
(nfet_01v8 W 2 L 4): sixteen for a unary source and 1, 2, 4 or 8 for the
binary ones. The weights then match by construction, and each unit draws its
own mismatch.
