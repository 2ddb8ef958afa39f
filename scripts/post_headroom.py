#!/usr/bin/env python3
"""Cascode and source headroom of the headroom bench"""

import sys

from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.headroom import headroom, operating_point, read_operating_point

CODES = (0, 128, 255)


def main():
    folder = run_folder()
    points = []
    for code in CODES:
        point = operating_point(read_operating_point(folder, code), code)
        points.append(point)

        # report the code's worst cell
        cascode = min(point.cells, key=lambda cell: cell.cascode_margin)
        source = min(point.cells, key=lambda cell: cell.source_margin)
        node_a = min(point.cells, key=lambda cell: cell.node_a)
        print(f"code {code}: VBN {point.vbn:.3f} V, VCN {point.vcn:.3f} V, "
              f"OUTP {point.outp:.3f} V, OUTN {point.outn:.3f} V")
        print(f"code {code}: cascode {cascode.cell} vds {cascode.cascode_vds:.3f} V, "
              f"vdsat {cascode.cascode_vdsat:.3f} V; source {source.cell} vds {source.source_vds:.3f} V, "
              f"vdsat {source.source_vdsat:.3f} V; node A {node_a.node_a:.3f} V at {node_a.cell}")

    result = headroom(points)
    print(f"least cascode margin at code {result.cascode_worst[0]}, cell {result.cascode_worst[1]}; "
          f"least source margin at code {result.source_worst[0]}, cell {result.source_worst[1]}")
    figure("cascode_margin_mv", result.cascode_margin * 1e3)
    figure("source_margin_mv", result.source_margin * 1e3)
    figure("node_a_min_v", result.node_a_min)
    figure("vcn_v", result.vcn)
    figure("vbn_v", result.vbn)
    figure("out_drop_v", result.out_drop)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
