# dac8 datasheet

dac8 is an 8-bit, 50 MS/s current-steering DAC for SKY130 (sky130A). It
synthesises the excitation sine of a bioimpedance-spectroscopy chip and is
built to sit on the same die as the chip's logic. It sinks 1 mA full scale,
differential, into two on-chip 500 ohm kit poly loads returned to AVDD, and
gives 1 Vpp differential into 1 pF on each output.

The four MSBs of the code select a run of consecutive cells from a ring of 16
unary cells of 16 LSB each. The run starts at the same cell for four codes and
then jumps to a cell picked by a 15-bit LFSR, so the mismatch of the unary
cells turns into noise instead of harmonics (randomized thermometer coding, or
RTC). The four LSBs drive binary cells of 1, 2, 4 and 8 LSB. Every cell is a
cascoded NMOS source with an NMOS switch pair, driven by a latch on AVDD that
is open while CLK is low. The encoder is synthesised logic on DVDD.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| AVDD, AVSS | supply | 1.62 to 1.98 V | analog supply and ground |
| DVDD, DVSS | supply | 1.62 to 1.98 V | encoder supply and ground, independent of AVDD |
| CLK | input | DVDD | conversion clock, 50 MHz, 50% duty cycle |
| RST_N | input | DVDD | encoder reset, asserted low, released synchronously to CLK |
| CODE[7:0] | input | DVDD | offset-binary code, sampled at the rising edge of CLK |
| RTC_EN | input | DVDD | 1 randomizes the start position, 0 holds it (plain thermometer coding) |
| PD | input | DVDD | 1 powers the analog core down: no cell current, OUTP and OUTN at AVDD, the encoder's state kept |
| IREF | input | 0.63 to 0.84 V | reference current of 15.7 to 62.75 uA sunk by the DAC from AVDD, from a source of at least 10 Mohm at 1 MHz |
| OUTP, OUTN | output | AVDD - 0.63 V to AVDD | differential output, see the transfer function below |

## Operating conditions

| Condition | Value |
|---|---|
| AVDD and DVDD | 1.62 to 1.98 V each, in any combination |
| Temperature | -20 to 85 C |
| IREF | 15.7 to 62.75 uA from the chip's bias generator (62.75 uA for 1 mA full scale), with a source resistance of at least 10 Mohm at 1 MHz |
| CLK | 50 MHz, 50% duty cycle |
| Load on each output | 1 pF |

The sign-off runs every bench at three corners. AVDD is the corner's supply and
DVDD its parameter `dvdd`.

| Corner | Process | AVDD | DVDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 1.62 V | -20 C | high |
| ff_hot | ff | 1.98 V | 1.98 V | 85 C | low |

Every bench except `full` was also run once at five crossings that the ranges
above allow (`benches/crossings.toml`), and `full` at two of them. The
crossings pair the process with the other extreme of supply, temperature or
passives. The power-down benches (`standby`, `wake` and `pd_full`) were not
run at these five crossings.

| Crossing | Process | AVDD | DVDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold_low_passives | ss | 1.62 V | 1.62 V | -20 C | low |
| slow_hot_low_supply | ss | 1.62 V | 1.62 V | 85 C | high |
| fast_hot_low_avdd | ff | 1.62 V | 1.98 V | 85 C | high |
| fast_cold_low_avdd | ff | 1.62 V | 1.98 V | -20 C | low |
| slow_cold_low_dvdd | ss | 1.98 V | 1.62 V | -20 C | low |

## Transfer function

One LSB is 1 mA / 255 = 3.922 uA, and one code moves VOUT by 3.922 mV with
the nominal 500 ohm loads. The total output current is 271 LSB (1.063 mA) at every code,
because one unary cell is always idle, so the output is

VOUT = V(OUTP) - V(OUTN) = 500 ohm x 3.922 uA x (2 CODE - 271)

which is -531 mV at code 0 and +469 mV at code 255. The load resistance
follows the process and temperature of the kit's poly, so the span moves with
it (1.00 V at tt, 1.11 V at ss_cold and 0.88 V at ff_hot in the `ramp` runs).
Each output stays between AVDD - 0.63 V and AVDD at every corner and crossing.

Full scale follows IREF, which is 1/17 of the total output current, so IREF
of 15.7 to 62.75 uA gives 0.25 to 1 mA full scale (0.25 to 1 Vpp
differential) without trim. "Full scale set by IREF" below gives the rows at
the low end.

An asserted cell steers its current into the load of OUTN. Reset clears every
selection, so all current goes to OUTP and VOUT reads as at code 0.

## Timing

