Switching row leaking 3 uA in power-down
========================================

With VBN and VCN pulled to AVSS, the encoder's outputs cleared and CLK gated,
the core still drew 3.18 uA from AVDD at ff_hot (standby bench, first cut),
over the 3 uA that the standby row allows there with the encoder's DVDD share
added. An operating point of each part at ff, 85 C, AVDD 1.98 V showed the
cause: a thin-oxide PMOS of L 0.15 that is off leaks about 45 nA per um of
width there, an NMOS about 20 pA. Each latch driver has one W 2 output PMOS off
whatever its data, because GP and GN are complementary, and one W 0.84 input
PMOS, so the twenty drivers leak 2.66 uA. The clock buffer has one W 8 PMOS off
at either clock level (0.36 uA). No choice of data or clock level changes this.

The row's supply is now switched. A header of high-threshold PMOS of L 0.15
(about 5 pA per um at ff_hot) feeds the row's AVDD pin from AVDD, and an NMOS
holds the row's rail at AVSS in power-down. The row's n-wells move with its
rail, which is legal because the row's wells are its own.

The header's first width came from a wrong reading of its resistance. A
sweep whose drain voltage was written in braces inside the control section
left the drain at 0 V, so it read the saturation current and gave 64 ohm for
W 10 at ss_cold, where the device has 517 ohm (5.2 kohm um). With W 400
(13 ohm, not 1.6) and 3.4 pF on the rail, the rail dipped 14 mV when the clock
phases switched and the kick on VOUT at the rising edge after a full-scale
step reached 4.2 mV, so ``settle`` read 10.5 ns at tt against 4.21 ns before.
W 4000 (1.3 ohm at ss_cold) leaves a dip of 4 mV. More decoupling barely
helped, because gate capacitors of L 10 are too slow for the clock edges.

The same runs showed that the clock gate's first output inverter (N 2, P 4)
had sharpened the clock phases by itself. With the header shorted the kick
read 2.0 mV against 1.56 mV before, still out of the 1.96 mV band. An
inverter of N 0.84, P 1.68 restores the CLK pin's edge rate (kick 1.53 mV).
