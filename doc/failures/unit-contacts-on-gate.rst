Unit drains open in the first array drawing
===========================================

The first GDS of ``unary_array`` failed LVS. Every unit drain was a net of its
own, and the cascodes were extracted at W 21.5 L 0.975 in place of W 16 L 1.
The contact helper of ``layout/unary_array.py`` takes a box as x0, y0, x1, y1,
but the unit's source and drain contact columns were passed as x0, x1, y0, y1.
The contacts then fell across the channel and below the unit, and those of the
lowest unit row of each cell reached into the cascode beneath it. The
columns are now passed as boxes, and ``signoff extract`` matches all 340
devices.
