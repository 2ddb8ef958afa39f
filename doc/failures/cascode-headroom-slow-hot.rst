Cascodes out of saturation when slow and hot
============================================

The first bias set VCN with a thin-oxide diode of W 0.6 L 2 at 15.7 uA. At
that density the diode is strongly inverted and its VGS rises by about 1 mV/K,
while the VGS of the cascodes at 62.75 uA hardly moves with temperature. The
sources' drains followed VCN from 0.41 V at ss_cold to 0.53 V at ss, 85 C,
AVDD 1.62 V with high resistance, where node A only reached 0.72 V. The unary
cascode kept 0.196 V against a vdsat of 0.207 V, so its output resistance
collapsed and the AVDD rejection at full scale fell to 41.7 dB (41.2 to
42.5 dB over three mismatch samples).

VCN now comes from a thick-oxide diode (nfet_g5v0d10v5 W 6 L 4) at the same
15.7 uA, close to its current density of zero temperature coefficient. Its
VGS lies between 1.22 and 1.28 V at every corner and crossing, and it moves
with the process by about as much as the cascodes' VGS, so the sources'
drains stay between 0.38 and 0.43 V. Node A still rises with temperature, so
the cascodes gain room when hot instead of losing it. The gm/ID tables hold no
thick-oxide device, so the diode was sized from a DC sweep of its VGS at
15.7 uA over the eight corners below.

You can repeat the figures with
``signoff sim benches/crossings.toml headroom --corner slow_hot_low_supply
--schematic`` (the headroom bench reads each device's vdsat by its schematic
path) and the same for ``psrr``. They are from the schematic without mismatch.

================================  ==================  ===========  ========
Figure                            Where               First bias   New bias
================================  ==================  ===========  ========
``headroom.cascode_margin_mv``    slow, hot, 1.62 V   -11.6        98.9
``headroom.source_margin_mv``     slow, hot, 1.62 V   237          129
``headroom.vcn_v``                slow, hot, 1.62 V   1.396        1.266
``psrr.avdd_full_db``             slow, hot, 1.62 V   41.7         46.9
``headroom.cascode_margin_mv``    least of eight      -11.6        98.9
``headroom.source_margin_mv``     least of eight      153          129
``headroom.node_a_min_v``         ss_cold             0.683        0.683
``psrr.avdd_full_db``             least of eight      not run      46.9
================================  ==================  ===========  ========

The kit's corners move the thin and the thick oxide together. A thick-oxide
threshold that lands apart from the thin one shifts every source's drain by
the same amount. The margins above allow 49 mV upward before a cascode keeps
less than 50 mV over its vdsat, and 29 mV downward before a source keeps less
than 0.1 V. Such a split corner was not simulated.
