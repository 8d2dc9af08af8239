#!/usr/bin/env python3
import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

# SIZES
CTLE_UNITS = 8                  # input units a side
CTLE_TAIL_UNITS = 8             # tail units a side
FOLLOWER_PAIRS = 4
FOLLOWER_UNITS = 8              # follower units a side
FOLLOWER_TAIL_UNITS = 8         # follower tail units a side

INPUT_PITCH = 7.4               # input pair columns, tight for a short base bus
PITCH = 9.0                     # every other row, room for the tail resistor
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.4
TRACK_OFFSET = 1.0              # first track centre beyond the unit's edge
BUS_GAP = 3.0                   # between the p and n buses of a pair, against coupling
INPUT_WIDTH = 1.0               # Metal5 input route
TRUNK_WIDTH = 1.0
ROW_GAP = 1.5
VTERM_WIDTH = 2.0

TERMINATION = (10.0, 1.67)      # rppd w, l
SERIES_DEGENERATION = (10.0, 1.59)
RC_DEGENERATION = (2.0, 1.74)
RC_CAP = 18.3
LOAD = (6.0, 1.87)
TAIL_RESISTOR = (1.0, 1.5)
FOLLOWER_TAIL_RESISTOR = (8.0, 3.6)
VTERM_TOP = (2.0, 4.36)
VTERM_BOTTOM = (2.0, 14.4)
DECOUPLING_CAPS = 4
DECOUPLING_CAP = 60.0

# npn13G2 fixed cell, its own coordinates
NPN_TOP = 3.78
NPN_BOTTOM = -3.33
NPN_HALF_WIDTH = 3.35
COLLECTOR_Y = 1.01
BASE_Y = -1.26

LAYERS = {
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = ["V1", "V2", "V3", "V4", "TV1"]

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# KIT CELLS
def kit_pcells(path):
    python = PDK / "libs.tech/klayout/python"
    sys.path += [str(python), str(python / "pycell4klayout-api/source/python")]
    # The kit's PCell library writes each preprocessed module to the temp folder under a fixed
    # name and removes it after loading, so two drawings at once (a fault's copy beside the
    # product's) would load each other's half-written files: each drawing gets its own folder.
    private = tempfile.mkdtemp(prefix="rx_frontend_pcells_")
    tempfile.tempdir = private
    try:
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)

    def tag(value):
        return f"{value:g}".replace(".", "p")

    layout = db.Layout()
    layout.dbu = 0.001
    made = {}
    resistors = {TERMINATION, SERIES_DEGENERATION, RC_DEGENERATION, LOAD, TAIL_RESISTOR,
                 FOLLOWER_TAIL_RESISTOR, VTERM_TOP, VTERM_BOTTOM}
    for width, length in sorted(resistors):
        variant = layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "b": "0"})
        cell = layout.create_cell(f"rppd_w{tag(width)}_l{tag(length)}")
        cell.copy_tree(variant)
        made[("rppd", width, length)] = cell.name
    for side in (RC_CAP, DECOUPLING_CAP):
        variant = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
        cell = layout.create_cell(f"cmim_w{tag(side)}")
        cell.copy_tree(variant)
        made[("cmim", side)] = cell.name
    top = layout.create_cell("pcells")
    for name in made.values():
        top.insert(db.CellInstArray(layout.cell(name).cell_index(), db.Trans()))
    layout.write(str(path))
    return made


