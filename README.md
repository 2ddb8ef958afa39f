# dac8

dac8 is an 8-bit, 50 MS/s current-steering DAC on SKY130 (sky130A). It synthesises
the excitation sine of a wearable bioimpedance-spectroscopy chip while the chip's
logic toggles on the same die. It sinks 1 mA full scale, differential, into two
500 ohm kit poly resistors returned to AVDD, which gives 1 Vpp differential into
1 pF on each output.

The four MSBs select a run of consecutive cells from a ring of 16 unary cells of
16 LSB each. The start of the run holds for four codes and then jumps to the four
low bits of a 15-bit LFSR (1 + x + x^15, seeded with 1 at reset), so the
mismatch of the unary cells turns from harmonics into noise (randomized
thermometer coding, after the reference paper, A Low-Cost High-Speed
Current-Steering Digital-to-Analog Converter, section 2). The four LSBs drive
binary cells of 1, 2, 4 and 8 LSB.

```
 CODE[7:0] RTC_EN RST_N                       AVDD          AVDD
     |                                         |             |
 +---v------------+ UNARY[15:0]  +---------+  RL 500       RL 500
 | rtc_encoder    |------------->| latch   |   |             |
 | (DVDD, gates,  | BIN[3:0]     | drivers |==>+-- OUTP      +-- OUTN
 |  LFSR 1+x+x^15)|------------->| x20     |   |  1 pF       |  1 pF
 +---^------------+              +----^----+ +-+-------------+-+
     |                                |      | 16 unary + 4 binary |
 CLK +---------------------> clock_buffer    | cascoded NMOS cells |
                                             +----------^----------+
 IREF ---------------------------> bias (VBN, VCN) -----+
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from one
`signoff run signoff/dac8.toml` on this design. A range gives the least and the
worst of the mismatch samples. CPU time is for one run at one thread.

| Row | Figure | Limit | tt | ss_cold | ff_hot | CPU per run |
|---|---|---|---|---|---|---|
| function_tt, function | `full.errors` (cycles) | 0 | 0 | 0 | 0 | 6.6 to 8.2 min |
| power | `full.power_mw` | at most 5 | 2.22 | (1.98) | (2.48) | same run |
| | `full.slope_mv` | 3.922 +/- 20% | 3.928 | 4.369 | 3.467 | same run |
| | `full.max_error_lsb` | | 0.003 | 0.004 | 0.004 | same run |
| dnl | `ramp.dnl_lsb`, 5 samples | at most 0.5 | 0.063 to 0.130 | 0.071 to 0.146 | 0.059 to 0.117 | 0.9 to 1.1 min |
| inl | `ramp.inl_lsb`, 5 samples | at most 1 | 0.097 to 0.233 | 0.107 to 0.258 | 0.088 to 0.210 | same run |
| settling | `settle.settle_ns` | at most 15 | 3.59 | 4.76 | 2.85 | 0.6 min |
| | `settle.hold_margin_ns` | at least 0.2 | 0.44 | 0.73 | 0.32 | same run |
| glitch | `glitch.impulse_pvs` | at most 15 | 6.00 | 5.36 | 6.68 | 0.6 min |
| | `glitch.latency_ns` | | 0.21 | 0.36 | 0.14 | same run |
| psrr_avdd_mid | `psrr.avdd_mid_db`, 3 samples | at least 40 | 68.4 | 66.5 | 69.8 | 0.3 min |
| psrr_avdd_full | `psrr.avdd_full_db`, 3 samples | at least 40 | 51.2 | 47.9 | 53.0 | same run |
| psrr_dvdd_mid | `psrr.dvdd_mid_db`, 3 samples | at least 40 | 215 | 218 | 178 | same run |
| psrr_dvdd_full | `psrr.dvdd_full_db`, 3 samples | at least 40 | 190 | 192 | 154 | same run |
| logic_bench, logic_reset | `logic.failures`, `logic.unknowns` | 0 | 0, 0 | | | under 1 s |
| sfdr, sfdr_stretch, randomization, model_inl | model | | not built | | | |
| flow_violations, flow_slack_slow, flow_slack_fast | flow | | not built | | | |

Power is judged at tt only, and the other corners are printed for reference.
The DVDD rejection rows read well above 150 dB because the AC path from DVDD
ends at kit buffers whose outputs sit at a rail. Substrate and package coupling
are not modelled, so these figures only show that no circuit path exists.
The ramp composes each start position from its 16 unary levels and the 16
binary words (the design note "Static ramp too slow for the sign-off" in
`doc/failures/` tells why). `make ramp-full` sweeps all 4096 codes at tt with
mismatch samples 1 and 2 (the seeds of the ramp's samples 1 and 2), 11 to 14
minutes a run at one thread, and reads the linearity in LSB from every code and
from the composition side by side:

| `make ramp-full` at tt, schematic | INL, every code | INL, composed | DNL, every code | DNL, composed | largest composed less measured |
|---|---|---|---|---|---|
| sample 1 | 0.2328 | 0.2329 | 0.1304 | 0.1305 | 0.00015 LSB |
| sample 2 | 0.2073 | 0.2073 | 0.0833 | 0.0833 | 0.00009 LSB |
| no mismatch | 0.0029 | 0.0028 | 0.0031 | 0.0030 | 0.00011 LSB |

The row without mismatch is from `signoff sim benches/long.toml ramp_full
--corner tt`. At tt the composition leaves out less than 0.001 LSB, so there
the ramp's 272 points stand for the 4096. The other corners were not swept
code by code.

Three supply and temperature crossings were run once with `signoff sim`
outside CI:

| Crossing | Bench | Result |
|---|---|---|
| ff, -20 C, DVDD 1.98 V, AVDD 1.62 V | `settle` | hold margin 0.27 ns, settling 2.29 ns |
| ss, -20 C, DVDD 1.62 V, AVDD 1.98 V | `settle` | hold margin 0.77 ns, settling 4.61 ns |
| ff, 85 C, DVDD 1.98 V, AVDD 1.62 V | `glitch` | 5.26 pV s |

The other crossings (passives against transistors, the lowest output at high
resistance, and each block's shortest bench) are not run yet.

![Whole circuit at tt](doc/plots/full_tt.png)

![Static linearity at tt](doc/plots/linearity_tt.png)

![Mid-scale glitch at ss_cold](doc/plots/glitch_ss_cold.png)

The plots are written by `scripts/plot_datasheet.py` from the run folders of
the same sign-off run.

## Quick start

You need ngspice 45, Yosys with `read_slang`, Icarus Verilog, Python 3 with pip,
the sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`, which
judges every figure against the specification. Two commands do all the set-up
on a fresh machine:

