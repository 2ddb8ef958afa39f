Design review
=============

The plan was reviewed before any circuit was drawn, and again after it. Each row
below is a case that breaks the plan as first written, what was changed, and the
test or run that now covers it. A row whose covering part is not built yet says
which part will cover it, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A DC sweep that feeds the drivers from the encoder's flip-flop keeps the
       flip-flop's first state at every point, so the ramp stays flat and DNL
       reads -1 LSB. The transistor ramp of the model agreement fails alike.
     - blocks dnl, inl, model_inl
     - The DC and AC benches drive the latches through kit buffers (buf_2) with
       CLK low, so every latch is open. No clocked cell sits in a DC data path.
     - ``ramp`` exits with an error where the span from code 0 to 255 is below
       0.8 V (``tests/test_measure.py`` checks that rule). ``agreement`` is not
       built yet.
   * - 2
     - At the fast process with DVDD 1.98 V and AVDD 1.62 V the encoder answers
       sooner than the AVDD clock buffer closes the latches, so new data can
       slip through at the rising edge.
     - function at a legal supply pair
     - The encoder's clock root is a chain of kit clock buffers on DVDD. The
       clocked benches clock their own flip-flops through the same chain.
       ``settle`` prints ``hold_margin_ns`` and fails below 0.2 ns. Every
       clocked bench fails where a switch gate moves while CLK is high.
     - ``settle.hold_margin_ns`` at every corner, the gate check of ``full``,
       ``settle`` and ``glitch``. The crossings run (``make crossings``,
       README) reads 0.256 ns at fast_cold_low_avdd and 0.286 ns at
       fast_hot_low_avdd, where ``full`` has no failing cycle.
   * - 3
     - Integrating the glitch from the CLK edge against the final value counts
       the latency and the wanted step, so an ideal converter reads 7.8 pV s.
     - weakens the glitch row
     - The impulse integrates \|VOUT - S(t)\| over 10 ns after the falling edge,
       where S steps at the first midpoint crossing. Latency is printed apart.
     - ``glitch``, and the test of ``glitch_impulse`` on an ideal delayed RC
       step, which reads ln 2 tau x 1 LSB.
   * - 4
     - A node A window of 0.55 to 0.80 V cannot hold, because node A follows
       AVDD through the switch gate. The lowest output (1.00 V at high
       resistance, 85 C, AVDD 1.62 V) is on no locked corner.
     - headroom budget
     - Node A stays at or above 0.55 V at ss_cold. The cascode stays saturated
       at the lowest output while the switch may leave saturation.
     - The operating points in the header of ``circuits/unary_array.spice``,
       read against the gm/ID tables, and the ``headroom`` bench of the
       crossings run (``make crossings``), whose node A is at least 0.67 V.
   * - 5
     - ``full`` fitted gain and offset, so swapped outputs (slope -3.922 mV per
       code) or half the full scale passed.
     - misses the 1 mA full scale
     - A negative slope, or one outside 3.922 mV per code plus or minus 20%,
       fails every cycle. ``full`` prints ``slope_mv``.
     - ``full.errors``, ``tests/test_function.py``, and the planted fault
       ``tests/faults/swap_outputs.patch``, now aimed at the project's own row
       polarity, a two-point check of the same slope on the core.
   * - 6
     - From seed 1 the low LFSR bits read 15 after any 3 to 14 shifts, so the
       first eight codes pass with a slipped or broken LFSR.
     - weakens the logic bench
     - The start positions at codes 0, 4, 16, 20, 32, 48 and 60 are typed into
       the logic bench and the Python reference, and the bench runs past code
       64.
     - ``logic.failures`` and ``tests/test_rtc.py``, and the planted fault
       ``tests/faults/lfsr_tap13.patch`` (the feedback from bit 13), which the
       row logic_bench fails with 395 failing selections.
   * - 7
     - The drawn array needs a configuration of kind analog, and it cannot
       include the limits of kind models.
     - blocks CI once the layout lands
     - A locked ``unary_array.limits.toml`` comes before the layout.
     - ``signoff run signoff/unary_array.toml``, which includes the locked
       limits and ends SIGNOFF PASS.
   * - 8
     - The first CPU table added up wrong and ran ``psrr`` as four clocked
       transients, past the CI time limit on two cores.
     - CI budget
     - ``psrr`` is an AC analysis about the operating point. The clocked
       ripple transient is a make target.
     - The CPU time of each bench, recorded in the README.
   * - 9
     - At ss, 85 C, AVDD 1.62 V and high resistance, the unary cascode had vds
       0.195 V against a vdsat of 0.207 V and AVDD rejection at full scale fell
       to 41.4 dB. VCN rose with temperature and lifted the sources' drains
       faster than node A rose. No locked corner is slow and hot.
     - near-miss of a row at a legal condition
     - VCN comes from a thick-oxide diode near its current density of zero
       temperature coefficient, so the sources' drains stay at 0.38 to 0.43 V
       and every cascode keeps at least 50 mV over vdsat.
     - The ``headroom`` bench at the three corners and the five crossings
       (``make crossings``, README), least cascode margin 98.9 mV at
       slow_hot_low_supply, and ``psrr`` there (45.0 dB extracted). Design
       note "Cascodes out of saturation when slow and hot".
   * - 10
     - At ff, 85 C, high resistance and AVDD 1.62 V, OUTP at code 0 sits
       0.626 V below AVDD, outside the pin table's AVDD - 0.6 V.
     - wrong datasheet claim
     - The pin table states the range that the crossings reach.
     - ``headroom.out_drop_v`` at every crossing (largest 0.626 V at
       fast_hot_low_avdd), in the README's crossings table. The pin table
       states AVDD - 0.63 V.
   * - 11
     - The AC analysis reads 154 to 218 dB of DVDD rejection because no
       small-signal path exists, which tells nothing about a clocked circuit
       whose start position jumps every four codes.
     - a row measured where it cannot fail
     - A clocked ripple transient of the whole circuit at tt on both supplies,
       recorded beside the AC figures.
     - ``make psrr-transient`` (``psrr_tran``), whose four figures stand in
       the README beside the AC ones. The DVDD rows of the sign-off still
       come from the AC analysis.
   * - 12
     - The first planned ring order, one cross-linear pattern inside each
       quadrant, reads 0.27 LSB of INL under a 1% gradient along x, worse than
       plain row order (0.11 LSB), and a rotated pattern ties row order on the
       bowl, so a layout fault aimed at the bowl would pass.
     - the drawn matching loses to no matching
     - The ring order is chosen by a short search that must beat row order
       along x, y, the diagonal and on the bowl. The layout fault is aimed at
       the worst linear figure.
     - ``array.gradient_lsb`` and ``array.bowl_lsb`` beside the row-order
       figures, the project's own row array_gradient, the planted fault
       ``tests/faults/row_order.patch`` aimed at it, and
       ``tests/test_gradient.py``.
   * - 13
     - A model agreement against the ramp as ``ramp`` composes it compares
       the model's sum of 20 cell currents with the same sum, so a model
       without its conductance term, or with its sign flipped, agrees within
       0.006 LSB. End-point INL also cancels gain and polarity.
     - a row that cannot fail for a wrong model
     - The transistor side sweeps every code at two or more start positions
       on the whole core. A row of the project's own holds the model's slope
       within 1%, and a unit test plants a model-side error.
     - ``agreement`` (rows model_inl and model_slope, 3 samples at every
       corner), which sweeps every code at start positions 0 and 8 on the
       whole core with its outputs open, and runs the model from the cell
       currents, conductances and loads measured with the outputs held, in
       the same ngspice run. ``tests/test_agreement.py`` plants a model with
       its conductance term left out or flipped, a full scale 2% high and a
       flipped sign, and each fails its figure.
   * - 14
     - The DVDD clock chain and input chains exist only in the SPICE writer.
       The OpenROAD flow builds its own clock tree and removes buffers that
       are not dont_touch, and its constraints cover only the inputs, so a
       routed tree 70 ps shorter breaks the drivers' 0.2 ns hold margin with
       no figure moving.
     - a routed encoder that fails while every row passes
     - Output minimum and maximum delays in the flow's SDC from the drivers'
       latch timing, and the transistor benches simulate the routed block's
       clock and data paths.
     - ``flow`` (rows flow_violations, flow_slack_slow, flow_slack_fast,
       and the project's own flow_netlist, which holds the routed netlist
       equal to the simulated one), and ``settle.hold_margin_ns`` at every
       corner, now measured with the routed encoder driven from its pins.
   * - 15
     - A planted fault reruns its row after the specification's runs, so the
       fault on ``full`` adds a whole ``full`` run in series. Signing off the
       configurations one after another and adding the model, the flow and
       the array's runs would take CI to about 60 minutes on 8 cores.
     - breaks the 30-minute aim
     - ``.ci/run`` signs off both configurations at once and logs each
       stage's wall time. Each new fault is aimed at the shortest bench that
       catches it, and the array bench solves 17 points a run.
     - The wall time of each stage, which ``.ci/run`` logs and the README
       records. The swapped-output fault moved from ``full`` to the two-point
       ``polarity`` deck, the model fault is aimed at ``sfdr`` and the logic
       fault at ``logic``. ``full``'s sine was cut from 32 to 20 points once
       the routed encoder took it past 10 minutes.
   * - 16
     - A 2.5 us run of the whole circuit at tt with the tolerances of ``full``
       had cycles in which the encoder's output register took a mixture of
       the old and the new word at a start-position hop. With ripple on
       AVDD, which cannot reach the encoder, the wrong cycles moved to other
       edges. The simulator's time step decided what a flip-flop captured.
     - the function row rests on numerics
     - Each clocked deck sets its own reltol (``full`` and ``glitch`` 1e-4,
       ``settle`` 1e-5 with a 0.1 ns largest step), and each figure was shown
       unchanged at a tenfold tighter reltol.
     - ``full.errors`` at every corner, and the convergence runs of
       ``full``, ``settle``, ``glitch`` and ``psrr_tran`` in the design note
       "Clocked runs decided by the time step".
   * - 17
     - The encoder's clock insertion delays its capture of CODE, RTC_EN and
       RST_N. Chip logic on the same CLK launches the next code about 0.2 ns
       after the edge, before the encoder's flip-flops are clocked, so the
       encoder can take the next code, or release reset one edge early.
     - function with real chip logic
     - Every data input of the encoder passes a delay chain of kit cells
       that is longer than the clock chain, so the hold time at the CLK pin is
       at most zero. ``full`` drives the inputs from flip-flops clocked at the
       CLK pin.
     - ``full.errors`` at every corner (rows function_tt and function). With
       the input chains taken out, ``full`` at ff_hot failed 35 cycles of 35
       (design note "Encoder takes the next code"). ``full`` at the two fast
       crossings has none. The delay chains were later replaced by the
       flow's own hold repair against a minimum input delay of 0 at the CLK
       pin, and ``full`` simulates the routed netlist.
   * - 18
     - With every cell on, the drawn array's unit sources sit 1.21 to
       2.00 mV above the AVSS label (0.4 um metal 1 rails, one via to each
       strap, one label), while the binary sources sit on an ideal ground.
       Every unary cell carries about 1.3% less current than sixteen binary
       units, which adds about 0.2 LSB of DNL at each 16-code carry. The
       capacitance-only extraction never shows it.
     - a hidden error in dnl
     - AVSS is a metal 3 mesh with a via stack at every unit column and the
       label on all four sides. The binary sources are drawn from the
       array's unit cell on the same kind of mesh.
     - ``make rails`` (Magic's resistance extraction of AVSS in both source
       blocks, solved with every unit at its current), recorded in the
       README: 0.781 mV of spread before, 0.044 mV over all 271 units after.
       ``make rails-ramp`` runs the ramp on the resistance extraction.
       ``binary_dnl`` holds the drawn binary sources and their carry into
       every unary cell.
   * - 19
     - The randomization row's 1% can be read as the sigma of a 1-LSB unit
       (0.25% a unary cell), where plain thermometer coding already sits
       2 dB above the dither floor and no coding can gain 6 dB.
     - a row whose reading was not written down
     - The row reads the unit cell as one 16-LSB unary cell, the ring's
       element, with binary cells at 1% x sqrt(16/n), as the locked row
       says.
     - ``spurs``, and ``make randomization-sigma``, which sweeps the gain
       against the sigma of a unary cell (0.2 to 2%), recorded in the README
       and the datasheet.
   * - 20
     - ``psrr`` took full scale at code 255 only. Code 0 (271 LSB on OUTP,
       none on OUTN) reads about 1 dB lower at every corner.
     - a row's worst case left out
     - ``avdd_full_db`` and ``dvdd_full_db`` are the worse of codes 0 and
       255, and the post script checks that they are.
     - ``psrr`` at every corner, and ``tests/test_psrr.py``.
   * - 21
     - The AVDD rejection rests on IREF's source resistance, which no pin
       table stated. At 1 Mohm in place of the bench's 10 Mohm, code 0 at
       ss_cold reads 39.7 dB on the extracted array.
     - an input requirement left out
     - The pin tables require at least 10 Mohm at 1 MHz on IREF.
     - ``make iref-resistance`` (1, 3, 10 and 30 Mohm at every corner and at
       codes 0, 128 and 255), recorded with a plot in the datasheet.
   * - 22
     - ``settle`` used half the nominal LSB (1.961 mV) as its band. At
       ff_hot the converter's own LSB is 3.467 mV, so the band was 0.566 LSB.
     - loosens a row by 13% at one corner
     - The band is half the corner's own LSB, the full-scale step of the
       record over 255.
     - ``settle`` at every corner, and ``tests/test_settle.py``.
   * - 23
     - ``array_inl`` named no corners, so its five samples ran at tt only.
     - a drawn block checked at one corner
     - The locked row names all three corners.
     - ``array_inl`` in ``signoff run signoff/unary_array.toml``.
   * - 24
     - The DVDD rejection rows come from an AC analysis that can only show
       that no small-signal path exists, and the clocked evidence was one run
       at tt.
     - thin evidence for two rows
     - The clocked ripple transient runs at tt, ss_cold and ff_hot.
     - ``make psrr-transient``, recorded in the README.
   * - 25
     - The plan costed ``settle`` and ``glitch`` at 1 minute a run where CI
       measured 5.4 to 6.1 and 2.2 to 2.6 minutes, so the budget for new
       blocks rested on wrong times.
     - the 30-minute CI aim at risk
     - The README lists each bench's measured time in CI.
     - The CI time table in the README.
   * - 26
     - On a 128-cycle coherent sine at tt the whole circuit's cycle averages
       differed from the model's by 0.072 LSB rms and 0.158 LSB at most,
       mostly a lag of 0.06 LSB in the direction of each code change, and
       the third harmonic of the difference sat at the level of the model's
       own SFDR.
     - the model's SFDR not shown to stand for the transistors
     - The two mechanisms in the next rows are carried in the model as
       parameters measured on the core, and a make target compares a
       transistor sine record with the model.
     - ``make dynamic-agreement`` (``benches/dynamic.toml``, whole circuit
       with the extracted source blocks and switching row), recorded in the
       README: 0.027 LSB rms and 0.057 LSB at most, against 0.072 and
       0.158 LSB before.
   * - 27
     - The model gave every cell the glitch areas of unary cell 8, while the
       binary cells, pushing less current through the same switch and node A
       capacitance, had areas six to ten times larger and bit 0 crossed its
       midpoint 0.4 ns later.
     - the model's dynamic error, and the glitch at 127 to 128
     - Each binary cell's skew and glitch areas are measured on the core and
       carried in the model. The binary switches are scaled with their
       current, which shrinks those areas to 0.01 to 0.2 pV s.
     - The parameter table of every model bench (``describe`` in
       ``scripts/model_bench.py``), ``tests/test_parameters.py`` and
       ``tests/test_model.py``, ``make dynamic-agreement``, and ``glitch``
       and ``row_glitch`` at every corner.
   * - 28
     - The model's parameter fixture drove CLK without the encoder's clock
       tree, so its clock edge was faster than in the whole circuit and the
       model's latency was 21 to 23 ps short, which is the lag in the
       direction of each code change.
     - a model parameter measured on the wrong load
     - The fixture drives CLK from the same kit clkbuf_4 with the encoder's
       clock root, the stage after it and the bench's input flip-flops on
       it. With the whole routed encoder in their place the latency moved
       by 0.6 ps.
     - ``make dynamic-agreement``, whose sign term reads +0.004 LSB against
       about 0.06 LSB before, and
       ``tests/test_parameters.py`` (the clock tree read from the routed
       netlist).
   * - 29
     - The SFDR tones ran from 0.19 to 25 MHz, while the chip excites from
       1 kHz to 1 MHz, so the application's band was never measured.
     - the application's band unmeasured
     - A model bench of the project's own runs tones near 1 kHz, 10 kHz,
       100 kHz and 1 MHz in coherent records of at least four periods, with
       the transistor sample's mismatch, RTC on and off, and prints SFDR and
       the THD of harmonics 2 to 10.
     - ``make band`` at tt, ss_cold and ff_hot, recorded in the datasheet,
       and ``tests/test_band.py``.
   * - 30
     - At ff, 85 C, AVDD 1.98 V and DVDD 1.62 V, with PD high, code 255 held
       and CLK stopped high, each DVDD-high input sits 0.36 V below AVDD at an
       AVDD gate, about 8 uA in all. Beyond that, every driver keeps one PMOS
       of W 2 off whatever its data, and at ff, 85 C a thin-oxide PMOS of
       L 0.15 leaks about 45 nA per um, so the row alone leaks 3 uA.
     - the standby budget missed at a legal supply pair
     - The encoder clears UNARY and BIN in power-down, CLK is gated into the
       row on AVDD, and PD enters through a cross-coupled shifter that powers
       the core down while DVDD is off. The row's supply is switched by a
       high-threshold PMOS header and held at AVSS in power-down.
     - ``standby`` at every corner and ``standby_tt`` (CLK stopped high and
       low, the IREF resistor printed apart), the recorded crossing
       (``make standby-crossing``), the planted fault ``shifter_polarity``
       and the logic bench's power-down runs.
   * - 31
     - On release VBN carries 15.5 pF and VCN 3.5 pF, and the start is
       circular, because the replica's cascode gate is VCN, whose mirror is
       driven from VBN. At IREF 15.7 uA this takes 1 to 1.2 us, past the
       1 us limit.
     - the wake-up limit missed at the low end of the IREF range
     - A release pulse of 45 to 83 ns, timed by a weak PMOS on a gate
       capacitor, turns on a PMOS into VCN and one into VBN as PD falls.
       The replica runs at once and pulls VBN back to its value after the
       pulse.
     - ``wake`` at IREF of 62.75 and 15.7 uA at every corner.
   * - 32
     - The CPU table had no line for the new rows, and a clocked whole circuit
       through a 1 us wake-up at three corners would take 50 to 70 CPU minutes.
     - the 30-minute CI aim missed
     - Standby and wake-up come from short benches with static data. The
       whole circuit through a power-down (``pd_full``) keeps CLK stopped
       through the wake-up and clocks only the cycles after it, at tt in CI.
     - CI's wall time and each bench's time in the README, and
       ``make pd-corners`` for ss_cold and ff_hot.
   * - 33
     - At ss the encoder's hold-delay cells raise standby past 3 uA from
       27 C or DVDD 1.8 V up.
     - an unconditional standby claim
     - 3 uA is stated at the three corners only.
     - No standby run at ss above -20 C.
