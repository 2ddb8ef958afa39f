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
 CODE[7:0] RTC_EN RST_N PD                    AVDD          AVDD
     |                                         |             |
 +---v------------+ UNARY[15:0]  +---------+  RL 500       RL 500
 | rtc_encoder    |------------->| latch   |   |             |
 | (DVDD, gates,  | BIN[3:0]     | drivers |==>+-- OUTP      +-- OUTN
 |  LFSR 1+x+x^15)|------------->| x20     |   |  1 pF       |  1 pF
 +---^------------+              +----^----+ +-+-------------+-+
     |                                |      | 16 unary + 4 binary |
 CLK, PD -----> power_down --> clock_buffer | cascoded NMOS cells |
                    |                        +----------^----------+
 IREF --------------+------------> bias (VBN, VCN) -----+
```

## Results

The unary array, the binary sources and the switching row are drawn and
extracted (capacitance only). Every dac8 bench simulates the three
extractions with the bias, the power-down control, the loads and the wires
between the blocks as schematics, and the encoder as the OpenROAD flow routed
it. Each cell below gives the figure from the sign-off run of `.ci/run` on a
clean clone of commit 6e34b36 (`signoff run signoff/dac8.toml`, which ends
`SIGNOFF PASS`). A range gives the least and the worst of the mismatch
samples. The model rows come from the behavioural model with parameters
measured on the same netlists at the same corner and sample. The time of a
run is its wall time in that CI run, with seven runs sharing the machine's
eight cores beside the drawn blocks' sign-offs on the eighth. The datasheet
(`doc/datasheet.md`) lists every row with its run, corner and netlist, the
timing at the pins, the power-down figures, the rows at IREF 15.7 uA, the
plots at every corner and the output noise estimate.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Time per run |
|---|---|---|---|---|---|---|
| function_tt, function | `full.errors` (cycles) | 0 | 0 | 0 | 0 | 7.8 to 9.3 min |
| power | `full.power_mw` | at most 5, at tt | 2.36 | 2.09, printed only | 2.65, printed only | same run |
| | `full.slope_mv` | 3.922 +/- 20% | 3.928 | 4.369 | 3.467 | same run |
| | `full.max_error_lsb` | | 0.009 | 0.010 | 0.013 | same run |
| dnl | `ramp.dnl_lsb`, 5 samples | at most 0.5 | 0.059 to 0.164 | 0.065 to 0.184 | 0.054 to 0.147 | 1.5 to 2.8 min |
| inl | `ramp.inl_lsb`, 5 samples | at most 1 | 0.134 to 0.224 | 0.149 to 0.248 | 0.120 to 0.201 | same run |
| settling | `settle.settle_ns` | at most 15 | 4.36 | 5.53 | 3.47 | 7.0 to 7.7 min |
| | `settle.lsb_mv`, the corner's own LSB | | 3.928 | 4.369 | 3.467 | same run |
| | `settle.hold_margin_ns` | at least 0.2 | 0.643 | 0.787 | 0.457 | same run |
| glitch | `glitch.impulse_pvs` | at most 15 | 2.14 | 2.92 | 1.39 | 3.1 to 3.9 min |
| | `glitch.latency_ns` | | 0.717 | 1.674 | 0.539 | same run |
| psrr_avdd_mid | `psrr.avdd_mid_db`, 3 samples | at least 40 | 68.1 to 68.5 | 66.1 to 66.6 | 69.3 to 69.7 | 0.4 to 0.7 min |
| psrr_avdd_full | `psrr.avdd_full_db`, worse of codes 0 and 255, 3 samples | at least 40 | 48.7 | 45.8 to 46.0 | 50.0 | same run |
| psrr_dvdd_mid | `psrr.dvdd_mid_db`, 3 samples | at least 40 | 148.4 to 148.5 | 147.5 to 147.6 | 149.0 to 149.1 | same run |
| psrr_dvdd_full | `psrr.dvdd_full_db`, worse of codes 0 and 255, 3 samples | at least 40 | 135.8 | 134.8 to 134.9 | 134.9 to 135.0 | same run |
| sfdr | `sfdr.sfdr_dbc`, model, 3 samples | at least 56 | 69.7 to 70.0 | 68.5 to 69.6 | 69.9 to 70.2 | 3.7 to 4.3 min |
| sfdr_stretch | `sfdr.sfdr_dbc`, model, 3 samples | at least 62, stretch | met | met | met | same run |
| randomization | `spurs.improvement_db`, model | at least 6, at tt | 10.26 | | | 6.2 min |
| model_inl | `agreement.inl_error_lsb`, 3 samples | at most 0.2 | 0.00014 to 0.00018 | 0.00017 to 0.00019 | 0.00012 | 3.1 to 4.6 min |
| model_slope (own) | `agreement.slope_error_pct`, 3 samples | at most 1 | 0.00013 to 0.00017 | 0.00028 to 0.00029 | 0.00008 to 0.00009 | same run |
| polarity (own) | `polarity.slope_mv` | 3.137 to 4.707 | 3.928 | 4.369 | 3.468 | 4 to 5 s |
| standby (own) | `standby.current_ua`, AVDD and DVDD | at most 3, at the three corners | 0.0051 | 0.946 | 0.148 | 0.5 to 0.6 min |
| standby_tt (own) | `standby.current_ua` | at most 1, at tt | 0.0051 | | | same run |
| wake (own) | `wake.wake_us`, IREF 62.75 and 15.7 uA | at most 1 | 0.200, 0.364 | 0.208, 0.345 | 0.202, 0.369 | 0.4 to 0.5 min |
| power_down_function (own) | `pd_full.errors` (cycles) | 0, at tt | 0 | 0, `make pd-corners` | 0, `make pd-corners` | 7.9 min |
| logic_bench, logic_reset | `logic.failures`, `logic.unknowns` | 0 | 0, 0 | | | under 1 s |
| flow_violations | `flow.violations` | 0 | 0 | | | 1.9 min |
| flow_slack_slow, flow_slack_fast | `flow.slack_slow_ns`, `flow.slack_fast_ns` | at least 0 | 0.209, 0.127 | | | same run |
| flow_netlist (own) | `flow.netlist_differences` (lines) | 0 | 0 | | | same run |

Rows marked "own" are the project's own. The flow rows name tt only, because
the flow times its slow and fast Liberty corners (ss_100C_1v60 and
ff_n40C_1v95) in one run.

Against the run on commit a47f80f, before the power-down control, CLK
reaches the row through the clock gate and the row's supply through its
header. The latches now close 0.50 ns after CLK at ss, AVDD 1.62 V (was
0.38 ns), so the flow holds the encoder's outputs 0.71 ns and the hold margin
fell from 0.594 to 0.457 ns at ff_hot. The glitch's latency rose by 0.12 to
0.20 ns, the glitch itself by at most 0.06 pV s, and settling by 0.12 to
0.19 ns. The worst model SFDR at ss_cold rose from 63.8 to
68.5 dBc. Sample 2's parameters now come from a circuit with other devices,
so its mismatch draws differ, and the change was not analysed further. The
DVDD rows and the AVDD rows moved by less than 0.5 dB. `full`'s sine was cut
from 20 to 8 points to shorten CI (see "CI time").

The sign-off labels every dac8 row "met on the schematic", because the
bias, the power-down control, the loads and the wires between the blocks are
schematics in every deck. The drawn blocks themselves are the netlists that Magic extracted
(`build/signoff/dac8/netlists/unary_array.spice`, `binary_sources.spice` and
`switch_row.spice`). On the first circuit, before the flow, the array's
schematic read 1.5 to 2 dB more AVDD rejection at full scale than its
extraction, a difference whose cause was not analysed.

Power is judged at tt only, and the other corners are printed for reference.
Substrate and package coupling are not modelled in the DVDD rejection rows.

The clocked ripple transient (`make psrr-transient`, bench `psrr_tran` in
`benches/long.toml`) runs the whole circuit with its encoder, RTC on, with
50 mV of 1 MHz ripple in series with AVDD or with DVDD and the code held at
128 or 255, at every corner. It takes the 1 MHz component of VOUT by a DFT
over two whole ripple periods after settling, from VOUT sampled 1 ns before
each update. It simulates the array's and the binary sources' schematics
without mismatch, and each of its twelve runs took 23 to 27 minutes of CPU
(four runs at a time beside other work). The runs simulated the schematics of
commit 4b5a427, which differ from the present ones only by the binary
sources' dummy devices, tied off. The sign-off's AC figures are in the results
table above.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| AVDD ripple, code 128 | at least 40 dB | 68.8 dB | 67.0 dB | 70.0 dB |
| AVDD ripple, code 255 | at least 40 dB | 51.7 dB | 48.8 dB | 53.1 dB |
| DVDD ripple, code 128 | at least 40 dB | above 129 dB | above 130 dB | above 124 dB |
| DVDD ripple, code 255 | at least 40 dB | above 119 dB | above 119 dB | above 113 dB |

With the encoder running, every DVDD record reads a 1 MHz component within
twice its neighbouring bins (0.02 to 0.10 uV), so the DVDD figures are bounds
set by the record's own floor and the ripple's share is not resolved.
Sampling between updates keeps the start-position hops out of the record,
which would otherwise put a floor of about 88 dB into every bin near 1 MHz.

### The drawn blocks

`signoff run signoff/unary_array.toml`, `signoff run
signoff/binary_sources.toml` and `signoff run signoff/switch_row.toml` end
`SIGNOFF PASS` in the same CI run. Magic's full rules and the kit's KLayout
deck find no error in any block. netgen matches 340 devices and 19 ports in
the array, 55 devices and 7 ports in the binary sources, and 499 devices and
45 ports in the switching row. Each block's rows run on its extraction, with
the other blocks as schematics: the source blocks' five mismatch samples at
every corner, and the row's `glitch` bench and its own `skew` bench, which
switches all twenty cells on and then off from kit flip-flops and reads the
instant at which each cell's two switch gates cross.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Time per run |
|---|---|---|---|---|---|---|
| array_inl | `array.inl_lsb`, 5 samples, extracted array | at most 1 | 0.088 to 0.192 | 0.098 to 0.212 | 0.079 to 0.174 | 0.13 to 0.57 min |
| binary_dnl | `binary.dnl_lsb`, 5 samples, extracted binary sources | at most 0.5 | 0.074 to 0.164 | 0.081 to 0.183 | 0.069 to 0.146 | 0.18 to 0.66 min |
| row_glitch | `glitch.impulse_pvs`, extracted row | at most 15 | 2.12 | 2.91 | 1.36 | 4.8 to 8.2 min |
| row_skew (own) | `skew.spread_ps`, extracted row | at most 20 | 4.43 | 8.11 | 2.55 | 2.1 to 4.8 min |
| | `skew.delay_ns`, CLK falling to the latest gate crossing, through the clock gate | | 0.616 | 0.972 | 0.460 | same run |

The glitch goal of 5 pV s is met at every corner on the extracted row and at
every crossing (at most 3.55 pV s, slow_hot_low_supply). The binary cells'
dummy gates are half of the missing switch width, so their gates cross within
5 ps of the unary cells' (design note "Dummy switch gates heavier than the
switches").

`binary.dnl_lsb` is the worst |DNL| over the 15 steps between the binary
words and the 16 carries from word 15 into each unary cell alone, in LSB of
the mean unary cell over 16. The carries set it, because each unary cell
brings its own mismatch of about 0.03 LSB and the worst of 16 is taken.

The bench also computes the INL of the 16 unary levels under systematic
errors of 1% of the cell current, from each unit's position read back from
the GDS, for the drawn ring order and for plain row-by-row order:

| 1% error | Drawn ring order | Row-by-row order |
|---|---|---|
| linear gradient along x | 0.078 LSB | 0.103 LSB |
| linear gradient along y | 0.128 LSB | 0.412 LSB |
| linear gradient along the diagonal | 0.082 LSB | 0.184 LSB |
| bowl, centre to corner | 0.094 LSB | 0.217 LSB |

The drawn order cuts the worst linear-gradient INL from 0.41 to 0.13 LSB and
the bowl's from 0.22 to 0.09 LSB, and beats row order along every direction.
The project's own row array_gradient holds the worst linear figure at or
below 0.2 LSB, which the planted fault `tests/faults/row_order.patch` (the ring
order reverted to row order) fails.

### Crossings

Each bench was run once outside CI at the crossings that the specification's
ranges allow (`make crossings`, configuration `benches/crossings.toml`), on
the circuits of this release with the source blocks and the switching row
extracted and the routed encoder. The headroom figures are from the
schematics, because that bench reads each device's vdsat by its schematic
path. `ramp` and `binary` ran two mismatch samples and the others none.
`full` ran at the two fast crossings, where the drivers' hold margin is
least. The power-down benches were not run at these crossings.

| Crossing | Process | AVDD | DVDD | Temp | Passives |
|---|---|---|---|---|---|
| slow_cold_low_passives | ss | 1.62 V | 1.62 V | -20 C | low |
| slow_hot_low_supply | ss | 1.62 V | 1.62 V | 85 C | high |
| fast_hot_low_avdd | ff | 1.62 V | 1.98 V | 85 C | high |
| fast_cold_low_avdd | ff | 1.62 V | 1.98 V | -20 C | low |
| slow_cold_low_dvdd | ss | 1.98 V | 1.62 V | -20 C | low |

| Figure | Limit | slow_cold_low_passives | slow_hot_low_supply | fast_hot_low_avdd | fast_cold_low_avdd | slow_cold_low_dvdd |
|---|---|---|---|---|---|---|
| `headroom.cascode_margin_mv` | at least 50 | 121.0 | 79.8 | 165.5 | 218.2 | 442.8 |
| `headroom.source_margin_mv` | at least 100 | 170.6 | 126.7 | 137.8 | 181.0 | 180.5 |
| `headroom.node_a_min_v` | | 0.661 | 0.693 | 0.764 | 0.746 | 0.990 |
| `headroom.out_drop_v` | | 0.444 | 0.623 | 0.626 | 0.446 | 0.445 |
| `settle.settle_ns` | at most 15 | 10.45 | 5.55 | 5.43 | 10.15 | 3.26 |
| `settle.hold_margin_ns` | at least 0.2 | 1.058 | 1.099 | 0.571 | 0.505 | 1.118 |
| `glitch.impulse_pvs` | at most 15 | 1.91 | 3.55 | 2.92 | 1.24 | 1.46 |
| `skew.spread_ps` (own) | at most 20 | 8.38 | 7.57 | 4.91 | 4.75 | 4.83 |
| `psrr.avdd_mid_db` | at least 40 | 69.4 | 65.4 | 66.3 | 70.0 | 70.8 |
| `psrr.avdd_full_db` | at least 40 | 48.8 | 44.0 | 45.5 | 49.9 | 51.2 |
| `psrr.dvdd_mid_db` | at least 40 | 150 | 147 | 147 | 150 | 150 |
| `psrr.dvdd_full_db` | at least 40 | 137 | 134 | 134 | 137 | 137 |
| `ramp.inl_lsb`, 2 samples | at most 1 | 0.166 to 0.287 | 0.135 to 0.226 | 0.138 to 0.235 | 0.170 to 0.297 | 0.166 to 0.288 |
| `ramp.dnl_lsb`, 2 samples | at most 0.5 | 0.122 to 0.171 | 0.100 to 0.131 | 0.098 to 0.141 | 0.122 to 0.180 | 0.121 to 0.172 |
| `binary.dnl_lsb`, 2 samples | at most 0.5 | 0.122 to 0.170 | 0.100 to 0.131 | 0.097 to 0.141 | 0.121 to 0.179 | 0.121 to 0.171 |
| `full.errors` | 0 | not run | not run | 0 | 0 | not run |
| `full.max_error_lsb` | | | | 0.020 | 0.007 | |
| `full.slope_mv` | 3.922 +/- 20% | | | 4.618 | 3.292 | |

The source margin's limit of 0.1 V and the cascode's of 50 mV are the
design's own headroom rules, and both hold at every crossing and corner. The
least cascode margin is now the 4 LSB cell's at slow_hot_low_supply, because
the binary switches are scaled with their current (design note "Narrow
binary switch out of cascode headroom"). Before the bias was repaired, the
cascodes sat 11.6 mV inside triode at slow_hot_low_supply and
`psrr.avdd_full_db` read 41.7 dB there (design note "Cascodes out of
saturation when slow and hot"). The lowest output, AVDD less 0.626 V, is
reached at fast_hot_low_avdd.

At the two crossings with low passives the load is 444 ohm and the LSB
3.28 mV, so the settling band is 1.64 mV. There the clock's feedthrough at the
next rising edge, a doublet of about plus and minus 2 mV in which every high
switch gate dips by 7 to 9 mV, leaves the band 10 ns after the step, and
`settle.settle_ns` reads 10.2 to 10.5 ns against 3.2 ns before the row was
drawn. Measured up to that edge, the step settles within the band in 3.4 to
3.7 ns (the same records), and the
specification's 15 ns holds. The drawn row couples the clock into the switch
gates more than the estimated wires did. Its cause inside the row was not
isolated.

### CI time

`.ci/run` on a clean clone of commit 6e34b36, on this 8-core machine with
nothing else running, took 41 minutes of wall time (2485 s), over the
30 minutes that CI aims at. Every configuration ended `SIGNOFF PASS`. It signs
off dac8 on 7 cores, and the three drawn blocks one after another on the
eighth, and logs each stage:

| Stage | Wall time |
|---|---|
| set-up, with the Python packages already installed | 3 s |
| the encoder through the OpenROAD flow (`make encoder`) | 113 s |
| GDS and unit tests | 38 s |
| `signoff run signoff/binary_sources.toml -j 1` (DRC, LVS, extraction, 15 `binary` runs) | 210 s, beside dac8 |
| `signoff run signoff/switch_row.toml -j 1` (DRC, LVS, extraction, 3 `glitch` and 3 `skew` runs) | 943 s, beside dac8 |
| `signoff run signoff/unary_array.toml -j 1` (DRC, LVS, extraction, 15 `array` runs, the layout fault) | 189 s, beside dac8 |
| `signoff run signoff/dac8.toml -j 7`, specification runs | 1977 s |
| `signoff run signoff/dac8.toml -j 7`, the four planted faults | 354 s |
| whole run | 2485 s |

The run on the commit before (fe0ed63, the sine of `full` at 20 points and
the release pulse timed by an L 10 PMOS) took 40 minutes (dac8 2317 s). With
the L 10 PMOS every operating point of the core took about 60% longer (the
`psrr` bench at tt alone read 45 s against 27 s with L 4), and cutting
`full`'s sine to 8 points shortened each `full` run from 10.7 to 12.9 minutes
to 7.8 to 9.3 minutes. Even so the second run was no shorter, because most
other runs took 10 to 30% longer than in the first, with nothing else on the
machine. The power-down rows add 17 CPU minutes (`pd_full` 7.9 minutes,
`standby` and `wake` 5 minutes), and the runs whose operating points carry
the power-down control (`ramp`, `psrr`, `sfdr`, `agreement`) grew from the
figures of commit a47f80f. The cause of the spread between the two runs was
not found.

The wall time of each bench's runs in that CI run, taken from its run
folders by `scripts/run_times.py` (first file written to last):

| Bench | Runs | Each run |
|---|---|---|
| `full` | 3 | 7.8 to 9.3 min |
| `pd_full` | 1 | 7.9 min |
| `settle` | 3 | 7.0 to 7.7 min |
| `spurs` | 1 | 6.2 min |
| `agreement` | 9 | 3.1 to 4.6 min |
| `sfdr` | 9 | 3.7 to 4.3 min |
| `glitch` | 3 | 3.1 to 3.9 min |
| `ramp` | 15 | 1.5 to 2.8 min |
| `flow` | 1 | 1.9 min |
| `psrr` | 9 | 0.4 to 0.7 min |
| `standby` | 3 | 0.5 to 0.6 min |
| `wake` | 6 | 0.4 to 0.5 min |
| `polarity` | 3 | 4 to 5 s |
| `logic` | 1 | under 1 s |

The four faults of dac8 rerun short benches: the swapped outputs on
`polarity`, the slipped LFSR on `logic`, the level shifter's swapped inputs
on `standby` at tt, and the binary source with seven units on `spurs` (one
run of about 6 minutes, the longest). The faults run after the specification
runs, so they add their longest run to the wall time.

### Longer records

The ramp composes each start position from its 16 unary levels and the 16
binary words (the design note "Static ramp too slow for the sign-off" tells
why). `make ramp-full` sweeps all 4096 codes at tt and reads the linearity
from every code and from the composition side by side. It was run on the
first circuit, with the array's schematic and the first bias, and has not
been run again since the array was drawn.

| `make ramp-full` at tt, schematic | INL, every code | INL, composed | DNL, every code | DNL, composed | largest composed less measured |
|---|---|---|---|---|---|
| sample 1 | 0.2328 | 0.2329 | 0.1304 | 0.1305 | 0.00015 LSB |
| sample 2 | 0.2073 | 0.2073 | 0.0833 | 0.0833 | 0.00009 LSB |
| no mismatch | 0.0029 | 0.0028 | 0.0031 | 0.0030 | 0.00011 LSB |

At tt the composition leaves out less than 0.001 LSB, so there the ramp's
272 points stand for the 4096. The other corners were not swept code by code.

![Whole circuit at tt](doc/plots/full_tt.png)

![Static linearity at tt](doc/plots/linearity_tt.png)

![Mid-scale glitch at ss_cold](doc/plots/glitch_ss_cold.png)

These plots are written by `scripts/plot_datasheet.py` from the run folders
of the sign-off run in the results table, and show the extracted array, binary
sources and switching row.


## Quick start

You need ngspice 45, Yosys with `read_slang`, Icarus Verilog, Magic, netgen,
KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with
pip, the sky130A PDK under `PDK_ROOT`, and the sign-off
command `signoff`, which judges every figure against the specification. Two
commands do all the set-up on a fresh machine:

| Command | What it does | Time |
|---|---|---|
| `make full` | installs the Python packages, places and routes the encoder, draws the source blocks and the switching row, and runs the whole circuit with its encoder at the typical corner, printing its figures | about 2 minutes for the flow, then about 9 minutes of CPU, silent while ngspice runs |
| `make test` | installs the Python packages, places and routes the encoder, runs the unit tests of the measurements, the model, the flow's report reader, the layout and the netlist writer, and the encoder's logic testbench | about 2 minutes for the flow, then about 20 s |

`signoff run signoff/dac8.toml`, and `signoff run` on each drawn block's
configuration (`signoff/unary_array.toml`, `signoff/binary_sources.toml` and
`signoff/switch_row.toml`), run every bench at every corner and sample and
hold each figure to its limit. Only a last line of `SIGNOFF PASS`
is signed off. A run ends `SIGNOFF OPEN` while rows or parts stand in
`signoff/pending`, which lists each with its reason. `make signoff` runs dac8
beside the three drawn blocks. `.ci/run` installs what Debian serves and is
missing, builds everything, runs the tests and every sign-off as CI does, and
prints the wall time of each stage. The sign-off compares the project's limits
files with the locked copies in `../shared/lock`, so a clone must have the
project's `shared` folder beside it, or the lock check fails.

| Target | What it runs | Time |
|---|---|---|
| `make gds` | writes `build/gds/unary_array.gds`, `build/gds/binary_sources.gds` and `build/gds/switch_row.gds` | about 3 s |
| `make signoff` | the four sign-offs, dac8 on 7 cores beside the drawn blocks on one | about 40 minutes on 8 cores |
| `make rails` | Magic's resistance extraction of AVSS in both source blocks, solved with every unit at its current | about 3 s |
| `make rails-ramp` | the ramp at tt without mismatch on both source blocks extracted with their resistance | about 47 minutes of CPU |
| `make iref-resistance` | the `psrr` deck at IREF source resistances of 1 to 30 Mohm at every corner, its table and plot | about 1 minute on 2 cores |
| `make randomization-sigma` | the model's `spurs` at unary-cell sigmas of 0.2 to 2%, its table and plot | about 6 minutes on 2 cores |
| `make flow` | the encoder's flow alone in `build/flow`, printing its violations and slacks | about 2 minutes |
| `make latch-closing` | the drivers' latch closing at ss, AVDD 1.62 V, on the switching row's extraction, that sets the flow's output hold | about 3 minutes |
| `make dynamic-agreement` | a 128-cycle sine through the whole circuit at tt against the model with parameters from the same netlists | about 45 minutes of CPU |
| `make noise` | the output noise estimate at the three corners | about 5 s of CPU a corner |
| `make plots` | the datasheet plots from the sign-off's and the noise runs' folders | about 5 s |
| `make crossings` | every bench at the five crossings below | about 90 minutes of CPU |
| `make psrr-transient` | the clocked ripple transient at every corner, four runs side by side | 23 to 27 minutes of CPU a run, about 85 minutes on 4 cores |
| `make ramp-full` | all 4096 codes at tt, schematic array, two mismatch samples | 11 to 14 minutes of CPU a run |
| `make standby-crossing` | the standby bench at ff, 85 C, AVDD 1.98 V, DVDD 1.62 V | under a minute |
| `make pd-corners` | `pd_full` at ss_cold and ff_hot | about 9 minutes of CPU a run, two side by side |
| `make iref-low` | `ramp`, `settle`, `glitch`, `psrr` and the model's `sfdr` at IREF 15.7 uA at every corner, with their table | about 40 minutes on 2 cores |
| `make band` | the model's SFDR and THD over the bioimpedance band at every corner, two mismatch samples, and its plot | about 20 minutes on 2 cores |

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
| IREF | input | 0.63 to 0.84 V | reference current of 15.7 to 62.75 uA (62.75 uA for 1 mA full scale) sunk by the DAC from AVDD, from a source of at least 10 Mohm at 1 MHz |
| OUTP, OUTN | output | AVDD - 0.63 V to AVDD | VOUT = V(OUTP) - V(OUTN) = 500 ohm x 3.922 uA x (2 CODE - 271) |

CODE, RTC_EN and RST_N have a hold time of zero and a setup time of 6 ns at
the CLK pin, so they can come from flip-flops clocked by the same CLK net. The
encoder's flow holds it to both, with a minimum input delay of 0 and a maximum
of 14 ns, and its hold repair delays each input beyond the encoder's clock
insertion. A code sampled at a rising edge of CLK reaches the switches at the
next falling edge, 1.5 cycles after it was launched by the chip's logic.
Reset clears every selection, so all current goes to OUTP.

Full scale is 17 times IREF, so ripple current in IREF reaches the output 17
times larger. The AVDD rejection therefore rests on IREF's source resistance,
and a cascoded mirror must feed the pin. At 1 Mohm the rejection at full scale
falls to 39.7 dB at ss_cold, under the specification's 40 dB, and from 3 Mohm
up it holds at every corner (`make iref-resistance`, the `psrr` deck on the
extracted source blocks without mismatch, with its table and plot in the
datasheet).

## Design

Each analog block is a hand-written SPICE subcircuit in `circuits/`, sized from
the gm/ID, mismatch and delay tables in `tables/` (written by
`scripts/gmid_tables.py` from the kit's models at the three corners). The
reason for each size is given beside the device.

| Block | File | Contents |
|---|---|---|
| unary_array | `circuits/unary_array.spice`, drawn by `layout/unary_array.py` | 16 cells, each sixteen unit sources (nfet W 2 L 4) and a cascode (W 16 L 1), with a ring of 68 dummy units |
| binary_sources | `circuits/binary_sources.spice`, drawn by `layout/binary_sources.py` | 1, 2, 4 and 8 unit sources with their cascodes (W 1, 2, 4 and 8, L 1), with 36 dummy units |
| switch_pair | `circuits/switch_pair.spice` | NMOS switch pair, L 0.15, W 6 in a unary cell and W 3, 1.5, 1 and 0.75 in the binary cells |
| latch_driver | `circuits/latch_driver.spice` | transmission-gate latch, open while CLK is low, with clocked keepers and an output stage that crosses high |
| clock_buffer | `circuits/clock_buffer.spice` | CLK to the drivers' two clock phases on AVDD |
| switch_row | `circuits/switch_row.spice`, drawn by `layout/switch_row.py` | the 20 latch drivers and switch pairs with the clock buffer, and a dummy gate on each binary switch gate so that every driver sees a unary cell's load |
| bias | `circuits/bias.spice` | replica of one unary source and its cascode at IREF, a thick-oxide VCN diode near its zero-temperature-coefficient density, MIM decoupling, the power-down switches on VBN and VCN and the release kick into both |
| power_down | `circuits/power_down.spice` | PD's level shifter onto AVDD, the clock gate in front of the row, the release pulse, and the row's switched supply (a high-threshold PMOS header with its decoupling) |
| output_load | `circuits/output_load.spice` | two res_high_po 5.73 x 16.37 um in parallel on each side |
| dac8_core | `circuits/dac8_core.spice` | the bias, both source blocks, the row and the loads, with estimated capacitance of the wires that are not drawn: node A from each source to the row, the encoder's outputs, and the outputs from the row to the loads |
| rtc_encoder | `rtl/rtc_encoder.sv` | SystemVerilog, placed and routed on sky130_fd_sc_hd by the OpenROAD flow (`make encoder`) |
| dac8 | `circuits/dac8.spice` | dac8_core with the routed encoder's netlist |

Every source is built from separate instances of one unit device, because the
kit's models are binned by the width of the whole instance and a single wide
device does not scale with a narrow one. The driver's output stage pulls up
with W 2 and down with W 0.5, so the rising switch gate crosses the falling one
between 1.3 V and 1.7 V and the switch pair never turns off together. Its
keepers are cut while the latch is open, so the input never fights them, which
is the reference paper's cut of the short-circuit path (section 4, the
low-glitch latch) mirrored for NMOS switches.

The binary switches are scaled with their current, so that node B of a small
cell can follow the switch gates at the crossing point and the binary cells
commute with the unary ones. Bits 0 and 1 stay at W 0.75 and 1, wider than
their current asks, because a narrower switch's higher threshold leaves the
cascode too little headroom when slow and hot. A dummy gate of half the
missing width, with drain, source and body on AVSS, sits on each binary switch
gate. It inverts from about 0.5 V on its gate, well before a switch whose
source is node A, so half the width gives every driver the unary cell's load
and all twenty cells cross within 8.2 ps at every corner.

The cascode bias VCN comes from a thick-oxide diode (nfet_g5v0d10v5 W 6 L 4)
at 15.7 uA, close to its current density of zero temperature coefficient, so
VCN stays between 1.22 and 1.28 V at every corner and crossing and the
sources' drains between 0.38 and 0.43 V. The gm/ID tables hold no
thick-oxide device, so that diode was sized from a DC sweep of its VGS. A
thin-oxide diode at that voltage rises about 1 mV/K, which pushed the
cascodes out of saturation when slow and hot.

No block has a feedback amplifier or a self-biased loop. The bias is a
chain of mirrors driven by IREF, which comes from the chip's bias generator,
so it has no second operating point to start from and no loop whose phase
margin could be shown. Its one start-up is the wake from power-down, below.
The driver latches regenerate only while CLK is high, as digital storage.

### Power-down

PD high powers the analog core down for the duty-cycled sweeps of a
wearable. PD enters the core through a cross-coupled level shifter onto AVDD
whose input NMOS pass a low PD and turn off at a high one, so no DVDD-level
signal reaches a PMOS gate on AVDD. A PMOS with its gate on DVDD pulls the
shifted PD high while DVDD is off, so the core powers down whichever supply
rises first. In power-down the bias pulls VBN and VCN to AVSS, a current
still flowing into IREF is sunk to AVSS, every cell's current stops and both
outputs rest at AVDD through their loads. The encoder clears UNARY and BIN
at once and freezes its LFSR and start position, so the code after the
power-down continues the sequence. A NAND on AVDD gates CLK into the row,
whose latches then stay open onto the cleared outputs, and CLK may stop at
either level.

The row's twenty drivers and clock buffer keep one PMOS of W 2 and one of
W 8 off whatever the data, and at ff, 85 C a thin-oxide PMOS of L 0.15 leaks
about 45 nA per um, so the row alone would draw 3 uA. The row's supply is
therefore switched by a header of high-threshold PMOS (W 4000 L 0.15, about
5 pA per um at ff, 85 C, 1.3 ohm at ss_cold) with 3.4 pF on the row's rail,
and held at AVSS in power-down. The row's rail dips about 4 mV when the clock
phases switch (design note "Switching row leaking 3 uA in power-down"). The
clock gate's output inverter (N 0.84, P 1.68) keeps CLK's edges into the row
as slow as at the pin, because sharper clock phases kicked VOUT out of the
settling band at the rising edge.

On release VBN must charge about 15.5 pF and VCN 3.5 pF, and the start is
circular, because the replica's cascode gate is VCN and VCN's mirror is
driven from VBN. A release pulse of 45 to 83 ns, timed by a weak PMOS
charging a gate capacitor, turns on a PMOS into VCN and one into VBN as PD
falls. The replica runs at once and pulls VBN back to its value after the
pulse. The datasheet gives the standby current and the wake-up time at
every corner, at IREF of 62.75 and 15.7 uA.

PD must change while CLK is stopped or a setup time ahead of a rising edge,
like CODE. After PD falls, CLK may run once the wake-up time has passed.

The encoder registers its 20 outputs at each rising edge of CLK. It is placed
and routed by the stock OpenROAD flow (see "Encoder flow" below), and the
benches simulate the routed netlist with its clock tree, hold buffers and
wire capacitance. The drivers' latches close 0.50 ns after CLK rises at the
slow AVDD, and the flow keeps every output from changing until 0.2 ns after
that.

## Layout

The two source blocks and the switching row are drawn with gdstk (`make
gds`), and their GDS is built, never committed. Both use one unit cell (`unit_source`, nfet W 2 L 4)
and the same AVSS mesh, so a unary unit and a binary unit see the same
contacts and the same rail.

`layout/unary_array.py` draws the unary array. The 16 cells stand in a 4 x 4
grid, each with its sixteen unit sources in four rows and its cascode above
them, inside a ring of dummy units and substrate taps. VBN and VCN run on
metal 1 with metal 2 straps, and each port A_k is labelled on its cascode's
drain. The ring order is the result of a short search, written into the
script's header with its table, that beats plain row order under a 1% linear
gradient along x, y and the diagonal and under a 1% bowl. The array measures
96.4 x 65.0 um.

`layout/binary_sources.py` draws the binary sources as one column of 15 units
between two columns of dummies, with a dummy row at each end and the four
cascodes above. The units of each source stand in rows placed symmetrically
about the centre row, so every source's centroid is the block's centre. The
block is 17.2 x 64.5 um and is meant to stand against the array's right edge
with its centre level with the array's. There a 1% linear gradient along x
still moves the carry from word 15 into a unary cell by about 0.13 LSB,
because the block's centre lies 57 um from the array's, while along y it moves
it by 0.016 LSB.

AVSS is a mesh on metal 3 in both blocks. Each unit row's metal 1 rail has a
via stack at every unit column up to a 1.5 um metal 3 stripe, the stripes end
on a metal 3 frame over the tap ring, and AVSS is labelled on all four sides.
Metal 3 stays clear over the cascodes, and metal 4 is not used, so each A_k
can leave upward from its drain. The wires from A_k and B_k up to the
switching row are not drawn yet, so `dac8_core` keeps an estimate for each. The extractions
hold the blocks' own VBN, VCN and AVSS straps and the cells' inner nodes.

Every unit source is a reference of `unit_source` whose GDS property 1 holds
its ring index in the array and its bit in the binary sources, so the benches
read each unit's drawn position back from the GDS.

![The drawn unary array](doc/plots/unary_array.png)

![The drawn binary sources](doc/plots/binary_sources.png)

### Switching row

`layout/switch_row.py` draws the twenty steering cells and the clock buffer as
one block, `switch_row`, 106.9 x 27.6 um, in the array's x coordinates so that
it can stand over both source blocks. Every cell is one drawn steering cell
(latch driver and switch pair) at a pitch of 4.3 um. The four cells of each
array column stand over that column and the four binary cells over the
binary block, so each A_k and B_k pin on the row's bottom edge lies over its
source. The switch pair sits at the bottom of the cell, and node A leaves
the bottom edge straight from the switches' common source (2.4 fF inside
the row). A binary cell differs only in its switch diffusion: an active
stripe of its own width and a dummy stripe on AVSS under the same gates, so
the outline and the gate poly are those of a unary cell.

The clock buffer takes the centre slot, and CK and CKB run on metal 3 trunks
of equal length (50.9 um) to the two end cells. OUTP and OUTN run the whole
row as a matched pair on metal 4 and rise at the centre, where the loads
will stand. Every driver net has its own metal 2 track in the cell. The
clock tracks lie next to the gate contacts, so no clock wire runs beside or
crosses a switch gate or a latch node (design note "Clock track beside a
switch gate").

The row's extraction holds the clock phases, the output buses along the
row and every driver node, so `dac8_core` keeps estimates only for the wires
that are not drawn yet: node A from each source to the row, the encoder's
outputs, and the outputs from the row's centre to the loads.

![The drawn switching row](doc/plots/switch_row.png)

The plots are written by `scripts/plot_layout.py` from the GDS.

### Source rails

The sign-off extracts capacitance only, so the resistance of AVSS under the
sources is extracted apart. `make rails` runs Magic's resistance extraction
(`extresist`) on AVSS in each source block, solves the network with every unit
source sinking 3.922 uA and every AVSS label held at 0 V, and turns each
unit's source voltage into its current error with the unit's gm/ID of 7.55 per
volt (tt table, `tables/gmid_nfet_01v8_tt.csv`). It prints the spread of the
source voltages, the error of every unary cell and binary source, and the DNL
and INL that the rail alone gives the ramp. It takes about 3 s.
`make rails-ramp` runs the `ramp` deck at tt without mismatch on both source
blocks extracted with their resistance (`benches/rails.toml`, about 47
minutes of CPU on the mesh's 15,000 rail nodes). With `-D parasitics=c` the same
configuration runs it on the sign-off's capacitance-only extraction, which
reads DNL 0.004 and INL 0.003 LSB.

| Drawing | Source voltages | Spread | Worst cell against the mean | Ramp from the rail alone (`make rails`) | Ramp with the rails extracted (`make rails-ramp`) |
|---|---|---|---|---|---|
| Before the mesh (commit 4b5a427), binary sources a schematic on an ideal ground | 1.215 to 1.996 mV, 256 unary units | 0.781 mV | +0.037 LSB (A_1) | DNL 0.231, INL 0.216 LSB | DNL 0.236, INL 0.223 LSB |
| Mesh, binary sources drawn | 0.496 to 0.540 mV, all 271 units | 0.044 mV | 0.0018 LSB (the 8 LSB source) | DNL 0.005, INL 0.005 LSB | DNL 0.010, INL 0.013 LSB |

The spread of 0.044 mV meets the aim of 0.2 mV. Every unit also sits about
0.49 mV above the rail beside it, the drop across the contacts of its own
source. That drop is the same in every unit, so it moves the gain of the
converter by about 0.37% and not its linearity. Before the mesh, the
unary cells sat 1.3% below binary sources on an ideal ground, which put
about 0.23 LSB of DNL at every 16-code carry. The sign-off's `ramp` with
mismatch never saw that, because its extraction holds no resistance.

## Behavioural model

The behavioural model `model/dac8_model.sv` is real-number SystemVerilog run
in Icarus. It instantiates the encoder's own RTL for the selection of cells,
and at every falling edge of CLK it moves each output toward the level that
the new selection settles at.

Each output side s (P or N) is a Norton source of its load, with open-circuit
voltage V_Ls and conductance G_Ls, which includes the leakage of the cells
steered away from it. A cell k on side s draws I_ks + g_ks (V - V0), where V0
is the voltage at which it was measured. The settled side voltage is

    V_s = (G_Ls V_Ls - sum (I_ks - g_ks V0)) / (G_Ls + sum g_ks)

summed over the cells on s. Each side leaves its present value for that level
after a fixed latency L from the falling edge, with a time constant
tau_s = C_s / (G_Ls + sum g_ks). A cell k switches its own skew s_k after the
sides, so it adds its glitch area A_on,k (data going high) or A_off,k (data
going low), less its own step of VOUT times s_k, to the cycle in which it
switches. Once per cycle the model writes VOUT = V_P - V_N as the exact
average of the exponentials over the cycle, plus those areas divided by the
period.

Each model bench first measures the parameters on the core
(`benches/model_core.spice`) at the corner and mismatch sample of its run, in
two ngspice runs of one instance. The clocked run with the whole circuit's
clock load places that load after the core, so the core draws the same
mismatch in both and every parameter shares one draw. Nothing is cached, and no bench reads another's results.

| Parameter | Measured by |
|---|---|
| I_ks, g_ks, and the side that each data level steers to | outputs held by sources, each cell alone against all others low and all others high, at V0 = AVDD - 0.25 V and 0.1 V away |
| V_Ls, G_Ls | the same holds with no cell on the side, OUTN moving against OUTP so that the 1 ohm supply resistor carries no signal |
| C_s | AC analysis of the open output at 100 MHz, mid-scale |
| L, and A_on, A_off of the unary cells | clocked transient at code 128 in which unary cell 8 turns on and off, with the whole circuit's load on CLK: the routed encoder's clock root and the stage after it with their wires, and the bench's ten input flip-flops; each area is the integral over the cycle of VOUT less the model's own response |
| s_k, A_on,k, A_off,k of each binary cell | a second clocked transient at code 128 with CLK on the core alone, in which unary cell 8 and then each binary cell turn on and off, four edges apart; s_k is the binary cell's latency less unary cell 8's |

The 16 unary cells share one drawn steering cell, so they take the areas of
unary cell 8. The load on CLK delays every cell alike, so the binary cells'
skews come from the transient without it. The clock root and the stage after
it stand for the whole routed encoder: with the whole encoder on CLK the same
deck read a latency 0.6 ps shorter and areas within 0.13 pV s, at tt sample
1, for 779 s of CPU against 118 s. The transients take a largest step of
0.2 ns, because 50 ps moved the latency by 2 ps and the areas by 0.3 pV s
(0.004 LSB of a cycle) at twice the CPU time.

At tt, without mismatch, the bench reads 62.854 uA and 2.03 nS for each unary
cell, 3.923 uA and 0.21 nS for the 1 LSB cell, 500.0 ohm and 1.18 pF on each
side, L = 0.466 ns, 0.024 ns of it the whole circuit's load on CLK, and
(`make dynamic-agreement`, first part):

| Cell | Skew s_k | A_on,k | A_off,k |
|---|---|---|---|
| unary cells | 0 | -0.454 pV s | +0.316 pV s |
| binary 0 (1 LSB) | +52.8 ps | +0.012 pV s | +0.019 pV s |
| binary 1 (2 LSB) | +15.8 ps | -0.040 pV s | +0.057 pV s |
| binary 2 (4 LSB) | -1.9 ps | -0.142 pV s | +0.129 pV s |
| binary 3 (8 LSB) | -2.8 ps | -0.178 pV s | +0.197 pV s |

The cells' conductance is about 1/60,000 of the loads', so it moves the INL
by under 0.01 LSB.

### The model against the whole circuit on a sine

`make dynamic-agreement` (bench `dynamic` in `benches/dynamic.toml`) runs
the whole circuit of `benches/full.sp`, with its routed encoder and the drawn
blocks extracted, through 8 lead codes and a 128-cycle coherent sine in bin
11 (4.3 MHz) at tt with RTC on and no mismatch. It checks every cycle's
switched cells against the reference, then runs the model on the same codes
with parameters measured on the same netlists, and compares the cycle
averages in the transistors' own LSB (3.898 mV). The run took 44 minutes of
CPU.

| Figure | Before (one set of areas, CLK on the core alone) | Now |
|---|---|---|
| rms difference | 0.072 LSB | 0.027 LSB |
| largest difference | 0.158 LSB | 0.057 LSB |
| part that follows the sign of each code step | about 0.06 LSB | +0.004 LSB |
| rms left after that part | | 0.027 LSB |
| largest bin of the difference | -70.8 dBc (H3) | -71.3 dBc, at the carrier |

The first column is the run that found the lag, on the row's schematic
before the binary switches were scaled. Most of the gain came from the clock
load in the fixture. On an earlier record of the row's schematic with the
binary switches scaled, the model read 0.052 LSB rms and a sign term of
0.042 LSB with the old parameters, and 0.028 LSB rms with the new ones. What is left sits at the carrier and in phase with it: the
model's cycle averages are 0.027% larger than the transistors' (0.032 LSB of
a 121 LSB amplitude), while the quadrature part is 1.6 ps of delay. Without
the carrier and DC the difference is 0.014 LSB rms. The static ramp agrees
within 0.0003%, so the gain difference is dynamic. Its cause was not found.
The glitch areas are measured at code 128 only, and the model carries no
kick of the bias lines, so both are candidates.

| Bench | What it runs |
|---|---|
| `sfdr` | the six tones (bins 31, 251, 1021, 2039, 3067 and 4093 of 8192) of a 12-bit sine at -0.5 dBFS, truncated to 8 bits after triangular dither of plus or minus one LSB from a fixed seed, each record twice in a row with RTC on; the SFDR to Nyquist of the second record's 8192 cycle averages, worst tone |
| `spurs` | the nominal tt currents with 20 seeds of mismatch, sigma 1% for each 16-LSB unary cell and 1% x sqrt(16/n) for the n-LSB binary cell, the worst spur over the six tones for each seed with RTC off and on; the median with RTC off less the median with RTC on |
| `agreement` | every code at start positions 0 and 8 on the transistors with the outputs open, and the model's static ramp at the same start positions from the held-output measurements of the same run; the largest difference of end-point INL, and the slope error |

The transistor side of `agreement` is never composed from cell currents,
because that sum is the one that the model makes, so a model without its
conductance term would still agree. End-point INL cancels gain and polarity, so the project's own row
model_slope holds the model's slope within 1% of the transistors'.

The randomization row reads its 1% unit-cell mismatch as the sigma of one
16-LSB unary cell, the element of the ring that RTC shuffles. A 1-LSB unit at
1% would give each unary cell only 0.25%. At such small sigmas plain
thermometer coding's worst spur already sits near the dither floor
(-70.7 dBc, the worst bin of the dither noise in 8192 points), so no coding
can gain much there. The design's own mismatch is about 0.2% a unary cell
(0.8% for one unit, `tables/mismatch_nfet_01v8.csv`). `make
randomization-sigma` runs `spurs` at other sigmas of a unary cell, with the
row's 20 seeds, on the model with parameters from the extracted core at tt:

| Sigma of a unary cell | Median worst spur, plain thermometer | Median worst spur, RTC | Improvement |
|---|---|---|---|
| 0.2% | -69.70 dBc | -70.01 dBc | 0.32 dB |
| 0.25% | -68.47 dBc | -70.01 dBc | 1.55 dB |
| 0.5% | -63.44 dBc | -69.65 dBc | 6.21 dB |
| 1% (the row) | -57.97 dBc | -68.22 dBc | 10.26 dB |
| 2% | -52.22 dBc | -65.14 dBc | 12.92 dB |

RTC gains 6 dB or more from about 0.5% a unary cell up. At the design's own
0.2% both codings sit within 0.4 dB of the dither floor.

![Randomization gain against mismatch](doc/plots/randomization_sigma.png)

## Encoder flow

The encoder is placed and routed by the stock OpenROAD flow for sky130hd
(`logic/flow/config.mk` and `logic/flow/constraint.sdc`). `make encoder`
runs it in `build/encoder/flow` on two threads in about 2 minutes, and
`bash logic/flow/run.sh FOLDER` runs it anywhere else. The flow synthesises
`rtl/rtc_encoder.sv` with Yosys's slang front end and repairs timing at the
slow and fast Liberty corners (ss_100C_1v60 and ff_n40C_1v95) with 0.1 ns of
setup and hold margin. It then times each corner alone in OpenSTA on the
routed block with its extracted parasitics. The bench `flow` reruns it in its
own run folder and prints the routing and antenna violations, the worst slack
at each corner, and the number of lines in which its routed netlist differs
from the one that the transistor benches simulate.

| Constraint | Value |
|---|---|
| Clock | 20 ns at CLK, with a 5% early and late derate on cells and nets |
| Input delay of CODE, RTC_EN, RST_N and PD | at least 0 ns and at most 14 ns after CLK rises |
| Output delay of UNARY and BIN | no change before 0.71 ns after CLK rises, settled 1 ns before CLK falls |
| Drive and load | dfxtp_1 on the data inputs, clkbuf_4 on CLK, 30 fF on each output |

The minimum output delay is the latest closing of the drivers' latches plus
0.2 ns. The latches close 0.51 ns after CLK, measured on `dac8_core` with the
drawn switching row extracted and CLK through the power-down clock gate, at
ss, AVDD 1.62 V and -20 C, by `logic/flow/latch_closing.py` as the time by
which CK has risen and CKB has fallen through half of AVDD (`make
latch-closing`, 0.504 ns at -20 C and 0.483 ns at 85 C). Without the clock
gate the same run read 0.379 ns, and with the row's schematic and an estimate
of 60 fF on each clock phase 0.26 ns. The row's extraction holds 86 and
95 fF on the two phases, 34 fF of it between them, and its drivers' drawn junctions.

PD clears the output flip-flops through their asynchronous reset, as RST_N
does, and the flow times its recovery and removal at both corners. OpenSTA
does not time the path from PD through the clear to the outputs, so a PD that
rises just after a rising edge can clear an output before the latches close.
That only happens while the bias turns off, so no cell current is steered
wrongly.

`scripts/gates_to_spice.py` converts the final netlist into the subcircuit
`rtc_encoder`, with the extracted capacitance of each net lumped to DVSS.
Taps, fill and decap cells are left out, and the routing's resistance is not
simulated. `full` simulates the subcircuit inside `dac8`, and `settle` and
`glitch` drive it from its pins with RTC_EN low and CODE from flip-flops
clocked at the CLK pin, so the drivers see the routed clock tree, its hold
buffers and its output buffers.

## Benches

The benches are plain ngspice decks in `benches/`. Each prints its figures as
`name = number`, and a post script in `scripts/` turns the waveforms into
figures with the measurement package in `python/dac8/`, which has its own
tests in `tests/`.

| Bench | What it runs |
|---|---|
| `full` | dac8 with the routed encoder's netlist: reset, the MSB sequence 7, 4, 5, 2, 6, 3, 1, 5, then one 8-point full-scale sine, with inputs from flip-flops clocked at the CLK pin. Each cycle fails where VOUT lies over 0.5 LSB from the fitted line, where the switched cells differ from the Python reference, or where a switch gate moves while CLK is high. Every cycle fails where the slope is negative or off 3.922 mV per code by more than 20%. |
| `ramp` | DC sweeps with the drivers in circuit, CLK low and the data through kit buffers: the 16 unary levels at each of the 16 start positions and the 16 binary words once, composed into the 256 codes of each start position; end-point INL and DNL, worst start position |
| `ramp_full` | the same circuit swept over all 256 codes at each start position, with the ramp's composition taken from the same points; not part of the sign-off (`make ramp-full`, configuration `benches/long.toml`) |
| `settle` | 0 to 255 and back through the routed encoder from its pins, RTC_EN low; settling from the falling CLK edge to half of the corner's own LSB (the settled full-scale step over 255), and the drivers' hold margin, which fails the bench below 0.2 ns |
| `glitch` | 127 to 128 and back through the routed encoder with RTC_EN low; integral of VOUT less a step at its midpoint crossing over 10 ns |
| `skew` | the core with every cell's data from a kit flip-flop clocked at the CLK pin, all twenty cells switched on and then off; the spread of the instants at which each cell's two switch gates cross after CLK falls (`signoff/switch_row.toml`, row row_skew) |
| `polarity` | the core at codes 0 and 255, CLK low and the data through kit buffers; VOUT's slope in mV per code, which the project's own row polarity holds at 3.922 mV within 20% |
| `psrr` | AC analysis at 1 MHz with 50 mV in series with AVDD, then DVDD, at codes 0, 128 and 255; full scale is the worse of codes 0 and 255 |
| `array` | the drawn array with the real bias, switch pairs, drivers and loads, CLK low and the data through kit buffers: each cell steered into OUTN alone, 17 DC points; end-point INL of the 16 unary levels, worst start position, and the systematic figures from the GDS |
| `binary` | the drawn binary sources with the same circuit around them: the 16 binary words and each unary cell alone, 32 DC points; the worst DNL of the steps between words and of the carry from word 15 into each unary cell, in LSB of the mean unary cell over 16 |
| `headroom` | operating points at codes 0, 128 and 255: each cascode's and source's vds less its vdsat, node A, VCN and the lowest output (`benches/crossings.toml`, schematic array) |
| `psrr_tran` | the whole circuit with its encoder running, 50 mV of 1 MHz ripple on AVDD or DVDD, codes 128 and 255 held, the 1 MHz component of VOUT by a DFT over whole periods (`make psrr-transient`, every corner) |
| `standby` | dac8 with its encoder, PD high, RST_N pulsed low first, code 255 and RTC_EN held, CLK stopped high and then low, IREF off; the mean AVDD and DVDD current over 100 ns at each clock level, worse level, with the bench's IREF resistor printed apart. Gear integration, because the trapezoidal rule rang in the supply currents at the long steps of a static circuit. |
| `wake` | the core with code 255 on its data pins, CLK stopped low, PD released at 100 ns with IREF on throughout; the time from PD falling until VOUT last lies more than half an LSB from its final value, the mean of the last microsecond, which must hold within 0.1 LSB. The row `wake` runs it at IREF of 62.75 and 15.7 uA. |
| `pd_full` | dac8 with its encoder through a power-down: reset, six codes, CLK stopped, PD high for 200 ns, 1 us of wake-up with CLK still stopped, then eight codes, inputs from flip-flops clocked at the CLK pin (stimulus from `scripts/make_pd_stimulus.py`); every cycle checked as in `full`, except the one that the power-down cuts short |
| `logic` | the encoder's self-checking testbench in Icarus, with an X check of every output from reset on, and power-downs with CLK running and stopped at either level, reset asserted and released while powered down |
| `flow` | the encoder through the OpenROAD flow, its violations and slacks (see "Encoder flow") |
| `sfdr`, `spurs`, `agreement` | the behavioural model with parameters measured on the core (see "Behavioural model") |
| `dynamic` | a 128-cycle coherent sine through the whole circuit at tt against the model on the same codes (`make dynamic-agreement`, configuration `benches/dynamic.toml`, see "Behavioural model") |
| `band` | the model's SFDR to Nyquist and THD of harmonics 2 to 10 for tones near 1 kHz, 10 kHz, 100 kHz and 1 MHz in 2^18-point records, RTC on and off (`make band`, configuration `benches/band.toml`, see the datasheet) |

## Status

Every row of the specification is built and measured: the transistor rows on
the drawn and extracted source blocks and switching row, the model's rows
from parameters measured on the same netlists, and the encoder's flow. The
four configurations in `signoff/` end `SIGNOFF PASS`. `signoff/pending`
holds one part, the core drawn as one macro (`dac8_core`): the bias, the
loads and the wires between the blocks are still schematics with estimated
capacitance, so the configuration of the locked row core_psrr does not exist
yet. Four planted faults are caught: the swapped outputs (`polarity`), the
array in row order (`array_gradient`), the 8 LSB binary source with seven
units in its drawing and its schematic (`randomization`), the LFSR's
feedback from bit 13 (`logic_bench`) and the level shifter's input
transistors on the wrong latch nodes (`standby_tt`).

Found and not changed: at IREF 15.7 uA the model's worst SFDR (59.8 dBc,
mismatch sample 2) misses the 62 dBc stretch goal. Its largest spur is the
second harmonic, which the model loses only when the unary cells' glitch
areas are made equal for turning on and off, and on that sample node A of
unary cell 8 sits 12.1 mV apart in its two states. The model gives every
unary cell the areas of cell 8, so the figure may overstate the spur of 16
independent cells. With RTC on, the largest spur of mismatch sample 1 in
the bioimpedance band is the 45th harmonic of every tone, which was not
analysed. The PSRR rows are absolute, so at IREF 15.7 uA the ripple is
about 12 dB larger against the quarter full scale. `full.sp`, `psrr_tran.sp`
and `skew.sp` hold IREF at 62.75 uA, and the whole-circuit slope check
(`python/dac8/function.py`) assumes that IREF.
