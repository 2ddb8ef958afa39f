#!/usr/bin/env python3
# Switching row
#
# Drawn in the unary array's x coordinates, y = 0 at the row's bottom edge,
# so each A_k and B_k label gives the x at which the source wire lands.

import argparse
import itertools
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "layout"))

import binary_sources  # noqa: E402
import unary_array as array  # noqa: E402
from dac8 import MeasureError  # noqa: E402
from unary_array import (DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, NPC,  # noqa: E402
                         NSDM, POLY, PSDM, TAP, VIA, VIA2, box, cuts)

NWELL = (64, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)

# Slot and track grid in um, x from the slot's centre. The clock tracks lie at the left, next
# to the gate contacts, so no clock stub crosses a switch gate or latch node, and neither
# phase runs beside one. With CKB beside GN, every high GN dipped at each rising edge of CLK
# and kicked VOUT by 8 mV.
CELL_PITCH = 4.3
TRACK_PITCH = 0.42
TRACKS = {"CK": 0, "CKB": 1, "AVSS": 2, "AVDD": 2, "GN": 3, "X": 4, "XB": 5, "GP": 6, "DB": 7, "DT": 8, "D": 9,
          "N1": 4, "CLK": 9}

# Driver chains: gate pitch, channel length, left diffusion edge of each chain
GATE_PITCH = 0.8
GATE_LENGTH = 0.15
REGION = GATE_PITCH - GATE_LENGTH
NMOS_LEFT = -1.0
PMOS_LEFT = -0.9

# Switch pair: gate W, gate centres at +-GATE_X, source and drain width, side taps and gate pads
SWITCH_W = 6.0
SWITCH_BOTTOM = 0.7
STRIPE_GAP = 0.27
GATE_X = 0.22
SD_WIDTH = 0.29
SIDE_TAP = (0.9, 1.3)
SIDE_TAP_TOP = 6.8
PAD_Y = 7.245

# Rows in y, bottom edge at 0
PTAP_ROW = (7.75, 8.15)
AVSS_RAIL = (7.7, 8.2)
NMOS_BOTTOM = 8.45
CK_TRUNK = (16.2, 16.7)
CKB_TRUNK = (18.7, 19.2)
IMPLANT_SPLIT = 17.4
NWELL_BOTTOM = 17.45
PMOS_BOTTOM = 17.65
NTAP_ROW = (26.65, 27.05)
AVDD_RAIL = (26.6, 27.1)
TOP = 27.6

# OUTN and OUTP on met4, the via stacks at the top of the switch jumpers
OUTN_TRACK = (1.0, 3.2)
OUTP_TRACK = (3.8, 6.0)
JUMPER_TOP = 5.3
RISER_OFFSET = 1.0
RISER_HALF = 0.6

# Driver chains from the bottom: source/drain nodes (None is an uncontacted stack node) and (gate, W)
DRIVER_NMOS = (("GP", "AVSS", "DB", "XB", None, "AVSS", "DT", "X", None, "AVSS", "GN"),
               (("X", 0.5), ("D", 0.42), ("CKB", 0.42), ("CK", 0.42), ("X", 0.42), ("DB", 0.42),
                ("CKB", 0.42), ("CK", 0.42), ("XB", 0.42), ("XB", 0.5)))
DRIVER_PMOS = (("GP", "AVDD", "DB", "XB", None, "AVDD", "DT", "X", None, "AVDD", "GN"),
               (("X", 2.0), ("D", 0.84), ("CK", 0.84), ("CKB", 0.42), ("X", 0.42), ("DB", 0.84),
                ("CK", 0.84), ("CKB", 0.42), ("XB", 0.42), ("XB", 2.0)))
BUFFER_NMOS = (("N1", "AVSS", "CK", "AVSS", "CKB", "AVSS"),
               (("CLK", 0.84), ("N1", 2.0), ("N1", 2.0), ("CLK", 2.0), ("CLK", 2.0)))
BUFFER_PMOS = (("N1", "AVDD", "CK", "AVDD", "CK", "AVDD", "CKB", "AVDD", "CKB", "AVDD"),
               (("CLK", 1.68),) + (("N1", 2.0),) * 4 + (("CLK", 2.0),) * 4)

BINARY_W = (0.75, 1.0, 1.5, 3.0)