CODE and RTC_EN are sampled at the rising edge of CLK. The drivers' latches
are open while CLK is low, so VOUT moves at the next falling edge, half a
cycle after the sampling edge. Counted from the rising edge at which your
logic launches CODE, the output follows 1.5 cycles later. RST_N clears the
encoder as soon as it is asserted and must be released synchronously to CLK.

| Parameter | Value | Notes |
|---|---|---|
| Hold time of CODE, RTC_EN, RST_N and PD at CLK | 0 | the flow's minimum input delay; its hold repair delays each input beyond the clock insertion, so the inputs can come from flip-flops on the same CLK net |
| Setup time of CODE, RTC_EN, RST_N and PD at CLK | 6 ns | the flow's maximum input delay of 14 ns, timed at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate |
| Sampling edge to output step | 0.5 cycle (10 ns) | the falling edge of CLK |
| Falling CLK edge to the midpoint of a one-LSB step (`glitch.latency_ns`) | 0.54 to 1.67 ns | ff_hot to ss_cold, at 127 to 128 |
| Settling of a full-scale step to 0.5 LSB, from the falling CLK edge (`settle.settle_ns`) | 3.47 to 5.53 ns | ff_hot to ss_cold; at most 10.45 ns at the crossings before the power-down control, where the clock's feedthrough at the next rising edge leaves the band |
| Drivers' hold margin at the rising edge (`settle.hold_margin_ns`) | 0.457 to 0.787 ns | ff_hot to ss_cold, 0.2 ns required, with the routed encoder; at least 0.505 ns at the crossings before the power-down control |
| Falling CLK edge to the last switch gate crossing (`skew.delay_ns`) | 0.46 to 0.97 ns | ff_hot to ss_cold, all twenty cells within 8.2 ps of each other |

PD must change while CLK is stopped or at least the setup time ahead of a
rising edge, like CODE. While PD is high the encoder ignores CLK, keeps its
LFSR and start position, and holds UNARY and BIN at 0, so code n is the n-th
code registered with PD low after RST_N is released. After PD falls, keep CLK
stopped, or ignore the output, for the wake-up time given under
"Power-down".

With RTC_EN high, the start cell of the run is 0 for the first four codes after
reset and then changes every fourth code to the four low bits of the LFSR
(polynomial 1 + x + x^15, seeded with 1 at reset). With RTC_EN low the start
cell holds, and the DAC is a plain thermometer DAC.

## Performance