class Drawing:
    def __init__(self, library, cell):
        self.library = library
        self.cell = cell
        self.kit = {c.name: c for c in library.cells}
        self.trunks = {}
        self.notes = []

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=number, datatype=datatype))

    def place(self, name, x, y, flip=False, mirror=False):
        rotation = 3.141592653589793 if mirror else 0
        self.cell.add(gdstk.Reference(self.kit[name], (x, y), rotation=rotation,
                                      x_reflection=flip != mirror))

    def stack(self, x, y, low, high, pad=0.5):
        # TopVia1 takes larger pads than the lower cuts
        for level in range(METALS.index(low), METALS.index(high)):
            lower, upper = METALS[level], METALS[level + 1]
            if upper == "TM1":
                self.square(lower, x, y, 1.0)
                self.square("TV1", x, y, 0.42)
                self.square("TM1", x, y, 1.8)
            else:
                self.square(lower, x, y, pad)
                self.square(CUTS[level], x, y, 0.19)
                self.square(upper, x, y, pad)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vertical(self, layer, x, y0, y1, width=0.5):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, layer, y, x0, x1, width=TRACK_WIDTH):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def label(self, layer, text, x, y, size=0.5):
        number, _ = LAYERS[layer]
        self.square_on(number, 2, x, y, size)
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=25))

    def square_on(self, number, datatype, x, y, size):
        self.cell.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2),
                                      layer=number, datatype=datatype))

    def track(self, net, y, x0, x1):
        self.horizontal("M3", y, x0, x1)

    def tap_trunk(self, net, x, y):
        self.trunks.setdefault((net, x), []).append(y)
        self.stack(x, y, "M3", "M4")


# ROW OF UNITS
def unit_columns(count, pitch):
    return [(index - (count - 1) / 2) * pitch for index in range(count)]


def interleave(count):
    # ABBA along the row, so both sides share one centroid
    return ["p" if index % 4 in (0, 3) else "n" for index in range(count)]


def track_y(y0, flip, side, order):
    sign = -1 if flip else 1
    if side == "collector":
        return y0 + sign * (NPN_TOP + TRACK_OFFSET + order * TRACK_PITCH)
    return y0 - sign * (-NPN_BOTTOM + TRACK_OFFSET + order * TRACK_PITCH)


def draw_units(drawing, y0, flip, columns, sides, collector, emitter, base, tracks):
    """tracks: net -> world y; emitter None puts a tail resistor on the unit's emitter."""
    sign = -1 if flip else 1
    resistor = drawing.resistors[("rppd",) + TAIL_RESISTOR]
    for x, side in zip(columns, sides):
        drawing.place("npn13G2", x, y0, flip=flip)

        # collector, Metal1 strap
        y_track = tracks[collector[side]]
        drawing.rect("M1", x - 0.9, y0 + sign * COLLECTOR_Y, x - 0.4, y_track)
        drawing.stack(x - 0.65, y_track, "M1", "M3")

        # base, Metal1 strap
        # Off centre, and on the other side in a flipped row, so that facing rows do not short
        # their straps where they share the base buses.
        strap_x = x - 0.45 * sign
        y_track = tracks[base[side]]
        drawing.rect("M1", strap_x - 0.2, y0 + sign * BASE_Y, strap_x + 0.2, y_track)
        drawing.stack(strap_x, y_track, "M1", "M3")

        # emitter, Metal2 strap or tail resistor
        if emitter is not None:
            y_track = tracks[emitter[side]]
            drawing.rect("M2", x + 0.4, y0, x + 0.9, y_track)
            drawing.stack(x + 0.65, y_track, "M2", "M3")
        else:
            assert not flip
            body_x, body_y = x + 4.0, y0 - 1.78
            drawing.place(resistor, body_x, body_y)
            drawing.rect("M2", x + 0.4, y0 - 0.3, x + 4.75, y0 + 0.3)
            drawing.stack(x + 4.5, y0, "M1", "M2")
            y_track = tracks["vss"]
            drawing.rect("M1", x + 4.25, body_y - 0.43, x + 4.75, y_track)
            drawing.stack(x + 4.5, y_track, "M1", "M3")


def resistor_terminals(size, y):
    return (y - 0.28, y + size[1] + 0.28)


def draw_resistor(drawing, size, x, y, top, bottom):
    """x, y: lower left of the body. top, bottom: (x of the drop, track y)."""
    drawing.place(drawing.resistors[("rppd",) + size], x, y)
    low, high = resistor_terminals(size, y)
    for (drop_x, drop_y), terminal_y in ((top, high), (bottom, low)):
        if drop_y is None:
            continue
        drawing.stack(drop_x, terminal_y, "M1", "M2")
        drawing.vertical("M2", drop_x, terminal_y, drop_y)
        drawing.stack(drop_x, drop_y, "M2", "M3")


