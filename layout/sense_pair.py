#!/usr/bin/env python3
import argparse
import math
import os
from pathlib import Path

import gdstk

GRID = 0.005

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
HVI = (75, 20)
HVTP = (78, 44)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET4: (71, 5)}

# cut: (size, space, enclosure below, enclosure above), enclosures taken on every side
CUTS = {
    LICON: (0.17, 0.17, 0.0, 0.0),
    MCON: (0.17, 0.19, 0.0, 0.06),
    VIA1: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.2, 0.2, 0.085, 0.065),
    VIA3: (0.2, 0.2, 0.09, 0.065),
}
BELOW = {MCON: LI, VIA1: MET1, VIA2: MET2, VIA3: MET3}
ABOVE = {MCON: MET1, VIA1: MET2, VIA2: MET3, VIA3: MET4}

# UNIT CAPACITOR ARRAY
UNIT = 1.1  # cap_mim_m3_1 w = l = 1.1
PITCH = 1.94  # capm.2a spacing of 0.84
COLUMNS = 128
BLOCK = 16  # active rows of one block
BLOCKS = "abba"  # bottom to top, a dummy row between blocks
STRIPE = 0.33  # via3 with its met4 enclosure
MARGIN = 1.0  # bottom-plate plane beyond the dummy ring
TIE = 0.32  # via3 centre from the capm edge, off the unit

# CORE BARS, in um outside the array
BAR = 3.0  # from the side edges
RUN = 4.0  # from the top edge
BAND = 8.5  # bottom of the diodes and cores, from the top edge

# TRANSISTORS
SD = 0.29  # licon 0.17 with 0.06 to the gate and to the diffusion edge
GATE_STRIP = (0.25, 0.58)  # poly contact strip, from the diffusion edge


