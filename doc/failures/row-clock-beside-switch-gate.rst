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

The tracks now run DB, D, XB, GN, supply, X, GP, DT, CK, CKB. No clock track
lies beside a switch gate or a latch node, and each of these has as a
neighbour the supply, its own driver node, or a data track that moves in the
direction of the level that it holds, so a data change at the rising edge
pushes a held node further into its state.