# The dummy gate's drain and source sit at AVSS, so it inverts from 0.5 V on the gate while the
# switch inverts only near its crossing point. Half the missing switch width gives the unary load.
DUMMY_SHARE = 0.5

# half length of the met1 on an array cascode's drain, where each A_k is labelled
DRAIN_HALF = 7.9

SOURCE_PINS = tuple(f"A_{index}" for index in range(16)) + tuple(f"B_{bit}" for bit in range(4))
SOURCE_PIN = re.compile(r"^[AB]_\d+$")


def track_x(net):
    return (TRACKS[net] - 4.5) * TRACK_PITCH


def stack(cell, x, y):
    """mcon and via1 on one met1 pad."""
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, MET1, x - 0.17, y - 0.13, x + 0.17, y + 0.13)
    box(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def chain(cell, left, bottom, nodes, gates, pmos, taps):
    """One diffusion chain of horizontal gates, each terminal stubbed to its net's track.

    Gate contacts clear the diffusion by 0.19 um (0.235 um for p). Each device's diffusion reaches only half-way
    into a shared region, so a wider neighbour never runs under a narrower gate's poly end.
    """
    pad_x = left - (0.32 if pmos else 0.275)
    widths = [width for _, width in gates]
    for index, (net, width) in enumerate(gates):
        y = bottom + REGION + GATE_LENGTH / 2 + index * GATE_PITCH
        below = REGION if index == 0 else REGION / 2
        above = REGION if index == len(gates) - 1 else REGION / 2
        box(cell, DIFF, left, y - GATE_LENGTH / 2 - below, left + width, y + GATE_LENGTH / 2 + above)

        # contact the gate on the left and run it to its track on met1
        box(cell, POLY, pad_x - 0.165, y - 0.075, left + width + 0.13, y + 0.075)
        box(cell, POLY, pad_x - 0.165, y - 0.135, pad_x + 0.165, y + 0.135)
        box(cell, LICON, pad_x - 0.085, y - 0.085, pad_x + 0.085, y + 0.085)
        box(cell, NPC, pad_x - 0.185, y - 0.185, pad_x + 0.185, y + 0.185)
        box(cell, LI, pad_x - 0.175, y - 0.085, pad_x + 0.175, y + 0.085)
        box(cell, MCON, pad_x - 0.085, y - 0.085, pad_x + 0.085, y + 0.085)
        x = track_x(net)
        box(cell, MET1, min(pad_x, x) - 0.17, y - 0.13, max(pad_x, x) + 0.17, y + 0.13)
        box(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        taps.setdefault(net, []).append(y)

    # contact every source and drain but the stack nodes, and stub it to its track on li
    for index, net in enumerate(nodes):
        if net is None:
            continue
        y = bottom + REGION / 2 + index * GATE_PITCH
        width = min(widths[max(index - 1, 0)], widths[min(index, len(widths) - 1)])
        cuts(cell, LICON, left + 0.04, y - 0.085, left + width - 0.04, y + 0.085, 0.17, 0.34)
        count = int((width - 0.25) / 0.34 + 1e-9) + 1
        first = left + 0.04 + (width - 0.08 - (count - 1) * 0.34 - 0.17) / 2
        x = track_x(net)
        box(cell, LI, min(first - 0.08, x - 0.085), y - 0.085,
            max(first + (count - 1) * 0.34 + 0.25, x + 0.085), y + 0.085)
        stack(cell, x, y)
        taps.setdefault(net, []).append(y)


def tracks(cell, taps, ends):
    """Met2 track of every net from its lowest to its highest tap, widened only at the vias."""
    for net, ys in taps.items():
        x = track_x(net)
        low, high = min(ys + ends.get(net, [])), max(ys + ends.get(net, []))
        box(cell, MET2, x - 0.07, low - 0.16, x + 0.07, high + 0.16)
        for y in ys + ends.get(net, []):
            box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def driver_tiers(cell, nmos, pmos):
    """Both chains and the tracks that join them to the rails and trunks; returns the taps."""
    taps = {}
    chain(cell, NMOS_LEFT, NMOS_BOTTOM, *nmos, False, taps)
    chain(cell, PMOS_LEFT, PMOS_BOTTOM, *pmos, True, taps)
    rail_avss, rail_avdd = sum(AVSS_RAIL) / 2, sum(AVDD_RAIL) / 2
    box(cell, VIA, track_x("AVSS") - 0.075, rail_avss - 0.075, track_x("AVSS") + 0.075, rail_avss + 0.075)
    box(cell, VIA, track_x("AVDD") - 0.075, rail_avdd - 0.075, track_x("AVDD") + 0.075, rail_avdd + 0.075)

    # drop each clock phase onto its met3 trunk
    for net, trunk in (("CK", CK_TRUNK), ("CKB", CKB_TRUNK)):
        x, y = track_x(net), sum(trunk) / 2
        box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return taps, {"AVSS": [rail_avss], "AVDD": [rail_avdd], "CK": [sum(CK_TRUNK) / 2],
                  "CKB": [sum(CKB_TRUNK) / 2]}


def switch_column(cell, x, bottom, top):
    """Vertical column of diffusion contacts on li."""
    cuts(cell, LICON, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06, 0.17, 0.34)
    count = int((top - bottom - 0.29) / 0.34 + 1e-9) + 1
    first = bottom + 0.06 + (top - bottom - 0.12 - (count - 1) * 0.34 - 0.17) / 2
    box(cell, LI, x - 0.085, first - 0.08, x + 0.085, first + (count - 1) * 0.34 + 0.25)
    return first, first + (count - 1) * 0.34 + 0.17


def steering_cell(name, width):
    """Latch driver and switch pair with a switch W of width, origin at the slot centre on the bottom edge.

    The switches sit at the bottom, so node A leaves the bottom edge straight from their common source, and
    the driver's nfet and pfet chains stand above them with every net on its own met2 track.
    """
    cell = gdstk.Cell(name)
    active_top = SWITCH_BOTTOM + width
    outer = GATE_X + GATE_LENGTH / 2 + SD_WIDTH

    # draw the active stripe and, in a binary cell, the dummy stripe under the same gates
    box(cell, DIFF, -outer, SWITCH_BOTTOM, outer, active_top)
    dummy = width < SWITCH_W
    if dummy:
        dummy_bottom = active_top + STRIPE_GAP
        dummy_top = dummy_bottom + round(DUMMY_SHARE * (SWITCH_W - width), 2)
        box(cell, DIFF, -outer, dummy_bottom, outer, dummy_top)
    box(cell, NSDM, -0.775, SWITCH_BOTTOM - 0.125, 0.775, SWITCH_BOTTOM + SWITCH_W + STRIPE_GAP + 0.125)

    # run both gates up to their pads under the GN and GP tracks
    for side, net in ((-1, "GN"), (1, "GP")):
        x0, x1 = sorted((side * (GATE_X - GATE_LENGTH / 2), side * (GATE_X + GATE_LENGTH / 2)))
        box(cell, POLY, x0, SWITCH_BOTTOM - 0.13, x1, PAD_Y + 0.135)
        pad = track_x(net)
        box(cell, POLY, min(pad - 0.165, x0), PAD_Y - 0.135, max(pad + 0.165, x1), PAD_Y + 0.135)
        box(cell, LICON, pad - 0.085, PAD_Y - 0.085, pad + 0.085, PAD_Y + 0.085)
        box(cell, NPC, pad - 0.185, PAD_Y - 0.185, pad + 0.185, PAD_Y + 0.185)
        box(cell, LI, pad - 0.175, PAD_Y - 0.085, pad + 0.175, PAD_Y + 0.085)
        stack(cell, pad, PAD_Y)

    # contact OUTN, A and OUTP over the active stripe on li and met1
    columns = (-(GATE_X + GATE_LENGTH / 2 + SD_WIDTH / 2), 0.0, GATE_X + GATE_LENGTH / 2 + SD_WIDTH / 2)
    for x in columns:
        first, last = switch_column(cell, x, SWITCH_BOTTOM, active_top)
        cuts(cell, MCON, x - 0.085, first, x + 0.085, last, 0.17, 0.5)
        half = 0.115 if x == 0 else 0.13
        box(cell, MET1, x - half, 0.0 if x == 0 else SWITCH_BOTTOM + 0.05, x + half, active_top - 0.05)

    # tie the dummy stripe's three regions to the side taps on li
    if dummy:
        for x in columns:
            switch_column(cell, x, dummy_bottom, dummy_top)
        middle = (dummy_bottom + dummy_top) / 2
        box(cell, LI, -SIDE_TAP[1] + 0.115, middle - 0.1, SIDE_TAP[1] - 0.115, middle + 0.1)

    # tap the substrate beside the switches and strap the taps to the AVSS rail. The taps stop short of
    # the gate pads, whose poly contacts must clear any diffusion or tap by 0.19 um.
    for side in (-1, 1):
        x0, x1 = sorted((side * SIDE_TAP[0], side * SIDE_TAP[1]))
        box(cell, TAP, x0, SWITCH_BOTTOM, x1, SIDE_TAP_TOP)
        box(cell, PSDM, x0 - 0.125, SWITCH_BOTTOM - 0.125, x1 + 0.125, SIDE_TAP_TOP + 0.125)
        middle = (x0 + x1) / 2
        for layer in (LICON, MCON):
            cuts(cell, layer, middle - 0.085, SWITCH_BOTTOM + 0.12, middle + 0.085, SIDE_TAP_TOP - 0.12, 0.17, 0.5)
        box(cell, LI, middle - 0.085, SWITCH_BOTTOM + 0.04, middle + 0.085, SIDE_TAP_TOP - 0.04)
        box(cell, MET1, middle - 0.115, SWITCH_BOTTOM + 0.04, middle + 0.115, AVSS_RAIL[0] + 0.1)

    # jump OUTN and OUTP up on met2 and stack each onto its met4 track
    for x, track in ((columns[0], OUTN_TRACK), (columns[2], OUTP_TRACK)):
        via_y = SWITCH_BOTTOM + 0.21
        box(cell, VIA, x - 0.075, via_y - 0.075, x + 0.075, via_y + 0.075)
        box(cell, MET2, x - 0.13, SWITCH_BOTTOM + 0.05, x + 0.13, JUMPER_TOP)
        y = sum(track) / 2
        box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # draw the driver above. GP's track runs on to the top of GN's, so that both switch gates carry the
    # same length of wire and cross at the driver's designed point.
    taps, ends = driver_tiers(cell, DRIVER_NMOS, DRIVER_PMOS)
    ends.update({"GN": [PAD_Y], "GP": [PAD_Y, max(taps["GN"])], "D": [TOP - 0.16]})
    tracks(cell, taps, ends)
    return cell


def clock_cell():
    """Clock buffer in one slot, its CK and CKB on the steering cells' tracks."""
    cell = gdstk.Cell("clock_slot")
    taps, ends = driver_tiers(cell, BUFFER_NMOS, BUFFER_PMOS)
    ends["CLK"] = [TOP - 0.16]
    tracks(cell, taps, ends)
    return cell


def distance(x, span):
    return max(0.0, span[0] - x, x - span[1])


def nearest(positions, sources):
    """Assign sources to positions for the least total distance, ties in source order."""
    best = min(itertools.permutations(range(len(sources))),
               key=lambda order: sum(distance(positions[slot], sources[index][1]) for index, slot in enumerate(order)))
    return {sources[index][0]: positions[slot] for index, slot in enumerate(best)}


def placement():
    """x of every steering cell by port (A_k, B_k) and of the clock buffer, in the array's coordinates.

    Each array column's four cells stand over that column and the binary cells over the binary block. The
    clock buffer takes the middle slot of column 2, and the end cells stand equally far from it, so CK and
    CKB reach both ends through the same length of trunk.
    """
    centres = [array.slot_origin(column)[0] for column in range(array.SIDE)]
    buffer_x = centres[2]
    columns = {column: [(f"A_{index}", (centres[column] - DRAIN_HALF, centres[column] + DRAIN_HALF))
                        for index, slot in enumerate(array.ORDER) if slot % array.SIDE == column]
               for column in range(array.SIDE)}
    binary_x = binary_sources.beside_array()[0][0][0]
    bits = [(f"B_{bit}", (binary_x - width / 2 + 0.1, binary_x + width / 2 - 0.1))
            for bit, width in enumerate(binary_sources.CASCODE_WIDTHS)]

    # the left end cell at the end of column 0's cascode, the right end as far the other side of the buffer
    left = centres[0] - DRAIN_HALF
    right = 2 * buffer_x - left
    slots = {0: [left + step * CELL_PITCH for step in range(4)],
             1: [centres[1] + (step - 1.5) * CELL_PITCH for step in range(4)],
             2: [buffer_x + step * CELL_PITCH for step in (-2, -1, 1, 2)],
             3: [centres[3] + (step - 1.5) * CELL_PITCH for step in range(4)],
             "binary": [right + (step - 3) * CELL_PITCH for step in range(4)]}
    _, block = array.ring_edges(binary_sources.block_bounds())
    block_left = binary_x + block[0]
    if slots["binary"][0] < block_left:
        raise SystemExit(f"binary cell at {slots['binary'][0]:.2f} um lies left of the block at {block_left:.2f} um")
    cells = {}
    for column in range(array.SIDE):
        cells.update(nearest(slots[column], columns[column]))
    cells.update(nearest(slots["binary"], bits))
    return cells, buffer_x


def build(path):
    library = gdstk.Library("dac8", unit=1e-6, precision=1e-9)
    unary = steering_cell("steering_w6", SWITCH_W)
    binary = [steering_cell(f"steering_w{width:g}".replace(".", "p"), width) for width in BINARY_W]
    buffer = clock_cell()
    top = gdstk.Cell("switch_row")
    for cell in [unary, *binary, buffer, top]:
        library.add(cell)

    # place the steering cells over their sources and the buffer at the centre
    cells, buffer_x = placement()
    for port, x in cells.items():
        kind, index = port.split("_")
        top.add(gdstk.Reference(unary if kind == "A" else binary[int(index)], (x, 0.0)))
    top.add(gdstk.Reference(buffer, (buffer_x, 0.0)))
    left, right = min(cells.values()), max(cells.values())
    edge_left, edge_right = left - CELL_PITCH / 2 - 0.4, right + CELL_PITCH / 2 + 0.4

    # label A_k and B_k at the bottom edge and the data inputs at the top
    for port, x in cells.items():
        kind, index = port.split("_")
        top.add(gdstk.Label(port, (x, 0.2), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
        data = f"UNARY_{index}" if kind == "A" else f"BIN_{index}"
        top.add(gdstk.Label(data, (x + track_x("D"), TOP - 0.1), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    top.add(gdstk.Label("CLK", (buffer_x + track_x("CLK"), TOP - 0.1), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    # run the substrate taps and AVSS rail, the n-well taps and AVDD rail
    for row, rail, implant, net in ((PTAP_ROW, AVSS_RAIL, PSDM, "AVSS"), (NTAP_ROW, AVDD_RAIL, NSDM, "AVDD")):
        box(top, TAP, edge_left, row[0], edge_right, row[1])
        box(top, implant, edge_left - 0.125, row[0] - 0.125, edge_right + 0.125, row[1] + 0.125)
        middle = sum(row) / 2
        cuts(top, LICON, edge_left + 0.12, middle - 0.085, edge_right - 0.12, middle + 0.085, 0.17, 0.5)
        box(top, LI, edge_left + 0.05, middle - 0.085, edge_right - 0.05, middle + 0.085)
        cuts(top, MCON, edge_left + 0.12, middle - 0.085, edge_right - 0.12, middle + 0.085, 0.17, 1.0)
        box(top, MET1, edge_left, rail[0], edge_right, rail[1])
        for x in (edge_left + 0.2, edge_right - 0.2):
            top.add(gdstk.Label(net, (x, sum(rail) / 2), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
    box(top, NSDM, edge_left - 0.125, PTAP_ROW[1] + 0.125, edge_right + 0.125, IMPLANT_SPLIT)
    box(top, PSDM, edge_left - 0.125, IMPLANT_SPLIT, edge_right + 0.125, NTAP_ROW[0] - 0.125)
    box(top, NWELL, edge_left - 0.3, NWELL_BOTTOM, edge_right + 0.3, NTAP_ROW[1] + 0.3)

    # run CK and CKB from end cell to end cell, the buffer half-way
    for net, trunk in (("CK", CK_TRUNK), ("CKB", CKB_TRUNK)):
        x = track_x(net)
        box(top, MET3, left + x - 0.25, trunk[0], right + x + 0.25, trunk[1])
        top.add(gdstk.Label(net, (buffer_x + x, sum(trunk) / 2), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # run OUTN and OUTP along the row and up over the buffer, OUTN under OUTP's track on met3
    for net, track, side in (("OUTN", OUTN_TRACK, -1), ("OUTP", OUTP_TRACK, 1)):
        box(top, MET4, edge_left, track[0], edge_right, track[1])
        x = buffer_x + side * RISER_OFFSET
        top.add(gdstk.Label(net, (x, TOP - 0.3), layer=MET4_LABEL[0], texttype=MET4_LABEL[1]))
    x = buffer_x - RISER_OFFSET
    box(top, MET4, x - RISER_HALF, OUTN_TRACK[0], x + RISER_HALF, OUTP_TRACK[0] - 0.3)
    box(top, MET4, x - RISER_HALF, OUTP_TRACK[1] + 0.3, x + RISER_HALF, TOP)
    box(top, MET3, x - 0.5, OUTP_TRACK[0] - 0.9, x + 0.5, OUTP_TRACK[1] + 0.9)
    for y in (OUTP_TRACK[0] - 0.8, OUTP_TRACK[1] + 0.4):
        cuts(top, VIA3, x - 0.4, y, x + 0.4, y + 0.4, 0.2, 0.4)
    x = buffer_x + RISER_OFFSET
    box(top, MET4, x - RISER_HALF, OUTP_TRACK[0], x + RISER_HALF, TOP)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}: {len(cells)} steering cells at {CELL_PITCH} um, clock buffer at x {buffer_x:.2f} um, "
          f"{edge_right - edge_left:.2f} x {TOP:.2f} um")
    for port, x in sorted(cells.items(), key=lambda item: item[1]):
        print(f"  {port:5s} x {x:7.2f} um")
    for net in ("CK", "CKB"):
        left_arm, right_arm, _ = clock_arms(path, net)
        print(f"{net} trunk from the buffer to the end cells: {left_arm:.2f} um left, {right_arm:.2f} um right")


def read_top(path):
    """The top cell switch_row of a GDS file."""
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    top = next((cell for cell in library.top_level() if cell.name == "switch_row"), None)
    if top is None:
        raise MeasureError(f"{path} has no top cell switch_row")
    return top


def source_pins(path):
    """Position of every A_k and B_k label of the drawn row, each exactly once."""
    pins = {}
    for label in read_top(path).labels:
        if SOURCE_PIN.match(label.text):
            if label.text in pins or label.text not in SOURCE_PINS:
                raise MeasureError(f"label {label.text} at {tuple(label.origin)} is repeated or not a source pin")
            pins[label.text] = tuple(label.origin)
    missing = [name for name in SOURCE_PINS if name not in pins]
    if missing:
        raise MeasureError(f"{path} has no label {', '.join(missing)}")
    return pins


def clock_arms(path, net="CK"):
    """Trunk length from the buffer's tap, where the net is labelled on met3, to the outermost via2 on each side."""
    top = read_top(path)
    labels = [label for label in top.labels if label.text == net and (label.layer, label.texttype) == MET3_LABEL]
    if len(labels) != 1:
        raise MeasureError(f"{path} has {len(labels)} {net} labels on met3, not one")
    x, y = labels[0].origin
    trunks = [polygon for polygon in top.get_polygons(layer=MET3[0], datatype=MET3[1]) if polygon.contain((x, y))]
    if len(trunks) != 1:
        raise MeasureError(f"the {net} label at ({x:.3f}, {y:.3f}) lies on {len(trunks)} met3 shapes, not one")
    (left, bottom), (right, top_y) = trunks[0].bounding_box()
    taps = sorted((low[0] + high[0]) / 2 for low, high in
                  (via.bounding_box() for via in top.get_polygons(layer=VIA2[0], datatype=VIA2[1]))
                  if left <= low[0] and high[0] <= right and bottom <= low[1] and high[1] <= top_y)
    if not taps or taps[0] >= x or taps[-1] <= x:
        raise MeasureError(f"the {net} trunk has no via2 on one side of its label at x {x:.3f}")
    return x - taps[0], taps[-1] - x, taps


def main():
    parser = argparse.ArgumentParser(description="Draw the switching row")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "switch_row.gds")
    arguments = parser.parse_args()
    build(arguments.out)


if __name__ == "__main__":
    main()