| Command | What it does |
|---|---|
| `make full` | installs the Python packages, synthesises the encoder, and runs the whole circuit with its encoder at the typical corner, printing its figures |
| `make test` | installs the Python packages, synthesises the encoder, runs the unit tests of the measurements and the encoder's logic testbench |

`signoff run signoff/dac8.toml` runs every bench at every corner and sample and
holds each figure to its limit. Only a last line of `SIGNOFF PASS` is signed off.
The run ends `SIGNOFF OPEN` while rows or parts stand in `signoff/pending`, which
lists each with its reason. `.ci/run` runs the tests and the sign-off as CI does.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| AVDD, AVSS | supply | 1.62 to 1.98 V | analog supply and ground |
| DVDD, DVSS | supply | 1.62 to 1.98 V | encoder supply and ground, independent of AVDD |
| CLK | input | DVDD | conversion clock, 50 MHz, 50% duty cycle |
| RST_N | input | DVDD | encoder reset, asserted low, released synchronously to CLK |
| CODE[7:0] | input | DVDD | offset-binary code, sampled at the rising edge of CLK |
| RTC_EN | input | DVDD | 1 randomizes the start position, 0 holds it (plain thermometer coding) |
| IREF | input | 0.77 to 0.84 V | reference current of 62.75 uA sunk by the DAC from AVDD |
| OUTP, OUTN | output | AVDD - 0.6 V to AVDD | VOUT = V(OUTP) - V(OUTN) = 500 ohm x 3.922 uA x (2 CODE - 271) |

CODE, RTC_EN and RST_N have a hold time of zero at the CLK pin, because each
passes a delay chain of kit cells that is longer than the encoder's clock
insertion. They can therefore come from flip-flops clocked by the same CLK
net. A code sampled at a rising edge of CLK reaches the switches at the next
falling edge, 1.5 cycles after it was sampled by the chip's logic. Reset clears
every selection, so all current goes to OUTP.