def row_kinds():
    """Core of each row from the bottom, dummy rows included: both cores share one centroid."""
    kinds = ["dummy"]
    for core in BLOCKS:
        kinds += [core] * BLOCK + ["dummy"]
    return kinds


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def cuts(self, layer, x0, y0, x1, y1):
        """Cuts centred in a field; returns the box that they cover."""
        size, space = CUTS[layer][:2]
        pitch = size + space
        counts = [max(1, int(math.floor((high - low - size) / pitch + 1e-6)) + 1) for low, high in ((x0, x1), (y0, y1))]
        spans = [count * size + (count - 1) * space for count in counts]
        left, bottom = snap((x0 + x1 - spans[0]) / 2), snap((y0 + y1 - spans[1]) / 2)
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)
        return (left, bottom, left + spans[0], bottom + spans[1])

    def via(self, layer, x0, y0, x1, y1):
        """Cuts in a field with both metals around them."""
        box = self.cuts(layer, x0, y0, x1, y1)
        below, above = CUTS[layer][2:]
        self.rect(BELOW[layer], box[0] - below, box[1] - below, box[2] + below, box[3] + below)
        self.rect(ABOVE[layer], box[0] - above, box[1] - above, box[2] + above, box[3] + above)
        return box

    def via_at(self, layer, x, y):
        size = CUTS[layer][0]
        return self.via(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, width, *points):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def contact_column(self, x, y0, y1):
        """licon, li, mcon and met1 on a 0.17 um column at x."""
        half = 0.085
        box = self.cuts(LICON, x - half, y0, x + half, y1)
        low, high = box[1] - 0.08, box[3] + 0.08
        if high - low < 0.36:
            low, high = (low + high) / 2 - 0.18, (low + high) / 2 + 0.18
        self.rect(LI, x - half, low, x + half, high)
        box = self.cuts(MCON, x - half, low, x + half, high)
        low, high = box[1] - 0.06, box[3] + 0.06
        if high - low < 0.4:
            low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
        return self.rect(MET1, x - 0.13, low, x + 0.13, high)

    def contact_row(self, x0, x1, y):
        """licon, li, mcon and met1 along a 0.17 um row at y."""
        half = 0.085
        box = self.cuts(LICON, x0, y - half, x1, y + half)
        self.rect(LI, box[0] - 0.08, y - half, box[2] + 0.08, y + half)
        box = self.cuts(MCON, box[0] - 0.08, y - half, box[2] + 0.08, y + half)
        return self.rect(MET1, box[0] - 0.06, y - 0.145, box[2] + 0.06, y + 0.145)

    def mos(self, x, y, width, length, fingers, kind, gate_up=True):
        """A transistor of fingers gates on one diffusion, with its lower left corner at (x, y).

        Contact columns alternate source and drain from the left. The gates join in a poly
        strip above (gate_up) or below the diffusion, contacted up to met1."""
        span = SD + fingers * (length + SD)
        self.rect(DIFF, x, y, x + span, y + width)
        implant = NSDM if kind == "n" else PSDM
        self.rect(implant, x - 0.125, y - 0.125, x + span + 0.125, y + width + 0.125)
        if kind == "hvt":
            self.rect(HVTP, x - 0.18, y - 0.18, x + span + 0.18, y + width + 0.18)
        columns = []
        for k in range(fingers + 1):
            centre = x + k * (length + SD) + SD / 2
            columns.append((centre, self.contact_column(centre, y + 0.06, y + width - 0.06)))
        low, high = (y + width + GATE_STRIP[0], y + width + GATE_STRIP[1]) if gate_up else (y - GATE_STRIP[1], y - GATE_STRIP[0])
        gates = [x + SD + k * (length + SD) for k in range(fingers)]
        pad = max(0.33, length)
        left = gates[0] + length / 2 - pad / 2
        right = gates[-1] + length / 2 + pad / 2
        for gate in gates:
            self.rect(POLY, gate, min(y - 0.13, low), gate + length, max(y + width + 0.13, high))
        self.rect(POLY, left, low, right, high)
        middle = (low + high) / 2
        box = self.cuts(LICON, left + 0.08, middle - 0.085, right - 0.08, middle + 0.085)
        self.rect(NPC, box[0] - 0.1, middle - 0.185, box[2] + 0.1, middle + 0.185)
        self.rect(LI, box[0] - 0.08, middle - 0.085, box[2] + 0.08, middle + 0.085)
        box = self.cuts(MCON, box[0] - 0.08, middle - 0.085, box[2] + 0.08, middle + 0.085)
        gate = self.rect(MET1, box[0] - 0.06, middle - 0.145, box[2] + 0.06, middle + 0.145)
        return {"columns": columns, "gate": gate, "gate_y": middle, "gates": gates, "box": (x, y, x + span, y + width)}

    def tap_row(self, kind, x0, x1, y):
        """Substrate (p) or well (n) tap, 0.41 um high, centred on y."""
        self.rect(TAP, x0, y - 0.205, x1, y + 0.205)
        self.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
        return self.contact_row(x0 + 0.12, x1 - 0.12, y)


# SENSING CORE
# One core, drawn for core B with x growing away from the diodes; core A is its mirror image.
RAIL = (0.0, 0.6)  # vss met1
NMOS_TOP = 3.6
PMOS_BOTTOM = 6.0
TAP_ROW = 8.805
SUPPLY = (8.5, 9.1)  # vdda_g met1
TRACK = 4.55  # channel met1 track between the gate strips
DRAIN_BAR = 2.0  # met2 across the base driver's n drains
DRAIN_VIA = 7.0  # p drains up to met2
MID_BAR = 7.6  # met2 of the mid net across the p row
CAP_VIA = 6.4
CORE_TOP = 9.8
CORE_WIDTH = 13.6


def input_lane(draw, nmos, lane):
    """Takes an inverter's gate from its n device out on a met2 lane to the top edge; returns the pin."""
    draw.wire(MET1, 0.29, (nmos["gate"][2], nmos["gate_y"]), (lane + 0.16, nmos["gate_y"]))
    draw.via_at(VIA1, lane, nmos["gate_y"])
    draw.wire(MET2, 0.32, (lane, nmos["gate_y"]), (lane, CORE_TOP - 0.16))
    return (lane, CORE_TOP - 0.16)