The table holds every row that the sign-off holds dac8 and the drawn unary
array, binary sources and switching row to, with the project's own rows
model_slope, polarity, flow_netlist, array_gradient and row_skew among them.
"Extracted" means the capacitance extraction of the unary array, the binary
sources and the switching row with the bias, the loads and the wires between
the blocks as schematics and the encoder as routed, which is how every dac8
bench runs. A range gives the least and the worst of the mismatch samples,
and a row without samples runs without mismatch. Unless noted, each figure is
from the sign-off run of CI on commit 6e34b36 (`signoff run
signoff/dac8.toml`, which ends `SIGNOFF PASS`). The drawn blocks' own rows come
from the same CI run.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| function_tt | `full.errors` (cycles) | 0 | 0 | | | extracted, whole circuit with its encoder |
| function | `full.errors` (cycles) | 0 | 0 | 0 | 0 | extracted, whole circuit with its encoder |
| power | `full.power_mw` | at most 5, at tt | 2.36 | 2.09 | 2.65 | extracted, the other corners printed for reference |
| dnl | `ramp.dnl_lsb` | at most 0.5 | 0.059 to 0.164 | 0.065 to 0.184 | 0.054 to 0.147 | extracted, 5 samples |
| inl | `ramp.inl_lsb` | at most 1 | 0.134 to 0.224 | 0.149 to 0.248 | 0.120 to 0.201 | extracted, 5 samples |
| settling | `settle.settle_ns` | at most 15 | 4.36 | 5.53 | 3.47 | extracted, routed encoder, band of half the corner's own LSB |
| glitch | `glitch.impulse_pvs` | at most 15 | 2.14 | 2.92 | 1.39 | extracted, routed encoder |
| psrr_avdd_mid | `psrr.avdd_mid_db` | at least 40 | 68.1 to 68.5 | 66.1 to 66.6 | 69.3 to 69.7 | extracted, 3 samples |
| psrr_avdd_full | `psrr.avdd_full_db` | at least 40 | 48.7 | 45.8 to 46.0 | 50.0 | extracted, 3 samples, worse of codes 0 and 255 |
| psrr_dvdd_mid | `psrr.dvdd_mid_db` | at least 40 | 148 | 147 | 149 | extracted, 3 samples |
| psrr_dvdd_full | `psrr.dvdd_full_db` | at least 40 | 136 | 135 | 135 | extracted, 3 samples, worse of codes 0 and 255 |
| sfdr | `sfdr.sfdr_dbc` | at least 56 | 69.7 to 70.0 | 68.5 to 69.6 | 69.9 to 70.2 | model with parameters from the extracted core, 3 samples |
| sfdr_stretch | `sfdr.sfdr_dbc` | at least 62, stretch | 69.7 to 70.0 | 68.5 to 69.6 | 69.9 to 70.2 | the same runs |
| randomization | `spurs.improvement_db` | at least 6, at tt | 10.26 | | | model, nominal tt currents with 20 seeds of 1% mismatch on each 16-LSB unary cell |
| model_inl | `agreement.inl_error_lsb` | at most 0.2 | 0.00014 to 0.00018 | 0.00017 to 0.00019 | 0.00012 | model against the extracted core, 3 samples |
| model_slope | `agreement.slope_error_pct` | at most 1 | 0.00013 to 0.00017 | 0.00028 to 0.00029 | 0.00008 to 0.00009 | the same runs |
| polarity | `polarity.slope_mv` | 3.137 to 4.707 | 3.928 | 4.369 | 3.468 | extracted core, codes 0 and 255 |
| logic_bench | `logic.failures` | 0 | 0 | | | RTL in Icarus, once |
| logic_reset | `logic.unknowns` | 0 | 0 | | | RTL in Icarus, once |
| flow_violations | `flow.violations` | 0 | 0 | | | encoder through OpenROAD, once |
| flow_slack_slow | `flow.slack_slow_ns` | at least 0 | 0.209 | | | ss_100C_1v60, 5% derate |
| flow_slack_fast | `flow.slack_fast_ns` | at least 0 | 0.127 | | | ff_n40C_1v95, 5% derate |
| flow_netlist | `flow.netlist_differences` | 0 | 0 | | | the routed netlist against the simulated one |
| array_inl | `array.inl_lsb` | at most 1 | 0.088 to 0.192 | 0.098 to 0.212 | 0.079 to 0.174 | extracted array with the bias, binary sources, switches, drivers and loads as schematics, 5 samples, `signoff run signoff/unary_array.toml` |
| binary_dnl | `binary.dnl_lsb` | at most 0.5 | 0.074 to 0.164 | 0.081 to 0.183 | 0.069 to 0.146 | extracted binary sources with the bias, array, switches, drivers and loads as schematics, 5 samples, `signoff run signoff/binary_sources.toml` |
| array_gradient | `array.gradient_lsb` | at most 0.2, at tt | 0.128 | | | drawn unit positions read from the GDS |
| row_glitch | `glitch.impulse_pvs` | at most 15 | 2.12 | 2.91 | 1.36 | extracted row with the sources, bias, encoder and loads around it, `signoff run signoff/switch_row.toml` |
| row_skew | `skew.spread_ps` | at most 20 | 4.43 | 8.11 | 2.55 | the same configuration, all twenty cells switched on and off |

The power row holds at tt only, because the specification sets power at the
typical corner with the encoder included. `full.slope_mv` reads 3.928, 4.369
and 3.467 mV per code at tt, ss_cold and ff_hot against 3.922 mV plus or minus
20%, and `full.max_error_lsb` stays at or below 0.013 LSB.

`array.inl_lsb` is the end-point INL of the 16 unary levels alone, worst of
the 16 start positions. `array.gradient_lsb` is the worst of that INL under a
linear gradient of 1% of the cell current along x, y or the diagonal, for the
drawn ring order (0.078, 0.128 and 0.082 LSB). Plain row-by-row order would
read 0.412 LSB along y.

The DVDD rows read far above their limit. The AC path from DVDD runs
through the kit buffers that feed the data inputs, and was not traced further.
Substrate and package coupling are not modelled. A clocked transient with 50 mV of 1 MHz
ripple, the encoder running and the source blocks' schematics without
mismatch (`make psrr-transient`, run on the circuits of commit 4b5a427,
before the switching row was drawn and its binary switches scaled) reads:

| Ripple, code | tt | ss_cold | ff_hot |
|---|---|---|---|
| AVDD, 128 | 68.8 dB | 67.0 dB | 70.0 dB |
| AVDD, 255 | 51.7 dB | 48.8 dB | 53.1 dB |
| DVDD, 128 | above 129 dB | above 130 dB | above 124 dB |
| DVDD, 255 | above 119 dB | above 119 dB | above 113 dB |

The DVDD figures are bounds set by the record's own floor, because the 1 MHz
component lies within twice its neighbouring bins in every DVDD record.

