Clock track beside a switch gate
================================

The first drawing of the switching row gave each driver net its own metal 2
track, in the order CK, supply, CKB, GN, X, XB, GP, DB, DT, D. CKB ran beside
GN over the whole height of the driver. At each rising edge of CLK the falling
CKB pulled every high GN down by about 25 mV, node A followed it down and came
back through the switch, and VOUT kicked by 8 mV at code 255, where 19 cells
hold GN high. ``settle`` read 10.3 ns at every corner (4.1 to 5.1 ns with the
schematic row), because the kick 10 ns after the step left the band of half an
LSB.

The tracks now run CK, CKB, supply, GN, X, XB, GP, DB, DT, D, so the clock
tracks lie next to the gate contacts, no clock stub crosses a switch gate or
latch node, and GN runs between the supply and X. ``settle`` reads 4.2, 5.3
and 3.4 ns at tt, ss_cold and ff_hot on the extracted row. Any bump on the
high switch gate moves node A, whichever way it goes, so a gate beside a data
track still kicks VOUT when the data changes at a rising edge. Three quiet
tracks (the supply, X and XB) cannot flank both gates, and with GP beside DB a
cell whose data rises kicks VOUT by about 7 mV for 19 cells, as a doublet that
returns before the falling edge. An order that flanked GP with DT and D and GN
with DB read the same kick on both gates, so the order above was kept. The
kick of about 1 mV at a rising edge without a data change comes from the latch
nodes, which move by 30 to 70 mV as the latch closes, and it did not change
with the track order.