def draw_core(cell):
    draw = Drawing(cell)
    pins = {}

    # BASE DRIVER
    nbase = draw.mos(0.8, NMOS_TOP - 2.5, 2.5, 0.15, 4, "n")
    pbase = draw.mos(0.8, PMOS_BOTTOM, 2.0, 0.15, 2, "p", gate_up=False)
    drain_x = nbase["columns"][1][0]
    draw.wire(MET2, 0.32, (drain_x, DRAIN_BAR), (nbase["columns"][3][0], DRAIN_BAR))
    for k in (1, 3):
        draw.via_at(VIA1, nbase["columns"][k][0], DRAIN_BAR)
    draw.via_at(VIA1, drain_x, DRAIN_VIA)
    draw.wire(MET2, 0.32, (drain_x, DRAIN_BAR), (drain_x, DRAIN_VIA))
    pins["base"] = (drain_x, 5.575)  # level of the diode's base contacts
    link = pbase["gates"][0] + 0.075
    draw.wire(MET1, 0.26, (link, nbase["gate"][3]), (link, pbase["gate"][1]))
    pins["run"] = input_lane(draw, nbase, 3.5)

    # PRECHARGE INVERTER
    npre = draw.mos(4.5, NMOS_TOP - 1.0, 1.0, 0.15, 1, "n")
    ppre = draw.mos(4.5, PMOS_BOTTOM, 2.0, 0.15, 1, "p", gate_up=False)
    gate_x = npre["gates"][0] + 0.075
    draw.wire(MET1, 0.26, (gate_x, npre["gate"][3]), (gate_x, ppre["gate"][1]))
    pins["pre"] = input_lane(draw, npre, 6.3)
    inverted_x = npre["columns"][1][0]
    draw.via_at(VIA1, inverted_x, NMOS_TOP - 0.5)
    draw.via_at(VIA1, inverted_x, DRAIN_VIA)
    draw.wire(MET2, 0.32, (inverted_x, NMOS_TOP - 0.5), (inverted_x, DRAIN_VIA))

    # The via to the track steps right, clear of the inverter's gate link.
    draw.wire(MET2, 0.32, (inverted_x, TRACK), (inverted_x + 0.5, TRACK))
    draw.via_at(VIA1, inverted_x + 0.5, TRACK)

    # PRECHARGE SWITCH, THIN OXIDE
    nmid = draw.mos(7.3, NMOS_TOP - 0.42, 0.42, 0.15, 1, "n")
    ptop = draw.mos(7.3, PMOS_BOTTOM, 2.0, 0.15, 2, "hvt", gate_up=False)
    gate_x = nmid["gates"][0] + 0.075
    draw.wire(MET1, 0.26, (gate_x, nmid["gate"][3]), (gate_x, ptop["gate"][1]))
    draw.wire(MET1, 0.26, (inverted_x + 0.5, TRACK), (gate_x, TRACK))
    middle_x = nmid["columns"][1][0]
    draw.via_at(VIA1, middle_x, NMOS_TOP - 0.21)
    draw.via_at(VIA1, middle_x, MID_BAR)
    draw.wire(MET2, 0.32, (middle_x, NMOS_TOP - 0.21), (middle_x, MID_BAR))

    # PRECHARGE SWITCH, THICK OXIDE
    pcap = draw.mos(11.0, PMOS_BOTTOM, 2.0, 0.5, 2, "p", gate_up=False)
    draw.wire(MET1, 0.29, (ptop["gate"][2] - 0.1, ptop["gate_y"]), (pcap["gate"][0] + 0.1, ptop["gate_y"]))
    for k in (0, 2):
        draw.via_at(VIA1, pcap["columns"][k][0], MID_BAR)
    draw.wire(MET2, 0.32, (middle_x, MID_BAR), (pcap["columns"][2][0], MID_BAR))
    cap_x = pcap["columns"][1][0]
    draw.via_at(VIA1, cap_x, CAP_VIA)
    pins["cap"] = (cap_x, CAP_VIA)

    # SUPPLIES
    for device in (nbase, npre, nmid):
        for k, (centre, metal) in enumerate(device["columns"]):
            if k % 2 == 0:
                draw.rect(MET1, centre - 0.13, RAIL[1] - 0.1, centre + 0.13, metal[3])
    for device in (pbase, ppre, ptop):
        for k, (centre, metal) in enumerate(device["columns"]):
            if k % 2 == 0:
                draw.rect(MET1, centre - 0.13, metal[1], centre + 0.13, SUPPLY[0] + 0.1)
    draw.tap_row("p", 0.8, 9.0, (RAIL[0] + RAIL[1]) / 2)
    draw.rect(MET1, 0.0, RAIL[0], CORE_WIDTH, RAIL[1])
    draw.tap_row("n", 0.8, ptop["box"][2], TAP_ROW)
    draw.rect(NWELL, 0.62, PMOS_BOTTOM - 0.18, ptop["box"][2] + 0.18, TAP_ROW + 0.205 + 0.2)
    draw.tap_row("n", pcap["box"][0], pcap["box"][2], TAP_ROW)
    high_well = (pcap["box"][0] - 0.33, PMOS_BOTTOM - 0.33, pcap["box"][2] + 0.33, TAP_ROW + 0.205 + 0.36)
    draw.rect(NWELL, *high_well)  # 2 um from the thin-oxide well (nwell.8)
    draw.rect(HVI, high_well[0] - 0.2, high_well[1] - 0.2, high_well[2] + 0.2, high_well[3] + 0.2)
    draw.rect(MET1, 0.0, SUPPLY[0], CORE_WIDTH, SUPPLY[1])
    return pins


