Unary cells low against the binary sources
==========================================

The first drawing of the unary array ran AVSS on a 0.4 um metal 1 rail along
each unit row, with one via to each metal 2 strap over the three tap strips
and a single AVSS label. With every unit at 3.922 uA, Magic's resistance
extraction of that rail (``make rails`` on the drawing of commit 4b5a427) puts
the unit sources 1.21 to 2.00 mV above the label, 0.78 mV apart. The binary
sources were still a schematic on an ideal ground, so every unary cell carried
about 1.3% less current than sixteen binary units. Composed from the rail
alone, the ramp read 0.231 LSB of DNL and 0.216 LSB of INL. The ramp bench
simulated with the array's resistance extracted (``benches/rails.toml``, tt, no
mismatch) read 0.236 and 0.223 LSB. The sign-off never saw it, because it
extracts capacitance only.

AVSS is now a metal 3 mesh. A via stack joins each unit row's metal 1 rail to
a 1.5 um metal 3 stripe at every unit column. The stripes end on a metal 3 frame
over the tap ring, labelled AVSS on all four sides. The binary sources are
drawn from the array's own unit cell on the same kind of mesh. The 271 unit
sources now lie within 0.044 mV of each other, and the rail alone moves the
ramp by under 0.005 LSB.