### IREF's source resistance

Full scale is 17 times IREF, so ripple current in IREF reaches the output 17
times larger, and the AVDD rejection at full scale rests on the resistance of
the source that feeds IREF. You must feed IREF from a source of at least
10 Mohm at 1 MHz, such as a cascoded mirror. The table gives the AVDD
rejection at full scale (the worse of codes 0 and 255) from `make
iref-resistance`, the `psrr` deck on the extracted source blocks without
mismatch. Mid-scale (code 128) reads 63.4 dB or more at every resistance and
corner.

| IREF source resistance | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 Mohm | 41.23 dB | 39.71 dB | 42.50 dB |
| 3 Mohm | 47.21 dB | 44.75 dB | 48.62 dB |
| 10 Mohm | 48.59 dB | 45.87 dB | 49.93 dB |
| 30 Mohm | 48.62 dB | 45.94 dB | 49.91 dB |

At 1 Mohm the rejection at ss_cold falls under the specification's 40 dB.
Code 0, with all 271 LSB in OUTP's load, reads about 1 dB lower than code 255
at every corner.

![AVDD rejection against IREF's source resistance](plots/psrr_iref_resistance.png)

### At the crossings

The worst figure over the five crossings, each from one run without mismatch
except `ramp` and `binary`, which ran two mismatch samples, on the circuits of
commit a47f80f with the source blocks and the switching row extracted.
`headroom` runs on the schematics, and `full` ran at the two fast crossings.

| Figure | Limit | Worst | At |
|---|---|---|---|
| `settle.settle_ns` | at most 15 | 10.45 | slow_cold_low_passives |
| `settle.hold_margin_ns` | at least 0.2 | 0.505 | fast_cold_low_avdd |
| `glitch.impulse_pvs` | at most 15 | 3.55 | slow_hot_low_supply |
| `skew.spread_ps` | at most 20 | 8.38 | slow_cold_low_passives |
| `psrr.avdd_mid_db` | at least 40 | 65.4 | slow_hot_low_supply |
| `psrr.avdd_full_db` | at least 40 | 44.0 | slow_hot_low_supply, code 0 |
| `psrr.dvdd_mid_db`, `psrr.dvdd_full_db` | at least 40 | 147, 134 | slow_hot_low_supply |
| `ramp.inl_lsb` | at most 1 | 0.297 | fast_cold_low_avdd |
| `ramp.dnl_lsb` | at most 0.5 | 0.180 | fast_cold_low_avdd |
| `binary.dnl_lsb` | at most 0.5 | 0.179 | fast_cold_low_avdd |
| `headroom.cascode_margin_mv` | at least 50 | 79.8 | slow_hot_low_supply, 4 LSB cell, schematics |
| `headroom.source_margin_mv` | at least 100 | 126.7 | slow_hot_low_supply, schematics |
| `full.errors` | 0 | 0 | fast_hot_low_avdd and fast_cold_low_avdd, the only crossings run |
| `full.slope_mv` | 3.922 +/- 20% | 4.618 and 3.292 | fast_hot_low_avdd and fast_cold_low_avdd |

The margins of the headroom bench are the design's own rules for the cascodes
and the sources, and they come from the schematics because the bench reads
each device's vdsat by its schematic path. At the two crossings with low
passives (slow_cold_low_passives and fast_cold_low_avdd) the LSB is 3.28 mV,
and the clock's feedthrough at the rising edge 10 ns after the step, about
plus and minus 2 mV, leaves the band of half an LSB, so `settle.settle_ns`
reads 10.2 to 10.5 ns there. Up to that edge the step settles in 3.4 to
3.7 ns.

## Full scale set by IREF

IREF sets full scale from 0.25 mA (IREF 15.7 uA) to 1 mA (62.75 uA). At
15.7 uA each unit source runs at about 1 uA, near weak inversion. `make
iref-low` runs the sign-off's `ramp`, `settle`, `glitch` and `psrr` benches
and the model's `sfdr` at IREF 15.7 uA at every corner, with the same
mismatch samples as the sign-off (`benches/iref.toml`). Every LSB below is
the LSB at that IREF, a quarter of the nominal one. The figures are from one
run of `make iref-low` on the extracted source blocks and row with the
power-down control in the core, about 40 minutes on two cores. The
figures at 62.75 uA are under "Performance".

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| dnl | `ramp.dnl_lsb`, 5 samples | at most 0.5 | 0.110 to 0.302 | 0.123 to 0.334 | 0.098 to 0.269 |
| inl | `ramp.inl_lsb`, 5 samples | at most 1 | 0.244 to 0.411 | 0.269 to 0.452 | 0.218 to 0.368 |
| settling | `settle.settle_ns` | at most 15 | 10.65 | 10.56 | 10.58 |
| glitch | `glitch.impulse_pvs` | at most 15 | 0.48 | 0.78 | 0.36 |
| psrr_avdd_mid | `psrr.avdd_mid_db`, 3 samples | at least 40 | 68.8 to 69.1 | 67.8 to 68.3 | 69.5 to 69.8 |
| psrr_avdd_full | `psrr.avdd_full_db`, 3 samples | at least 40 | 49.9 | 49.0 | 50.4 to 50.5 |
| psrr_dvdd_mid | `psrr.dvdd_mid_db`, 3 samples | at least 40 | 148 | 148 | 149 |
| psrr_dvdd_full | `psrr.dvdd_full_db`, 3 samples | at least 40 | 136 | 135 | 135 |
| sfdr | `sfdr.sfdr_dbc`, model, 3 samples | at least 56 | 59.8 to 69.6 | 60.6 to 69.2 | 59.8 to 69.7 |
| sfdr_stretch | `sfdr.sfdr_dbc`, model, 3 samples | at least 62, stretch | missed, 59.8 | missed, 60.6 | missed, 59.8 |
| | `settle.hold_margin_ns` | at least 0.2 | 0.644 | 0.787 | 0.457 |
| | `glitch.latency_ns` | | 0.717 | 1.109 | 0.491 |
| | `ramp.span_v` | | 0.251 to 0.252 | 0.279 to 0.280 | 0.222 to 0.223 |

Every row of the specification holds at 15.7 uA. The stretch goal of 62 dBc
SFDR is missed at every corner by the worst of the three samples, so at the
low end of the range you get at least 59.8 dBc from the model. Mismatch
grows near weak inversion, and INL and DNL rise by about half. Settling
reads about 10.6 ns at every corner, because the clock's feedthrough at the
rising edge 10 ns after the step, 0.9 to 1.2 mV, leaves a band that is a
quarter as wide as at 62.75 uA (0.44 to 0.55 mV). Up to that edge the step
settles in 3.6 to 5.7 ns (ff_hot to ss_cold, read from the same runs).

The VCN diode carries a quarter of IREF, so VCN falls from 1.22 to 1.27 V at
62.75 uA to 0.95 to 1.07 V at 15.7 uA (ff_hot to ss_cold, the final values of
the `wake` runs), and VBN from 0.78 to 0.84 V to 0.63 to 0.72 V. The
`headroom` bench, which holds the cascode and source margins, was not run at
15.7 uA.

## Power-down

PD high powers the analog core down. The shifted PD pulls VBN and VCN to AVSS,
so every source turns off and both outputs rest at AVDD through their loads,
and a current still flowing into IREF is sunk to AVSS. The encoder clears
UNARY and BIN at once, CLK is gated off at the switching row, and the row's
supply is switched off by a high-threshold PMOS header. CLK may stop at
either level. While DVDD is off, the core stays powered down whichever
supply rises first.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Standby current, AVDD and DVDD (`standby.current_ua`) | at most 1 at tt, at most 3 at ss_cold and ff_hot | 0.0051 | 0.946 | 0.148 | whole circuit, PD high, code 255 held, CLK stopped high and then low, IREF off, the worse clock level |
| of it from AVDD (`standby.avdd_ua`) | | 0.0009 | 0.0002 | 0.105 | the same runs |
| of it from DVDD (`standby.dvdd_ua`) | | 0.0042 | 0.946 | 0.044 | the same runs |
| Bench's 10 Mohm across IREF, apart (`standby.iref_resistor_ua`) | | 0.180 | 0.162 | 0.198 | the same runs, not counted above |
| Wake-up at IREF 62.75 uA (`wake.wake_us`) | at most 1 | 0.200 | 0.208 | 0.202 | core with code 255 static, PD falling to VOUT within 0.5 LSB of its final value |
| Wake-up at IREF 15.7 uA (`wake.wake_us`) | at most 1 | 0.364 | 0.345 | 0.369 | the same bench |
| Cycles converted wrongly around a power-down (`pd_full.errors`) | 0 | 0 | 0 | 0 | whole circuit, 4 codes, PD for 200 ns with CLK stopped, 1 us of wake-up with CLK stopped, 7 codes after it; ss_cold and ff_hot from `make pd-corners` on commit fe0ed63 (6 codes before, 8 after) |

The standby figures come from the sign-off run of CI named under
"Performance". The 3 uA holds at the three corners only. At ss the encoder's
hold-delay cells (dlygate4sd3) draw much more in the kit's model as
temperature or DVDD rises. Each conducts about 38 nA at ss_cold, where they
give nearly all of the DVDD share. At ss the standby current fails 3 uA from
27 C up, or with DVDD at 1.8 V and above, and reaches tens of uA at 85 C with
DVDD at 1.98 V. These ss figures are DC operating points of the standby
bench's circuit, and the standby bench has no recorded run at ss above
-20 C. In the level shifter's case, ff at 85 C with AVDD at 1.98 V and DVDD at
1.62 V, where a DVDD-high input sits furthest below AVDD at an AVDD gate, the
standby current reads 0.132 uA (`make standby-crossing` on the circuits of
commit fe0ed63).

On release the bias restarts from AVSS. A pulse of 45 to 83 ns from the
falling PD drives a current into VCN and into VBN, so the replica of the
unary source runs at once and pulls VBN back to its value when the pulse
ends. The wake-up time is the time from PD falling at its pin to the last
moment VOUT lies more than half an LSB (a code step at that IREF) from its
final value, which is the mean of the last microsecond of a 3.5 us run, and
that final value must itself hold within 0.1 LSB.

## Behavioural model

`model/dac8_model.sv` is a real-number SystemVerilog model of the whole DAC
for your system simulation in Icarus (`iverilog -g2012`, with
`rtl/rtc_encoder.sv`). It takes the pins CLK, RST_N, RTC_EN, PD and
CODE[7:0], selects the cells with the encoder's own RTL, and gives VOUT. A
cycle that ends with PD high reads 0, and the model does not show the bias's
wake-up, so hold its output for the wake-up time after PD falls.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n, rtc_en, pd, code[7:0] | input | as the pins of the same names |
| vout[SETS] | output real | settled VOUT of the present selection, in V |
| vout_average[SETS] | output real | VOUT averaged over the cycle that ended at the last falling edge of CLK, pole and glitch areas included, in V |
| cycles | output int | falling edges of CLK seen |

The parameter SETS runs several parameter sets (mismatch draws) at once. The
parameters are read at time 0 from the file given by `+parameters=FILE`,
which the model benches write into their run folders
(`model_parameters.txt`) from measurements on the core at one corner and
sample. A missing, short or garbled file stops the simulation with an error.
The equations and the measurement of each parameter are in the README
("Behavioural model"). The model holds the cells' currents and conductances,
the loads, the output pole, and each cell's skew and glitch areas on and off,
and leaves out noise, the supplies' ripple and any change of the glitch with
the code.

### Randomization against mismatch

The randomization row reads its 1% as the sigma of one 16-LSB unary cell, the
element of the ring, with the n-LSB binary cell at 1% x sqrt(16/n). The
design's own unary cells are much closer, about 0.2% each, and there plain
thermometer coding's worst spur already sits near the floor of the dither
(-70.7 dBc, the worst bin of the dither noise in 8192 points), so RTC has
little to remove. `make randomization-sigma` runs the model's `spurs` bench at
tt with other sigmas and the row's 20 seeds:

| Sigma of a unary cell | Median worst spur, plain thermometer | Median worst spur, RTC | Improvement |
|---|---|---|---|
| 0.2% | -69.70 dBc | -70.01 dBc | 0.32 dB |
| 0.25% | -68.47 dBc | -70.01 dBc | 1.55 dB |
| 0.5% | -63.44 dBc | -69.65 dBc | 6.21 dB |
| 1% (the row) | -57.97 dBc | -68.22 dBc | 10.26 dB |
| 2% | -52.22 dBc | -65.14 dBc | 12.92 dB |

![Randomization gain against the sigma of a unary cell](plots/randomization_sigma.png)

### SFDR and THD over the bioimpedance band

The chip excites its load from 1 kHz to 1 MHz. `make band` runs the model's
`band` bench (`benches/band.toml`) at tt, ss_cold and ff_hot, two mismatch
samples at each, with the parameters measured on the extracted core at the
run's corner and sample as in the `sfdr` bench. Each tone is the `sfdr`
bench's -0.5 dBFS sine with triangular dither, in a record of 2^18 cycles
(5.24 ms) and in the prime bin nearest its nominal frequency: bins 5, 53,
523 and 5237, or 0.9537, 10.11, 99.75 and 998.9 kHz. The SFDR runs to
Nyquist and leaves out DC. The THD is the power of harmonics 2 to 10, folded
into the first Nyquist zone, against the carrier. The bench holds no row. Its
figures `band.sfdr_band_dbc` and `band.thd_band_dbc` give the worst tone with
RTC on, and `band.sfdr_band_plain_dbc` and `band.thd_band_plain_dbc` the
worst with RTC off.

The figures below are from the model, from one run of `make band` on the
working tree while the power-down control (`power_down`) was being sized,
between commits fce36fb and fe0ed63. Its header and clock gate differed from
those of commit 6e34b36, and the run was not repeated on the final
circuits. Each of its six runs took 366 to 420 s of CPU, 168 to 197 s of it in
ngspice, and the whole took 20 minutes on two cores. A range gives the two
samples' figures.

SFDR to Nyquist in dBc:

| Tone | RTC | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.9537 kHz | on | 80.1 to 85.3 | 79.2 to 85.4 | 81.0 to 85.3 |
| 0.9537 kHz | off | 65.7 to 73.6 | 64.8 to 72.8 | 66.5 to 74.4 |
| 10.11 kHz | on | 79.5 to 83.7 | 78.7 to 84.4 | 80.3 to 83.2 |
| 10.11 kHz | off | 65.9 to 75.4 | 65.0 to 74.5 | 66.8 to 76.3 |
| 99.75 kHz | on | 80.2 to 83.8 | 79.3 to 83.8 | 81.1 to 83.8 |
| 99.75 kHz | off | 66.2 to 74.0 | 65.4 to 73.2 | 67.1 to 74.8 |
| 998.9 kHz | on | 78.1 to 84.7 | 77.3 to 84.1 | 78.8 to 85.2 |
| 998.9 kHz | off | 65.7 to 74.5 | 64.7 to 73.7 | 66.6 to 75.4 |

THD of harmonics 2 to 10 in dBc:

| Tone | RTC | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0.9537 kHz | on | -83.3 to -81.5 | -85.2 to -80.3 | -83.1 to -82.4 |
| 0.9537 kHz | off | -69.6 to -64.5 | -68.8 to -63.7 | -70.3 to -65.4 |
| 10.11 kHz | on | -84.9 to -83.0 | -85.7 to -81.8 | -84.8 to -83.8 |
| 10.11 kHz | off | -70.4 to -64.9 | -69.6 to -64.0 | -71.2 to -65.8 |
| 99.75 kHz | on | -85.5 to -83.8 | -84.9 to -82.9 | -85.5 to -84.3 |
| 99.75 kHz | off | -70.2 to -64.9 | -69.4 to -64.1 | -71.0 to -65.8 |
| 998.9 kHz | on | -85.4 to -82.7 | -83.8 to -80.5 | -85.4 to -84.0 |
| 998.9 kHz | off | -70.6 to -64.7 | -69.9 to -63.7 | -71.4 to -65.6 |

With RTC off, the sample's mismatch puts a second or third harmonic above
every other bin, and neither figure of a run moves by more than 2 dB across
the band, because up to 1 MHz the static mismatch sets the distortion. With
RTC on, the SFDR reads 77.3 to 85.4 dBc and the THD -85.7 to -80.3 dBc. The
record's own codes through an ideal DAC read 84.0 to 85.4 dBc and -87.2 to
-85.3 dBc, the floor of the dither in 2^18 points, and sample 2 comes
within 2.2 dB of that floor. With RTC on, sample 1's largest spur is the
45th harmonic of every tone at every corner, beyond the orders of the THD,
and it is also sample 2's largest at 998.9 kHz. Its cause was not analysed.
The floor of a bin is 15 dB lower than in the 8192 points of the `sfdr`
bench, so these SFDR figures do not compare with that row's. The model
carries no device noise, so the flicker noise of the sources (see "Output
noise") is not in these records.

![Model SFDR and THD over the bioimpedance band](plots/band.png)

## Plots

The plots are written by `scripts/plot_datasheet.py` (`make plots`) from the
run folders of the sign-off run of CI on commit a47f80f, except the noise
plot, which comes from `make noise`. Each title names the run, the corner,
the mismatch and the netlist. To write them again after a sign-off run, run
`make noise plots`. The script stops with an error where a bench or a corner
is missing.

### Static linearity

INL and DNL against the end-point line of each of the 16 start positions, for
the five mismatch samples of the sign-off.

![Static linearity at tt](plots/linearity_tt.png)

![Static linearity at ss_cold](plots/linearity_ss_cold.png)

![Static linearity at ff_hot](plots/linearity_ff_hot.png)

### Settling

The full-scale steps of the `settle` bench, 0 to 255 and back, against the
time from the falling edge at the CLK pin. The lower panel gives the error to
the settled value with the band of 0.5 LSB.

![Settling at tt](plots/settle_tt.png)

![Settling at ss_cold](plots/settle_ss_cold.png)

![Settling at ff_hot](plots/settle_ff_hot.png)

### Glitch

The mid-scale carry of the `glitch` bench, 127 to 128 and back with the start
position held. The falling step is drawn inverted, so both steps rise by one
LSB.

![Glitch at tt](plots/glitch_tt.png)

![Glitch at ss_cold](plots/glitch_ss_cold.png)

![Glitch at ff_hot](plots/glitch_ff_hot.png)

### Whole circuit

The `full` bench at tt, with the routed encoder: reset, the MSB sequence 7, 4,
5, 2, 6, 3, 1, 5 and one 20-point full-scale sine, from the CI run of commit
a47f80f, before the power-down control. The bench now runs an 8-point sine.

![Whole circuit at tt](plots/full_tt.png)

### Drawn blocks

The unary array, the binary sources and the switching row as drawn, from
`scripts/plot_layout.py`. AVSS is a metal 3 mesh over the sources of both
source blocks, labelled on all four sides. The switching row stands over both
source blocks in the array's x coordinates, with each A_k and B_k pin over its
source, the clock buffer in the centre slot and OUTP and OUTN on metal 4.

![The drawn unary array](plots/unary_array.png)

![The drawn binary sources](plots/binary_sources.png)

![The drawn switching row](plots/switch_row.png)

### Spectrum

The behavioural model's output at tt, mismatch sample 1, for the tone in bin
1021, with RTC and with plain thermometer coding (RTC_EN low). With RTC the
largest spur lies in the dither's noise, 70.5 dBc below the carrier. With
plain thermometer coding the sample's mismatch puts a second harmonic at
bin 2042, 61.4 dBc below.

![Model spectrum at tt](plots/spectrum_tt.png)

## Output noise

The output noise is an estimate from ngspice's `.noise` about the operating
point at mid-scale (code 128, start position 0) with CLK held low, so every
driver latch is open and the data come through kit buffers as in the `ramp`
bench. The output is V(OUTP, OUTN) with the extracted array, binary sources
and switching row and no mismatch (`make noise` after the row was drawn read
the same figures as before it).
The bench (`benches/noise.sp`) is not a sign-off row, and you run it with
`signoff sim benches/noise.toml noise --corner tt,ss_cold,ff_hot`, which takes
about 5 s of CPU a corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Density at 1 MHz (`noise.density_1mhz_nv`, nV/sqrt(Hz)) | 10.59 | 11.40 | 9.78 |
| Integrated from 1 kHz to 25 MHz (`noise.rms_1k_25m_uv`, uV rms) | 48.4 | 51.0 | 45.6 |
| Thermal noise of the two loads alone (`noise.load_floor_nv`, nV/sqrt(Hz)) | 4.07 | 3.94 | 4.18 |
| Share of the power at 1 MHz from the unary and binary sources (`noise.sources_share_pct`) | 81% | 84% | 78% |
| Share of the power at 1 MHz from the loads (`noise.loads_share_pct`) | 15% | 12% | 18% |
| Share of the power at 1 MHz that is flicker noise (`noise.flicker_share_pct`) | 21% | 26% | 16% |

The current sources set the noise. Their flicker noise rises below about
100 kHz and reaches about 90 nV/sqrt(Hz) at 1 kHz at tt, and above 100 MHz the
output pole rolls the density off. The noise integrated to 25 MHz is about
27 dB below the quantization noise at tt (3.922 mV / sqrt(12), 1.13 mV rms).

![Output noise density](plots/noise.png)

The bench checks its own inputs at every corner before it reports. One kit
load alone, the `res_high_po` pair of `output_load`, gives 4kTR to within 0.01%
at its own resistance and temperature. The thick-oxide VCN diode
(`nfet_g5v0d10v5` W 6 L 4) alone at 15.7 uA gives a positive channel noise of
1.50 to 1.52 times 4kT gm. The kit gives a fully-on `nfet_g5v0d10v5` negative
thermal noise, but this diode is in saturation, and in the core it adds 34 to
43 pV/sqrt(Hz) at the output. Every device's part of the density at 1 MHz is
zero or above, and their sum matches the analysis.

The estimate leaves out the following, so take it as a floor for the noise
in use:

- switching and sampled noise, because ngspice has no periodic noise analysis
  and its devices are silent in a transient. The clocked drivers, the encoder
  and the jitter of CLK are therefore not included.
- the noise of IREF, which is an ideal source in the bench. At code 128 the
  cells split almost evenly between the outputs, so its noise is mostly common
  mode there, and it grows toward code 0 and code 255.
- other codes and mismatch samples, which were not run.
- coupling through the substrate, the package and DVDD.