# DIODES
PNP_PITCH = 6.44  # neighbours share their collector ring
PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def pnp_cell(library):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp" / f"{PNP_CELL}.gds"
    source = gdstk.read_gds(str(path))
    cell = next(cell for cell in source.cells if cell.name == PNP_CELL)

    # A flat extraction would join the four diodes' like-named terminal labels, so they go.
    cell.remove(*cell.labels)
    library.add(cell)
    return cell


def draw_diode(draw, x, y, used, mirrored=False):
    """Contacts on the kit cell's li rings. A dummy has emitter, base and collector on vss."""
    for k in range(4):
        draw.cuts(MCON, x + 1.0 + k * 1.2, y + 0.29, x + 1.17 + k * 1.2, y + 0.46)
    if used:
        draw.cuts(MCON, x + 1.2, y + 5.49, x + 5.5, y + 5.66)
        draw.rect(MET1, x + 1.1, y + 5.43, x + 5.6, y + 5.72)
        draw.via(VIA1, x + 2.0, y + 2.0, x + 4.7, y + 4.7)
        return
    side = (lambda offset: x + 6.7 - offset) if mirrored else (lambda offset: x + offset)
    for ring in (0.29, 1.04):
        draw.cuts(MCON, side(ring), y + 2.9, side(ring + 0.17), y + 3.8)
    draw.rect(MET1, side(0.2), y + 2.84, side(2.0), y + 3.86)


def stack(draw, x, y):
    """met2 to met4 at one point, with a met3 pad that meets the minimum area."""
    draw.via_at(VIA2, x, y)
    draw.via_at(VIA3, x, y)
    draw.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# TOP LEVEL