## Design

Each analog block is a hand-written SPICE subcircuit in `circuits/`, sized from
the gm/ID, mismatch and delay tables in `tables/` (written by
`scripts/gmid_tables.py` from the kit's models at the three corners). The
reason for each size is given beside the device.

| Block | File | Contents |
|---|---|---|
| unary_array | `circuits/unary_array.spice` | 16 cells, each sixteen unit sources (nfet W 2 L 4) and a cascode (W 16 L 1), with a dummy ring |
| binary_sources | `circuits/binary_sources.spice` | 1, 2, 4 and 8 unit sources with their cascodes |
| switch_pair | `circuits/switch_pair.spice` | NMOS switch pair, W 6 L 0.15 in every cell |
| latch_driver | `circuits/latch_driver.spice` | transmission-gate latch, open while CLK is low, with clocked keepers and an output stage that crosses high |
| clock_buffer | `circuits/clock_buffer.spice` | CLK to the drivers' two clock phases on AVDD |
| bias | `circuits/bias.spice` | replica of one unary source and its cascode at IREF, VCN diode, MIM decoupling |
| output_load | `circuits/output_load.spice` | two res_high_po 5.73 x 16.37 um in parallel on each side |
| dac8_core | `circuits/dac8_core.spice` | the blocks above with estimated wire capacitance |
| rtc_encoder | `rtl/rtc_encoder.sv` | SystemVerilog, synthesised to sky130_fd_sc_hd cells (`make encoder`) |
| dac8 | `circuits/dac8.spice` | dac8_core with the encoder's gate netlist |

Every source is built from separate instances of one unit device, because the
kit's models are binned by the width of the whole instance and a single wide
device does not scale with a narrow one. The driver's output stage pulls up
with W 2 and down with W 0.5, so the rising switch gate crosses the falling one
between 1.3 V and 1.7 V and the switch pair never turns off together. Its
keepers are cut while the latch is open, so the input never fights them, which
is the reference paper's cut of the short-circuit path (section 4, the
low-glitch latch) mirrored for NMOS switches.

The encoder registers its 20 outputs at each rising edge of CLK through a
chain of three kit clock buffers on DVDD. That insertion keeps the drivers'
hold margin at the rising edge at 0.27 ns at the worst crossing (ff, -20 C,
DVDD 1.98 V, AVDD 1.62 V).

## Benches

The benches are plain ngspice decks in `benches/`. Each prints its figures as
`name = number`, and a post script in `scripts/` turns the waveforms into
figures with the measurement package in `python/dac8/`, which has its own
tests in `tests/`.

| Bench | What it runs |
|---|---|
| `full` | dac8 with the encoder's gate netlist: reset, the MSB sequence 7, 4, 5, 2, 6, 3, 1, 5, then one 32-point full-scale sine, with inputs from flip-flops clocked at the CLK pin. Each cycle fails where VOUT lies over 0.5 LSB from the fitted line, where the switched cells differ from the Python reference, or where a switch gate moves while CLK is high. Every cycle fails where the slope is negative or off 3.922 mV per code by more than 20%. |
| `ramp` | DC sweeps with the drivers in circuit, CLK low and the data through kit buffers: the 16 unary levels at each of the 16 start positions and the 16 binary words once, composed into the 256 codes of each start position; end-point INL and DNL, worst start position |
| `ramp_full` | the same circuit swept over all 256 codes at each start position, with the ramp's composition taken from the same points; not part of the sign-off (`make ramp-full`, configuration `benches/long.toml`) |
| `settle` | 0 to 255 and back through the encoder's own flip-flops and clock chain; settling to 0.5 LSB from the falling CLK edge, and the drivers' hold margin |
| `glitch` | 127 to 128 and back with the start position held; integral of VOUT less a step at its midpoint crossing over 10 ns |
| `psrr` | AC analysis at 1 MHz with 50 mV in series with AVDD, then DVDD, at codes 128 and 255 |
| `logic` | the encoder's self-checking testbench in Icarus, with an X check of every output from reset on |

## Status

The circuit is schematic only. Nothing is drawn yet, the behavioural model and
the OpenROAD flow of the encoder are not built, and three of the four planted
faults are missing. Each of these stands in `signoff/pending` with its reason,
together with every row that is not met.
