#!/usr/bin/env python3
"""Draw the feedback string of the regulator core with klayout.db and the SG13_dev PCells."""

import os
import sys
from pathlib import Path

import klayout.db as kdb

# String
UNITS = 264
UNITS_PER_ROW = 44
SEGMENTS = UNITS // UNITS_PER_ROW
UNIT = {"w": "1u", "l": "5.6u", "b": "0"}
SWITCH = {"w": "2u", "l": "0.45u", "ng": "1"}

# Physical row of each 44-unit segment, counted from vss. This order puts the
# centroid of every tapped part of the string within 1/6 row of the whole
# string's centroid, and no two consecutive segments lie in neighbouring rows.
SEGMENT_ROW = (0, 5, 3, 1, 4, 2)

# Unit counts from vss
FB_TAPS = (264, 220, 189, 165, 147, 132, 120, 110)
WINDOW_TAPS = ((126, 139), (114, 126), (105, 116))

# Array pitch and unit geometry of the rppd PCell (body from 0,0 to 1,5.6)
COLUMN_PITCH = 1.4
ROW_PITCH = 8.6
COLUMNS = UNITS_PER_ROW + 2
BOTTOM_HEAD = (-0.43, -0.13)
TOP_HEAD = (5.73, 6.03)
HEAD_X = (0.02, 0.98)

# Routing
VIA = 0.19
PAD = 0.29
WIRE = 0.3
STUB = (-0.93, -0.63)
TIE_STRIP = (-1.95, -1.17)
STRIP_WIDTH = 0.78
SIDE_TRACK_PITCH = 0.8
JOG_PITCH = 0.6
SWITCH_PITCH = 2.8
PIN_WIDTH = 0.6
PIN_HEIGHT = 1.0

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "EXTBlock": (111, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
}


def node_name(count):
    if count == 0:
        return "vss"
    if count == UNITS:
        return "vout"
    return f"n{count}"


def unit_column(segment, local):
    """Column of the segment's local unit (1 to 44); even segments run left to right."""
    return local if segment % 2 == 0 else COLUMNS - 1 - local


