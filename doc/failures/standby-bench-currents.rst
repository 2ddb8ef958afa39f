Standby bench reading currents that were not there
==================================================

The first standby runs at tt read 51 uA from DVDD with CLK stopped high and
about 120 uA with CLK stopped low, with AVDD reading -4.8 uA, far above ff_hot.
Two faults of the bench stacked up.

The operating point had left some of the encoder's latches at their metastable
point, where both inverters conduct. A transient without noise never moves
them. The bench now pulses RST_N low for 20 ns first, which forces every
flip-flop of the encoder to a rail.

With that fixed, tt still read -0.1 uA in one window and 1.3 uA in the other,
and the samples at the 5 ns steps of the static circuit swung by about
+-90 uA from one to the next. The trapezoidal rule rang in the supply currents
through the bench's 1 ohm resistors. Gear integration (``.option
method=gear``) reads 0.005 uA at tt and 0.15 uA at ff_hot, steady to the last
digit over each 100 ns window.
