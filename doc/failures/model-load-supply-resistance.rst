Model slope high by the supply resistor
=======================================

The first parameter deck held both outputs at the same voltage and stepped both
together from AVDD - 0.25 V to AVDD - 0.15 V to read each load's conductance. At
tt without mismatch the model's slope was 3.9439 mV per code against 3.9282 mV per
code on the transistors, 0.40% high, while the INL agreed within 0.0002 LSB. The
load resistance read 501.995 ohm. Both load currents rose together in that step
and passed the 1 ohm in series with AVDD, so each side read its load plus twice
that resistor. In operation the total output current is constant, so the supply
resistor carries no signal and only the load itself counts.

The hold fixture now holds OUTN as far below the hold voltage as OUTP is above
it, so the total load current stays constant through the step. The model's slope
then reads 3.92823 mV per code against 3.92822 mV per code (0.0002%), and the INL
difference is unchanged.