def build(path):
    library = gdstk.Library("sense_pair", unit=1e-6, precision=1e-9)
    top = library.new_cell("sense_pair")
    core = library.new_cell("sense_core")
    draw = Drawing(top)
    core_pins = draw_core(core)
    diode = pnp_cell(library)

    # ARRAY
    kinds = row_kinds()
    columns, rows = COLUMNS + 2, len(kinds)
    right = (columns - 1) * PITCH + UNIT
    top_edge = (rows - 1) * PITCH + UNIT
    centre = right / 2
    middle = UNIT / 2
    gap = UNIT + (PITCH - UNIT) / 2
    half = STRIPE / 2
    bars = {"a": -BAR, "b": right + BAR}
    for j, kind in enumerate(kinds):
        y = j * PITCH
        level = y + middle
        for i in range(columns):
            x = i * PITCH
            draw.rect(CAPM, x, y, x + UNIT, y + UNIT)
            draw.rect(VIA3, x + middle - 0.1, level - 0.1, x + middle + 0.1, level + 0.1)

        # A dummy row is one grounded line, tied to the plane between its units.
        if kind == "dummy":
            draw.rect(MET4, middle - half, level - half, right - middle + half, level + half)
            for i in range(0, columns - 1, 8):
                x = i * PITCH + gap
                draw.rect(VIA3, x - 0.1, level - 0.1, x + 0.1, level + 0.1)
            continue

        # The end units of an active row are dummies, tied outwards.
        for x in (-TIE, right + TIE):
            draw.rect(VIA3, x - 0.1, level - 0.1, x + 0.1, level + 0.1)
        draw.rect(MET4, -TIE - half, level - half, middle + half, level + half)
        draw.rect(MET4, right - middle - half, level - half, right + TIE + half, level + half)

        # A row leaves through the gap beside its end dummy, on the side of its own bar.
        first, last = PITCH + middle, COLUMNS * PITCH + middle
        draw.rect(MET4, first - half, level - half, last + half, level + half)
        side = gap if kind == "a" else right - gap
        start = first if kind == "a" else last
        draw.wire(MET4, STRIPE, (start, level), (side, level), (side, y + gap), (bars[kind], y + gap))

    draw.rect(MET3, -MARGIN, -MARGIN, right + MARGIN, top_edge + MARGIN)

    # BARS
    # Both bars span the same rows and reach the same run height, so the cores see the same wire.
    run = top_edge + RUN
    for x in bars.values():
        draw.rect(MET4, x - half, PITCH + gap - half, x + half, run + half)

    # CORES AND DIODES
    band = top_edge + BAND
    group = centre - (3 * PNP_PITCH + 6.7) / 2
    for k in range(4):
        top.add(gdstk.Reference(diode, (group + k * PNP_PITCH, band)))
        draw_diode(draw, group + k * PNP_PITCH, band, k in (1, 2), mirrored=k == 3)
    inner = centre + (3 * PNP_PITCH + 6.7) / 2 + 1.0
    top.add(gdstk.Reference(core, (inner, band)))
    top.add(gdstk.Reference(core, (2 * centre - inner, band), rotation=math.pi, x_reflection=True))
    outer = (2 * centre - inner - CORE_WIDTH, inner + CORE_WIDTH)
    draw.rect(MET1, outer[0], band + RAIL[0], outer[1], band + RAIL[1])
    draw.rect(MET1, outer[0], band + SUPPLY[0], outer[1], band + SUPPLY[1])

    # CORE WIRING
    # The emitter and the precharge switch of each core drop on met2 to its run.
    for side, name in ((1, "cap_b"), (-1, "cap_a")):
        place = lambda point: (centre + side * (inner - centre + point[0]), band + point[1])
        pnp_x = group + (2 if side == 1 else 1) * PNP_PITCH
        drops = [pnp_x + 3.35, place(core_pins["cap"])[0]]
        for x, y in ((drops[0], band + 3.35), place(core_pins["cap"])):
            draw.wire(MET2, 0.4, (x, y), (x, run))
            stack(draw, x, run)
        inner_end = max(drops) if side == -1 else min(drops)
        draw.wire(MET4, STRIPE, (bars[name[-1]], run), (inner_end, run))
        base_x, base_y = place(core_pins["base"])
        base_end = pnp_x + (5.3 if side == 1 else 1.4)
        draw.wire(MET2, 0.32, (base_x, base_y), (base_end, base_y))
        draw.via_at(VIA1, base_end, base_y)
        for port in ("pre", "run"):
            x, y = place(core_pins[port])
            draw.label(MET2, f"{port}_{name[-1]}", x, y)

    # GROUND
    # The core rail drops between the two emitters to the bottom-plate plane.
    draw.via(VIA1, centre - 0.075, band + 0.225, centre + 0.075, band + 0.375)
    draw.wire(MET2, 0.4, (centre, band + 0.3), (centre, top_edge + MARGIN / 2))
    draw.via_at(VIA2, centre, top_edge + MARGIN / 2)

    # PORTS
    for core, x in bars.items():
        draw.label(MET4, f"cap_{core}", x, PITCH + gap)
    draw.label(MET1, "vss", outer[0] + 0.5, band + 0.3)
    draw.label(MET1, "vdda_g", outer[0] + 0.5, band + (SUPPLY[0] + SUPPLY[1]) / 2)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser(description="Draw the two sensing cores as one block.")
    parser.add_argument("output", type=Path, nargs="?", default=Path("build/layout/sense_pair.gds"))
    build(parser.parse_args().output)


if __name__ == "__main__":
    main()