# FLOOR PLAN
def build(gds_path):
    build_dir = Path(gds_path).parent
    build_dir.mkdir(parents=True, exist_ok=True)
    pcell_path = build_dir / "rx_frontend_pcells.gds"
    made = kit_pcells(pcell_path)

    library = gdstk.Library("rx_frontend", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(str(PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    pcells = gdstk.read_gds(str(pcell_path))
    top = gdstk.Cell("rx_frontend")
    drawing = Drawing(library, top)
    for name in ("npn13G2", "ptap1"):
        drawing.kit[name] = kit[name]
    for cell in pcells.cells:
        if cell.name in made.values():
            drawing.kit[cell.name] = cell
    drawing.resistors = made

    widest = max(CTLE_TAIL_UNITS, FOLLOWER_UNITS, FOLLOWER_TAIL_UNITS)
    wide_columns = unit_columns(2 * widest, PITCH)
    array_left = wide_columns[0] - NPN_HALF_WIDTH - 0.5
    array_right = wide_columns[-1] + 5.5
    lane = {net: array_right + 2.0 + 2.0 * order for order, net in enumerate(("vcc", "vbn", "vss"))}
    column_a = lane["vss"] + 8.0
    edge = max(DECOUPLING_CAPS / 2 * (DECOUPLING_CAP + 4.2) + 1.0, column_a + 25.0)
    vterm_x = edge - 17.0

    # INPUT AND TERMINATION
    input_x = INPUT_PITCH
    y = 0.0
    termination_y = y - 4.0
    termination_low, termination_high = resistor_terminals(TERMINATION, termination_y)
    for side, sign in (("p", -1), ("n", 1)):
        x = sign * input_x
        body_x = x - TERMINATION[0] / 2 if sign < 0 else x + TERMINATION[0] / 2
        drawing.place(made[("rppd",) + TERMINATION], body_x, termination_y, mirror=sign > 0)
        for offset in (-3.5, 3.5):
            drawing.stack(x + offset, termination_high, "M1", "TM1")
        drawing.stack(x, termination_low, "M1", "M5")
    vterm_bar_y = termination_high
    drawing.notes.append(("termination", 0.0, termination_y + 4.0))
    drawing.rect("TM1", -vterm_x - VTERM_WIDTH / 2, vterm_bar_y - 0.9, vterm_x + VTERM_WIDTH / 2, vterm_bar_y + 0.9)

    # INPUT PAIR
    # Two rows face each other across the base buses, so each bus serves sixteen bases. The
    # collector tracks lie outermost, with the emitter tracks between them, to keep ctlp and
    # ctln apart.
    input_columns = unit_columns(CTLE_UNITS, INPUT_PITCH)
    upper_y = termination_low - 2.0 - TRACK_OFFSET - 3 * TRACK_PITCH - NPN_TOP - 0.5
    inp_y = upper_y + NPN_BOTTOM - TRACK_OFFSET
    inn_y = inp_y - BUS_GAP
    lower_y = inn_y - TRACK_OFFSET + NPN_BOTTOM
    collector = {"p": "ctln", "n": "ctlp"}
    emitter = {"p": "emitp", "n": "emitn"}
    base = {"p": "inp", "n": "inn"}
    input_left = input_columns[0] - 1.5
    input_right = input_columns[-1] + 1.5
    ctl_x = input_right + 1.0           # CTLE collector trunks, down to the followers
    emit_x = input_right + 3.5
    load_x = (2 * FOLLOWER_UNITS - 1) / 2 * INPUT_PITCH + NPN_HALF_WIDTH + 3.0 + LOAD[0] / 2
    upper_sides = interleave(CTLE_UNITS)
    lower_sides = ["n" if side == "p" else "p" for side in upper_sides]
    for row_y, flip, sides in ((upper_y, False, upper_sides), (lower_y, True, lower_sides)):
        tracks = {net: track_y(row_y, flip, "collector", order)
                  for order, net in enumerate(("ctlp", "emitp", "emitn", "ctln"))}
        tracks.update(inp=inp_y, inn=inn_y)
        draw_units(drawing, row_y, flip, input_columns, sides, collector, emitter, base, tracks)
        for net, sign, trunk in (("ctlp", -1, ctl_x), ("ctln", 1, ctl_x), ("emitp", -1, emit_x), ("emitn", 1, emit_x)):
            reach = trunk + 0.6
            x0, x1 = (-reach, input_right) if sign < 0 else (input_left, reach)
            drawing.track(net, tracks[net], x0, x1)
            drawing.tap_trunk(net, sign * trunk, tracks[net])
        emit_tracks = tracks
    for net, track in (("inp", inp_y), ("inn", inn_y)):
        drawing.track(net, track, input_left, input_right)
    drawing.notes.append(("CTLE pair", input_right + 20.0, (upper_y + lower_y) / 2))

    # input route, Metal5 from the pins over the termination to the base buses
    top_edge = vterm_bar_y + 2.0
    for net, sign, track in (("inp", -1, inp_y), ("inn", 1, inn_y)):
        x = sign * input_x
        drawing.vertical("M5", x, track, top_edge, INPUT_WIDTH)
        drawing.stack(x, track, "M3", "M5")
        drawing.label("M5", net, x, top_edge - 0.5)

    # DEGENERATION
    band_top = min(emit_tracks[net] for net in ("ctlp", "emitp", "emitn", "ctln")) - 1.5
    cap_y = band_top - 0.6 - 2.0 - RC_CAP
    ctle_tail_y = cap_y - 4.0 - 2 * TRACK_PITCH - NPN_TOP - TRACK_OFFSET
    tail_tracks = {"degp": track_y(ctle_tail_y, False, "collector", 0),
                   "degn": track_y(ctle_tail_y, False, "collector", 1),
                   "vbn": track_y(ctle_tail_y, False, "base", 0),
                   "vss": track_y(ctle_tail_y, False, "base", 1)}
    for side, sign in (("p", -1), ("n", 1)):
        size = SERIES_DEGENERATION
        body_x = sign * 30.0 - size[0] / 2
        body_y = (band_top + tail_tracks["degn"]) / 2 - size[1] / 2
        draw_resistor(drawing, size, body_x, body_y, (sign * 30.0 - 1.0, emit_tracks["emit" + side]),
                      (sign * 30.0 + 1.0, tail_tracks["deg" + side]))

    drawing.place(made[("cmim", RC_CAP)], -RC_CAP / 2, cap_y)
    # top plate to degp, bottom plate to degn, each brought out beside the cap
    drawing.rect("TM1", -RC_CAP / 2 - 5.0, cap_y + 2.0, -RC_CAP / 2 + 2.0, cap_y + 4.0)
    drawing.stack(-RC_CAP / 2 - 4.0, cap_y + 3.0, "M4", "TM1")
    drawing.vertical("M4", -RC_CAP / 2 - 4.0, tail_tracks["degp"], cap_y + 3.0)
    drawing.stack(-RC_CAP / 2 - 4.0, tail_tracks["degp"], "M3", "M4")
    drawing.rect("M5", RC_CAP / 2, cap_y + 2.0, RC_CAP / 2 + 5.0, cap_y + 4.0)
    drawing.stack(RC_CAP / 2 + 4.0, cap_y + 3.0, "M4", "M5")
    drawing.vertical("M4", RC_CAP / 2 + 4.0, tail_tracks["degn"], cap_y + 3.0)
    drawing.stack(RC_CAP / 2 + 4.0, tail_tracks["degn"], "M3", "M4")

    size = RC_DEGENERATION
    body_y = tail_tracks["degn"] + 1.5
    draw_resistor(drawing, size, 16.0, body_y, (16.5, tail_tracks["degp"]), (17.5, tail_tracks["degn"]))
    drawing.notes.append(("RC degeneration", 0.0, cap_y + RC_CAP + 0.5))

    # CTLE TAILS
    draw_units(drawing, ctle_tail_y, False, unit_columns(2 * CTLE_TAIL_UNITS, PITCH), interleave(2 * CTLE_TAIL_UNITS),
               {"p": "degp", "n": "degn"}, None, {"p": "vbn", "n": "vbn"}, tail_tracks)
    drawing.track("degp", tail_tracks["degp"], array_left, array_right)
    drawing.track("degn", tail_tracks["degn"], array_left, array_right)
    rail_nets = [("vbn", lane["vbn"]), ("vss", lane["vss"])]
    drawing.notes.append(("CTLE tails", array_left - 30.0, ctle_tail_y))
    tail_rows = [(ctle_tail_y, tail_tracks)]

    # FOLLOWERS
    # Two follower rows face each other across one pair of ctlp and ctln buses, so the CTLE
    # collectors carry two bus pairs rather than four. Each follower row has its tail row beside it.
    assert FOLLOWER_PAIRS % 2 == 0
    follower_columns = unit_columns(2 * FOLLOWER_UNITS, INPUT_PITCH)
    follower_left = follower_columns[0] - 1.5
    follower_right = follower_columns[-1] + 1.5
    tail_columns = unit_columns(2 * FOLLOWER_TAIL_UNITS, PITCH)
    y = ctle_tail_y + NPN_BOTTOM - TRACK_OFFSET - 2 * TRACK_PITCH

    def tail_row(pair, tail_y):
        tail_p, tail_n = f"ftc{pair}p", f"ftc{pair}n"
        tracks = {tail_p: track_y(tail_y, False, "collector", 0),
                  tail_n: track_y(tail_y, False, "collector", 1),
                  "vbn": track_y(tail_y, False, "base", 0),
                  "vss": track_y(tail_y, False, "base", 1)}
        draw_units(drawing, tail_y, False, tail_columns, interleave(2 * FOLLOWER_TAIL_UNITS),
                   {"p": tail_p, "n": tail_n}, None, {"p": "vbn", "n": "vbn"}, tracks)
        drawing.track(tail_p, tracks[tail_p], -column_a - 5.0, array_right)
        drawing.track(tail_n, tracks[tail_n], array_left, column_a + 5.0)
        tail_rows.append((tail_y, tracks))
        drawing.notes.append((f"tails {pair}", array_left - 30.0, tail_y))
        return tracks

    def follower_row(pair, follower_y, flip, buses):
        out_p, out_n = f"out{pair}p", f"out{pair}n"
        tracks = {"vcc": track_y(follower_y, flip, "collector", 0),
                  out_p: track_y(follower_y, flip, "collector", 1),
                  out_n: track_y(follower_y, flip, "collector", 2)}
        tracks.update(buses)
        sides = interleave(2 * FOLLOWER_UNITS)
        draw_units(drawing, follower_y, flip, follower_columns, sides,
                   {"p": "vcc", "n": "vcc"}, {"p": out_p, "n": out_n}, {"p": "ctlp", "n": "ctln"}, tracks)
        drawing.track("vcc", tracks["vcc"], -lane["vcc"] - 0.5, lane["vcc"] + 0.5)
        drawing.track(out_p, tracks[out_p], -edge, follower_right)
        drawing.track(out_n, tracks[out_n], follower_left, edge)
        drawing.label("M3", out_p, -edge + 0.5, tracks[out_p])
        drawing.label("M3", out_n, edge - 0.5, tracks[out_n])
        for sign in (-1, 1):
            drawing.tap_trunk("vcc", sign * lane["vcc"], tracks["vcc"])
        drawing.notes.append((f"followers {pair}", array_left - 30.0, follower_y))
        return tracks

    def tail_resistor(sign, top, bottom, body_y):
        size = FOLLOWER_TAIL_RESISTOR
        draw_resistor(drawing, size, sign * column_a - size[0] / 2, body_y,
                      (sign * (column_a + 3.5), top), (sign * (column_a - 3.0), bottom))

    for upper in range(0, FOLLOWER_PAIRS, 2):
        lower = upper + 1

        # upper tail row, then its follower row facing down
        upper_tail_y = y - ROW_GAP - TRACK_OFFSET - TRACK_PITCH - NPN_TOP
        upper_tails = tail_row(upper, upper_tail_y)
        bottom = upper_tails["vss"]
        upper_y = bottom - ROW_GAP - TRACK_OFFSET - 2 * TRACK_PITCH - NPN_TOP
        ctlp_y = track_y(upper_y, False, "base", 0)
        ctln_y = ctlp_y - BUS_GAP
        upper_tracks = follower_row(upper, upper_y, False, {"ctlp": ctlp_y, "ctln": ctln_y})

        # lower follower row facing up, then its tail row
        lower_y = ctln_y - TRACK_OFFSET + NPN_BOTTOM
        lower_tracks = follower_row(lower, lower_y, True, {"ctlp": ctlp_y, "ctln": ctln_y})
        lower_tail_y = lower_tracks[f"out{lower}n"] - 6.0 - TRACK_OFFSET - TRACK_PITCH - NPN_TOP
        lower_tails = tail_row(lower, lower_tail_y)

        # shared CTLE buses, with the CTLE loads beside the first pair
        reach = load_x + 0.5 if upper == 0 else 0.0
        drawing.track("ctlp", ctlp_y, -max(reach, ctl_x + 0.5, -follower_left), follower_right)
        drawing.track("ctln", ctln_y, follower_left, max(reach, ctl_x + 0.5, follower_right))
        drawing.tap_trunk("ctlp", -ctl_x, ctlp_y)
        drawing.tap_trunk("ctln", ctl_x, ctln_y)
        if upper == 0:
            for sign, net in ((-1, "ctlp"), (1, "ctln")):
                body_y = upper_y - LOAD[1] / 2
                draw_resistor(drawing, LOAD, sign * load_x - LOAD[0] / 2, body_y,
                              (sign * load_x, upper_tracks["vcc"]), (sign * load_x, upper_tracks[net]))

        # collector resistors of the follower tails
        for sign, side in ((-1, "p"), (1, "n")):
            tail_resistor(sign, upper_tails[f"ftc{upper}{side}"], upper_tracks[f"out{upper}{side}"],
                          upper_tail_y - FOLLOWER_TAIL_RESISTOR[1] / 2)
            gap_y = (lower_tracks[f"out{lower}n"] + lower_tails[f"ftc{lower}n"]) / 2
            tail_resistor(sign, lower_tracks[f"out{lower}{side}"], lower_tails[f"ftc{lower}{side}"],
                          gap_y - FOLLOWER_TAIL_RESISTOR[1] / 2)
        y = lower_tails["vss"] - TRACK_OFFSET - TRACK_PITCH

    # SUPPLY TRACKS OF THE TAIL ROWS
    for row_y, tracks in tail_rows:
        for net, trunk in rail_nets:
            drawing.track(net, tracks[net], -trunk - 0.5, trunk + 0.5)
            for sign in (-1, 1):
                drawing.tap_trunk(net, sign * trunk, tracks[net])
        # substrate ties at both row ends
        for sign in (-1, 1):
            x = sign * (array_right + 1.0) if sign > 0 else sign * (array_right + 1.0)
            drawing.place("ptap1", x - 0.39, tracks["vss"] - 0.39)
            drawing.stack(x, tracks["vss"], "M1", "M3")

    # VTERM DIVIDER AND DECOUPLING
    vcc_rail_y = y - 1.0
    divider_y = vcc_rail_y - 3.0
    vss_rail_y = divider_y - VTERM_BOTTOM[1] - 4.0
    drawing.track("vcc", vcc_rail_y, -lane["vcc"] - 0.5, lane["vcc"] + 0.5)
    drawing.track("vss", vss_rail_y, -edge + 2.0, edge - 2.0)
    for sign in (-1, 1):
        drawing.tap_trunk("vcc", sign * lane["vcc"], vcc_rail_y)
        drawing.tap_trunk("vss", sign * lane["vss"], vss_rail_y)

    caps_top = vss_rail_y - 4.0
    cap_x = [(index - (DECOUPLING_CAPS - 1) / 2) * (DECOUPLING_CAP + 4.2) for index in range(DECOUPLING_CAPS)]
    for x in cap_x:
        drawing.place(made[("cmim", DECOUPLING_CAP)], x - DECOUPLING_CAP / 2, caps_top - DECOUPLING_CAP)
        # bottom plate up to the vss rail
        tab_x = x - 10.0 if x > 0 else x + 10.0
        drawing.rect("M5", tab_x - 1.0, caps_top, tab_x + 1.0, vss_rail_y + 0.5)
        drawing.stack(tab_x, vss_rail_y, "M3", "M5")
    drawing.notes.append(("vterm decoupling", 0.0, caps_top - DECOUPLING_CAP / 2))
    for left, right in zip(cap_x, cap_x[1:]):
        drawing.rect("TM1", left + DECOUPLING_CAP / 2 - 2.0, caps_top - 22.0, right - DECOUPLING_CAP / 2 + 2.0, caps_top - 18.0)

    # divider legs, vterm brought down on TopMetal1 to the cap plates
    divider_x = 25.0
    top_low, _ = resistor_terminals(VTERM_TOP, divider_y - VTERM_TOP[1])
    draw_resistor(drawing, VTERM_TOP, -divider_x - 1.0, divider_y - VTERM_TOP[1],
                  (-divider_x - 0.4, vcc_rail_y), (None, None))
    drawing.stack(-divider_x + 0.4, top_low, "M1", "TM1")
    drawing.vertical("TM1", -divider_x + 0.4, caps_top - 5.0, top_low, VTERM_WIDTH)
    bottom_y = divider_y - VTERM_BOTTOM[1]
    _, bottom_high = resistor_terminals(VTERM_BOTTOM, bottom_y)
    draw_resistor(drawing, VTERM_BOTTOM, divider_x - 1.0, bottom_y, (None, None), (divider_x - 0.4, vss_rail_y))
    drawing.stack(divider_x + 0.4, bottom_high, "M1", "TM1")
    drawing.vertical("TM1", divider_x + 0.4, caps_top - 5.0, bottom_high, VTERM_WIDTH)
    for sign in (-1, 1):
        drawing.vertical("TM1", sign * vterm_x, caps_top - 5.0, vterm_bar_y, VTERM_WIDTH)

    # TRUNKS
    for (net, x), points in drawing.trunks.items():
        drawing.vertical("M4", x, min(points) - 0.3, max(points) + 0.3, TRUNK_WIDTH)
    for net in ("vcc", "vbn", "vss"):
        points = drawing.trunks[(net, -lane[net])]
        drawing.label("M4", net, -lane[net], min(points))

    library.add(top, *top.dependencies(True))
    library.write_gds(str(gds_path))
    return drawing


# FIGURE
def plot(drawing, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {(1, 0): ("Activ", "#bcbd22"), (5, 0): ("GatPoly", "#17becf"), (8, 0): ("Metal1", "#1f77b4"),
               (10, 0): ("Metal2", "#2ca02c"), (30, 0): ("Metal3", "#d62728"), (50, 0): ("Metal4", "#9467bd"),
               (67, 0): ("Metal5", "#8c564b"), (36, 0): ("MIM", "#7f7f7f"), (126, 0): ("TopMetal1", "#e377c2")}
    top = drawing.cell
    figure, axes = plt.subplots(figsize=(7.5, 7.5), dpi=110)
    polygons = top.get_polygons()
    for key, (name, colour) in colours.items():
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.35, label=name))
    for text, x, y in drawing.notes:
        axes.text(x, y, text, ha="center", va="center", fontsize=7,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("rx_frontend")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png_path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/rx_frontend.gds")
    parser.add_argument("--png", help="also write a plot of the drawn layers")
    args = parser.parse_args()
    drawing = build(args.gds)
    if args.png:
        plot(drawing, args.png)


if __name__ == "__main__":
    main()
