Narrow binary switch out of cascode headroom
============================================

The binary switches were first scaled exactly with their current (W 3, 1.5,
0.75 and 0.42). At the least width of the device the 1 LSB switch has a
higher threshold, so its VGS at 3.92 uA exceeded the unary switch's and node B
sat lower. ``headroom`` read 26 mV of cascode margin over vdsat for the 1 LSB
cell at slow_hot_low_supply (design rule at least 50 mV, 98.9 mV with the
W 6 switches) and node B at 0.59 V at ss_cold.

Bits 0 and 1 now use W 0.75 and 1, wider than their current asks. The least
cascode margin is 79.8 mV at slow_hot_low_supply, now in the 4 LSB cell, and
the lowest node A or B is 0.652 V at ss_cold (``make crossings``, headroom on
the schematics).
