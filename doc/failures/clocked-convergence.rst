Clocked runs decided by the time step
=====================================

The encoder registers its 20 outputs in kit flip-flops at each rising edge of
CLK, and the clocked benches read every figure from transients that cross
those edges. At ngspice's default reltol of 1e-3 the time step decided what a
flip-flop captured. A 2.5 us run of the whole circuit at tt, with code 128
held, RTC on, no ripple and the settings of ``full`` (KLU, 0.25 ns print step,
2 ns largest step), showed cycles in which the encoder's output register took
a mixture of the old and the new word at a hop. Near 690 ns it read
0001111111101000 where the next word was 0000011111111000, and the start
register did not move, so VOUT sat one unary cell (62.85 mV) off for a cycle.
It happened again near 1660 ns. With 50 mV of ripple on AVDD, which cannot
reach the DVDD encoder, the wrong cycles moved to other edges, and at
``reltol=1e-4`` there were none over 100 cycles. A ``full.errors`` of 0 at the
default therefore said nothing about the circuit.

The same case was run again with the ripple bench (``psrr_tran``, code 128, no
ripple, 106 cycles). At reltol 1e-3 one cycle was wrong: sampled at 1679 ns it
switched unary cells ff08 where the reference is ff00, and VOUT sat 62.85 mV
high. At 1e-4 none of the bench's ten records (both codes without ripple, and
the four ripple cases on two revisions of dac8_core) had a wrong cycle,
1060 cycles in all.

Fix
---

Each clocked deck now sets reltol itself, from the parameter ``tran_reltol``,
so that you can repeat any run at a tighter tolerance, for example::

    signoff sim signoff/dac8.toml settle --corner tt --at tran_reltol=1e-6

A figure counts as converged where a tenfold tighter reltol leaves every
counted cycle unchanged and moves the figure by less than 1%.

+---------------+---------+--------------+
| Deck          | reltol  | Largest step |
+===============+=========+==============+
| ``full``      | 1e-4    | 2 ns         |
+---------------+---------+--------------+
| ``settle``    | 1e-5    | 0.1 ns       |
+---------------+---------+--------------+
| ``glitch``    | 1e-4    | 1 ns         |
+---------------+---------+--------------+
| ``psrr_tran`` | 1e-4    | 2 ns         |
+---------------+---------+--------------+

``settle`` needs both of its changes. With the old largest step of 1 ns the
settling time at tt kept moving as reltol fell (3.59, 3.93, 3.96 and
4.03 ns from 1e-3 to 1e-6), because the steps near the exit from the 0.5 LSB
band were 0.4 to 1 ns long and the exit was interpolated between them. With
the step capped at 0.1 ns it reads 4.034, 4.034 and 4.033 ns at 1e-4, 1e-5
and 1e-6. The hold margin then moves 1.4% from 1e-4 to 1e-5 (0.411 to
0.405 ns) and 0.1% from 1e-5 to 1e-6, so the deck runs at 1e-5. These runs
simulated the array's schematic, the 1 ns series before the thick-oxide VCN
diode and the 0.1 ns series after it. Note that the default tolerance read the
hold margin 8% to 12% high (0.436, 0.731 and 0.325 ns at tt, ss_cold and
ff_hot, against 0.405, 0.655 and 0.298 ns).

The decks printed no CPU time before, because ``rusage totaltime`` prints
nothing in ngspice 45. They now use ``rusage time``, which prints
``Total analysis time (seconds)``. That figure is the CPU column below.

Convergence runs
----------------

Every run below simulates the drawn and extracted unary array, with
``signoff sim signoff/dac8.toml BENCH --corner C -j 1 --at tran_reltol=R``.

``full`` (46 cycles):

+---------+---------+--------+---------------+----------+----------+---------+
| Corner  | reltol  | errors | max_error_lsb | slope_mv | power_mw | CPU     |
+=========+=========+========+===============+==========+==========+=========+
| tt      | 1e-3    | 0      | 0.006052      | 3.9283   | 2.2203   | 3.7 min |
+---------+---------+--------+---------------+----------+----------+---------+
| tt      | 1e-4    | 0      | 0.005693      | 3.9283   | 2.2205   | 7.8 min |
+---------+---------+--------+---------------+----------+----------+---------+
| tt      | 1e-5    | 0      | 0.005692      | 3.9283   | 2.2203   | 15.5 min|
+---------+---------+--------+---------------+----------+----------+---------+
| ss_cold | 1e-4    | 0      | 0.005683      | 4.3694   | 1.9791   | 7.9 min |
+---------+---------+--------+---------------+----------+----------+---------+
| ff_hot  | 1e-4    | 0      | 0.008904      | 3.4676   | 2.4789   | 6.5 min |
+---------+---------+--------+---------------+----------+----------+---------+

Reltol 1e-4 doubles the CPU of ``full`` and keeps it under the 10 minutes of
the CPU budget at every corner, so the sine was not cut. On the array's
schematic the same pair at tt read 0.0032019 and 0.0032018 LSB and 2.2203 and
2.2201 mW.

``settle``, largest step 0.1 ns:

+---------+---------+-----------+----------------+-------+
| Corner  | reltol  | settle_ns | hold_margin_ns | CPU   |
+=========+=========+===========+================+=======+
| tt      | 1e-5    | 4.047     | 0.4052         | 57 s  |
+---------+---------+-----------+----------------+-------+
| tt      | 1e-6    | 4.046     | 0.4048         | 97 s  |
+---------+---------+-----------+----------------+-------+
| ss_cold | 1e-5    | 5.143     | 0.6554         | 48 s  |
+---------+---------+-----------+----------------+-------+
| ss_cold | 1e-6    | 5.143     | 0.6550         | 77 s  |
+---------+---------+-----------+----------------+-------+
| ff_hot  | 1e-5    | 3.180     | 0.2982         | 50 s  |
+---------+---------+-----------+----------------+-------+
| ff_hot  | 1e-6    | 3.180     | 0.2978         | 83 s  |
+---------+---------+-----------+----------------+-------+

``glitch``:

+---------+---------+-------------+------------+-------+
| Corner  | reltol  | impulse_pvs | latency_ns | CPU   |
+=========+=========+=============+============+=======+
| tt      | 1e-4    | 6.089       | 0.2135     | 14 s  |
+---------+---------+-------------+------------+-------+
| tt      | 1e-5    | 6.107       | 0.2133     | 39 s  |
+---------+---------+-------------+------------+-------+
| ss_cold | 1e-4    | 5.478       | 0.3527     | 21 s  |
+---------+---------+-------------+------------+-------+
| ss_cold | 1e-5    | 5.492       | 0.3527     | 50 s  |
+---------+---------+-------------+------------+-------+
| ff_hot  | 1e-4    | 6.725       | 0.1499     | 18 s  |
+---------+---------+-------------+------------+-------+
| ff_hot  | 1e-5    | 6.746       | 0.1504     | 37 s  |
+---------+---------+-------------+------------+-------+

On the array's schematic the default tolerance read the impulse 2% to 6% low
(5.99 pV s at tt against 6.23 at 1e-4 and 6.25 at 1e-5 and 1e-6).

A ``psrr_tran`` run (2.2 us) takes 19 to 24 min of CPU at 1e-4, against
12 min at 1e-3.