def exit_side(segment):
    return "right" if segment % 2 == 0 else "left"


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.dbu = layout.dbu
        self.pcells = {}

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def dbox(self, x1, y1, x2, y2):
        return kdb.Box(self.to_dbu(min(x1, x2)), self.to_dbu(min(y1, y2)),
                       self.to_dbu(max(x1, x2)), self.to_dbu(max(y1, y2)))

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer[layer]).insert(self.dbox(x1, y1, x2, y2))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, name, params, x, y, rotation=0):
        child = self.pcell(name, params)
        trans = kdb.Trans(rotation, False, self.to_dbu(x), self.to_dbu(y))
        self.cell.insert(kdb.CellInstArray(child.cell_index(), trans))

    def via1(self, x, y):
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half)

    def via_pad(self, x, y, metal1=True, metal2=True):
        half = PAD / 2
        self.via1(x, y)
        if metal1:
            self.box("Metal1", x - half, y - half, x + half, y + half)
        if metal2:
            self.box("Metal2", x - half, y - half, x + half, y + half)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - PAD / 2, x + width / 2, max(y1, y2) + PAD / 2)

    def horizontal(self, layer, y, x1, x2, width=WIRE):
        self.box(layer, min(x1, x2) - PAD / 2, y - width / 2, max(x1, x2) + PAD / 2, y + width / 2)

    def tie_strip(self, x1, y1, x2, y2):
        """ptap1 whose Activ fills the rectangle; one side is STRIP_WIDTH."""
        if abs((x2 - x1) - STRIP_WIDTH) < 1e-6:
            self.place("ptap1", {"w": f"{STRIP_WIDTH:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
        else:
            self.place("ptap1", {"w": f"{STRIP_WIDTH:.2f}u", "l": f"{x2 - x1:.2f}u"}, x2, y1, rotation=1)


def column_x(column):
    return column * COLUMN_PITCH


def gap_x(column):
    """Centre of the gap between a column and the next one."""
    return column * COLUMN_PITCH + 1.2


def slot_x(slot):
    """Centre of a switch's tap strip, halfway between two gaps."""
    return slot * COLUMN_PITCH + 1.9


def row_y(segment):
    return SEGMENT_ROW[segment] * ROW_PITCH


def draw_feedback_string(layout, labels=False):
    """Draw the feedback string and return (cell, pins).

    layout is a klayout.db Layout of technology sg13g2 with dbu 0.001 and the
    SG13_dev library registered. The cell "feedback_string" has its origin at
    its lower-left corner. pins maps every port (vout vss fb uv ov tap_h0 to
    tap_h7 pgsel_h0 to pgsel_h2) to a Box in database units on Metal2 at the
    cell's top edge, 0.6 um wide and 1 um tall, with no other Metal2 over it,
    so a Via2 can land on it from Metal3. The cell uses Metal1, Metal2 and the
    layers below, nothing from Metal3 up. Port labels (Metal2 pin and text)
    are drawn only when labels is true.
    """
    cell = layout.create_cell("feedback_string")
    draw = Drawing(layout, cell)
    head_middle = {"bottom": sum(BOTTOM_HEAD) / 2, "top": sum(TOP_HEAD) / 2}
    stub_middle = sum(STUB) / 2

    left_edge = column_x(0) - 0.2
    right_edge = column_x(COLUMNS - 1) + 1.2
    left_tracks = [left_edge - 0.5 - SIDE_TRACK_PITCH * i for i in range(3)]
    right_tracks = [right_edge + 0.5 + SIDE_TRACK_PITCH * i for i in range(3)]
    ring_left = left_tracks[-1] - 1.3
    ring_right = right_tracks[-1] + 1.3
    ring_left, ring_right = round(ring_left, 2), round(ring_right, 2)

    # units and dummies
    for segment in range(SEGMENTS):
        y = row_y(segment)
        for column in range(COLUMNS):
            draw.place("rppd", UNIT, column_x(column), y)
        # the PCell's implant is 0.04 um narrower at the heads than the body's
        for layer in ("pSD", "EXTBlock"):
            draw.box(layer, column_x(0) - 0.18, y - 0.61, column_x(COLUMNS - 1) + 1.18, y + 6.21)
        for column in (0, COLUMNS - 1):
            x = column_x(column) + 0.5
            draw.via_pad(x, y + head_middle["bottom"], metal1=False)
            draw.via_pad(x, y + head_middle["top"], metal1=False)
            draw.vertical("Metal2", x, y + head_middle["bottom"], y + head_middle["top"])
            strip_bottom = y + ROW_PITCH + TIE_STRIP[0] + 0.14
            draw.box("Metal1", column_x(column) + HEAD_X[0], y + TOP_HEAD[1],
                     column_x(column) + HEAD_X[1], strip_bottom + 0.1)

    # series jumpers, taps recorded at their jumpers
    node_place = {}
    for segment in range(SEGMENTS):
        y = row_y(segment)
        for local in range(1, UNITS_PER_ROW):
            first = unit_column(segment, local)
            second = unit_column(segment, local + 1)
            side = "top" if local % 2 else "bottom"
            head = TOP_HEAD if side == "top" else BOTTOM_HEAD
            low = min(first, second)
            draw.box("Metal1", column_x(low) + HEAD_X[0], y + head[0],
                     column_x(low + 1) + HEAD_X[1], y + head[1])
            node_place[node_name(segment * UNITS_PER_ROW + local)] = (gap_x(low), y + head_middle[side])

    # vss end of the string, down to the strip below its row
    column = unit_column(0, 1)
    draw.box("Metal1", column_x(column) + HEAD_X[0], row_y(0) + TIE_STRIP[1] - 0.2,
             column_x(column) + HEAD_X[1], row_y(0) + BOTTOM_HEAD[1])

    # row ends joined by side tracks
    side_nets = {}
    for segment in range(SEGMENTS):
        count = (segment + 1) * UNITS_PER_ROW
        ends = [(segment, unit_column(segment, UNITS_PER_ROW))]
        if segment + 1 < SEGMENTS:
            ends.append((segment + 1, unit_column(segment + 1, 1)))
        side_nets[node_name(count)] = (exit_side(segment), ends)

    tapped = {node_name(count) for count in FB_TAPS}
    tapped.update(node_name(count) for pair in WINDOW_TAPS for count in pair)
    track_x = {}
    left_order = ["vout", "n88", "n176"]
    right_order = ["n132", "n220", "n44"]
    for name, (side, ends) in side_nets.items():
        order, tracks = (left_order, left_tracks) if side == "left" else (right_order, right_tracks)
        x = tracks[order.index(name)]
        track_x[name] = x
        ys = []
        for segment, column in ends:
            y = row_y(segment)
            draw.box("Metal1", column_x(column) + HEAD_X[0], y + STUB[0],
                     column_x(column) + HEAD_X[1], y + BOTTOM_HEAD[0])
            draw.horizontal("Metal1", y + stub_middle, column_x(column) + 0.5, x)
            draw.via_pad(x, y + stub_middle, metal1=False)
            ys.append(y + stub_middle)
        draw.vertical("Metal2", x, min(ys), max(ys))
        node_place[name] = (x, min(ys))

    # tie strips through and around the array
    array_top = SEGMENTS * ROW_PITCH
    strip_rows = [row * ROW_PITCH + TIE_STRIP[0] for row in range(SEGMENTS + 1)]
    for y in strip_rows:
        draw.tie_strip(ring_left, y, ring_right, y + STRIP_WIDTH)

    # jog channel above the array, one Metal1 track a tap net
    switches = []
    for index, count in enumerate(FB_TAPS):
        switches.append({"name": f"XSF{index}", "node": node_name(count), "gate": f"tap_h{index}",
                         "drain": "fb"})
    for index, (ov_count, uv_count) in enumerate(WINDOW_TAPS):
        switches.append({"name": f"XSO{index}", "node": node_name(ov_count),
                         "gate": f"pgsel_h{index}", "drain": "ov"})
        switches.append({"name": f"XSU{index}", "node": node_name(uv_count),
                         "gate": f"pgsel_h{index}", "drain": "uv"})

    def source_x(name):
        return node_place[name][0]

    # a window pair shares its gate, so it is placed as one group
    groups = [[switch] for switch in switches if switch["drain"] == "fb"]
    for index in range(len(WINDOW_TAPS)):
        groups.append([switch for switch in switches if switch["gate"] == f"pgsel_h{index}"])
    for group in groups:
        group.sort(key=lambda switch: source_x(switch["node"]))
        group_centre = sum(source_x(switch["node"]) for switch in group) / len(group)
        group_width = (len(group) - 1) * SWITCH_PITCH
        wanted = (group_centre - group_width / 2 - 1.9) / COLUMN_PITCH
        group[0]["wanted"] = wanted
    groups.sort(key=lambda group: group[0]["wanted"])

    slot_step = int(round(SWITCH_PITCH / COLUMN_PITCH))
    last_slot = COLUMNS - 10
    next_slot = 0
    for group in groups:
        slot = max(next_slot, int(round(group[0]["wanted"])))
        for switch in group:
            switch["slot"] = slot
            slot += slot_step
        next_slot = slot
    overflow = next_slot - slot_step - last_slot
    if overflow > 0:
        for group in reversed(groups):
            for switch in reversed(group):
                switch["slot"] = min(switch["slot"], last_slot)
                last_slot = switch["slot"] - slot_step
    placed = [switch for group in groups for switch in group]

    jog_nets = sorted({switch["node"] for switch in placed}, key=source_x)
    jog_bottom = array_top + TIE_STRIP[1] + 0.6
    jog_y = {name: jog_bottom + JOG_PITCH * i for i, name in enumerate(jog_nets)}
    strip_y = jog_bottom + JOG_PITCH * len(jog_nets) + 0.2
    switch_y = round(strip_y + STRIP_WIDTH + 0.9, 2)

    for name in jog_nets:
        x, y = node_place[name]
        ends = [x] + [slot_x(switch["slot"]) for switch in placed if switch["node"] == name]
        if name not in side_nets:
            draw.via_pad(x, y, metal1=False)
        draw.vertical("Metal2", x, y, jog_y[name])
        draw.via_pad(x, jog_y[name])
        draw.horizontal("Metal1", jog_y[name], min(ends), max(ends))
        for end in ends[1:]:
            draw.via_pad(end, jog_y[name])
            draw.vertical("Metal2", end, jog_y[name], switch_y + 0.245)

    # side ring and the strip under the switches
    draw.tie_strip(ring_left, strip_y, ring_right, strip_y + STRIP_WIDTH)
    strip_tops = strip_rows + [strip_y]
    for lower, upper in zip(strip_tops, strip_tops[1:]):
        bottom = round(lower + STRIP_WIDTH + 0.4, 2)
        top = round(upper - 0.4, 2)
        for x in (ring_left, ring_right - STRIP_WIDTH):
            draw.tie_strip(x, bottom, x + STRIP_WIDTH, top)
            draw.box("Metal1", x + 0.14, lower + 0.5, x + 0.64, upper + 0.3)

    # switches with their gate contacts
    buses = {"fb": switch_y + 3.5, "ov": switch_y + 4.3, "uv": switch_y + 5.1}
    top = switch_y + 7.0
    risers = {}
    for switch in placed:
        x0 = slot_x(switch["slot"]) - 0.15
        switch["x0"] = x0
        draw.place("nmosHV", SWITCH, x0, switch_y)
        draw.box("Metal1", x0 + 0.005, switch_y + 0.1, x0 + 0.295, switch_y + 0.39)
        draw.via1(x0 + 0.15, switch_y + 0.245)
        draw.box("GatPoly", x0 + 0.34, switch_y + 2.18, x0 + 0.79, switch_y + 2.87)
        draw.box("GatPoly", x0 - 0.15, switch_y + 2.57, x0 + 0.79, switch_y + 2.87)
        draw.box("Cont", x0 - 0.08, switch_y + 2.64, x0 + 0.08, switch_y + 2.80)
        draw.box("Metal1", x0 - 0.145, switch_y + 2.54, x0 + 0.145, switch_y + 2.9)
        drain_x = x0 + 0.98
        draw.box("Metal1", drain_x - 0.145, switch_y + 1.6, drain_x + 0.145, switch_y + 1.89)
        draw.via1(drain_x, switch_y + 1.745)
        draw.vertical("Metal2", drain_x, switch_y + 1.745, buses[switch["drain"]])
        draw.via_pad(drain_x, buses[switch["drain"]])
    for group in groups:
        first, last = group[0]["x0"], group[-1]["x0"]
        if len(group) > 1:
            draw.box("Metal1", first - 0.145, switch_y + 2.575, last + 0.145, switch_y + 2.865)
        draw.via_pad(first, switch_y + 2.72, metal1=False)
        risers[group[0]["gate"]] = (first, switch_y + 2.72)

    # buses, vss and vout risers
    riser_x = max(switch["x0"] for switch in placed) + 0.98 + 1.2
    for name in ("fb", "ov", "uv"):
        drains = [switch["x0"] + 0.98 for switch in placed if switch["drain"] == name]
        draw.horizontal("Metal1", buses[name], min(drains), riser_x, width=0.4)
        draw.via_pad(riser_x, buses[name])
        risers[name] = (riser_x, buses[name])
        riser_x += 1.2
    draw.via_pad(riser_x, strip_y + STRIP_WIDTH / 2, metal1=False)
    risers["vss"] = (riser_x, strip_y + STRIP_WIDTH / 2)
    risers["vout"] = node_place["vout"]

    # pins at the top edge
    pins = {}
    for name, (x, y) in risers.items():
        draw.vertical("Metal2", x, y, top - PIN_HEIGHT)
        pin = draw.dbox(x - PIN_WIDTH / 2, top - PIN_HEIGHT, x + PIN_WIDTH / 2, top)
        cell.shapes(draw.layer["Metal2"]).insert(pin)
        pins[name] = pin

    # origin at the lower-left corner
    box = cell.bbox()
    shift = kdb.Trans(-box.left, -box.bottom)
    cell.transform(shift)
    pins = {name: pin.transformed(shift) for name, pin in pins.items()}
    if cell.bbox().top != max(pin.top for pin in pins.values()):
        raise RuntimeError("pins are not at the top edge")

    if labels:
        for name, pin in pins.items():
            cell.shapes(draw.layer["Metal2.pin"]).insert(pin)
            cell.shapes(draw.layer["Metal2.text"]).insert(kdb.Text(name, kdb.Trans(pin.center().x, pin.center().y)))

    return cell, pins


def main():
    klayout_tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    sys.path[:0] = [str(klayout_tech / "python"),
                    str(klayout_tech / "python" / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell, pins = draw_feedback_string(layout, labels=True)

    output = Path(__file__).resolve().parent.parent / "build" / "gds" / "feedback_string.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output), kdb.SaveLayoutOptions())
    box = cell.dbbox()
    print(f"feedback_string {box.width():.2f} x {box.height():.2f} um")
    for name, pin in sorted(pins.items(), key=lambda item: item[1].left):
        print(f"{name} {pin.left * layout.dbu:.3f} {pin.bottom * layout.dbu:.3f}"
              f" {pin.right * layout.dbu:.3f} {pin.top * layout.dbu:.3f}")


if __name__ == "__main__":
    main()
