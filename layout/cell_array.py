#!/usr/bin/env python3
# ==============================================================================
# cell_array.py  Common-centroid current-cell array in gdstk
# ==============================================================================
"""Draws cell_array as rows of finger devices joined by metal bars and tracks.

Every device is a row of fingers. Its sources and drains are joined by Metal2
bars and its gates by a Metal1 strip over the poly comb, and each of these
runs only as far as the Metal3 track of its net, except supply bars, which
cross the whole lane. Each lane (an array column or a peripheral slice) has
one track for every net that it uses. Nets that leave a lane run on Metal4
buses between the array and the slices, reached by the array's tracks
directly and by the slices through Metal5. The bias lines, the outputs, the
sense nodes and the switch gates have a vssa track or bus on either side.
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL3_TEXT = (30, 25)
METAL4_TEXT = (50, 25)
SUBSTRATE_TEXT = (40, 25)

GRID = 0.005

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

UNIT_FINGERS = 8
UNIT_FINGER_W = 1.75
UNIT_L = 5.6
HALF_W = 0.875
TRIM_BITS = 5
UNARY = 15
BINARY = 4
UNARY_UNITS = 14

COLUMNS = 18
ROWS = 16
SITE_ROWS = 4            # device rows of two fingers in one unit site
COLUMN_PITCH = 13.2
LANE_GAP = 0.3
TRACK_PITCH = 0.6
TRACK_W = 0.3
VIA = 0.19

OUTER = 0.34             # end diffusion, contact 0.07 from the active edge
INNER = 0.38             # shared diffusion between two gates
PAD = 0.3                # smallest contacted active
ROW_GAP = 0.25
TAP_ROW = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

class Canvas:
    """One flat cell, and the bars and ties that tracks connect to."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.bars = defaultdict(list)       # lane: [(net, y, x0, x1, layer)]
        self.ties = defaultdict(list)       # lane: [(net, y)]

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def device_row(canvas, lane, x, y, fingers, width, length, source, drain, gate, pmos=False):
    """A row of fingers from x, with its source bar at y. Even diffusions are
    sources, odd ones drains. Returns the top of the row."""
    lane_x0, lane_x1 = lane
    pad = max(width, PAD)
    dogbone = width < PAD
    bottom = y + 0.55
    channel = bottom + (pad - width) / 2
    poly_bar = bottom + pad + 0.2

    # diffusions and gates along the row
    diffusions, gates, cursor = [], [], x
    for index in range(fingers + 1):
        if dogbone:
            span, contact = PAD, cursor + PAD / 2
        elif index == 0:
            span, contact = OUTER, cursor + 0.15
        elif index == fingers:
            span, contact = OUTER, cursor + OUTER - 0.15
        else:
            span, contact = INNER, cursor + INNER / 2
        diffusions.append((cursor, cursor + span, contact))
        cursor += span
        if index < fingers:
            cursor += 0.07 if dogbone else 0.0
            gates.append(cursor)
            cursor += length + (0.07 if dogbone else 0.0)
    right = cursor

    # active
    if dogbone:
        for left, end, _ in diffusions:
            canvas.box(ACTIV, left, bottom, end, bottom + PAD)
        canvas.box(ACTIV, x, channel, right, channel + width)
    else:
        canvas.box(ACTIV, x, bottom, right, bottom + width)
    if pmos:
        canvas.box(PSD, x - 0.3, bottom - 0.3, right + 0.3, poly_bar + 0.46)

    # poly comb and its contacts
    for left in gates:
        canvas.box(POLY, left, channel - 0.18, left + length, poly_bar + 0.36)
    centres = [left + length / 2 for left in gates]
    canvas.box(POLY, min(gates[0], centres[0] - 0.15), poly_bar,
               max(gates[-1] + length, centres[-1] + 0.15), poly_bar + 0.36)
    for centre in centres:
        canvas.box(CONT, centre - 0.08, poly_bar + 0.1, centre + 0.08, poly_bar + 0.26)
    comb = (centres[0] - 0.25, centres[-1] + 0.25)

    # diffusion contacts, stubs and bars
    count = int((pad - 0.14 - 0.16) / 0.36 + 1e-9) + 1
    first = bottom + (pad - (count - 1) * 0.36 - 0.16) / 2
    drain_y = bottom + pad / 2
    sources, drains = [], []
    for index, (_, _, contact) in enumerate(diffusions):
        for n in range(count):
            canvas.box(CONT, contact - 0.08, first + n * 0.36, contact + 0.08, first + n * 0.36 + 0.16)
        if index % 2 == 0:
            canvas.box(METAL1, contact - 0.105, y + 0.005, contact + 0.105, bottom + pad - 0.02)
            canvas.cut(VIA1, contact, y + 0.15)
            sources.append(contact)
        else:
            canvas.box(METAL1, contact - 0.105, bottom - 0.12, contact + 0.105, bottom + pad + 0.02)
            canvas.cut(VIA1, contact, drain_y)
            drains.append(contact)
    canvas.bars[lane] += [(source, y + 0.15, min(sources), max(sources), METAL2),
                          (drain, drain_y, min(drains), max(drains), METAL2),
                          (gate, poly_bar + 0.18, comb[0], comb[1], METAL1)]
    return poly_bar + 0.36


def device_width(fingers, width, length):
    if width < PAD:
        return 2 * PAD + length + 0.14
    return 2 * OUTER + fingers * length + (fingers - 1) * INNER


def tap_row(canvas, lanes, x0, x1, y, net, well=False):
    """Substrate (or well) tie across x0..x1; its Metal1 meets the track of
    net in each of the lanes through a via stack."""
    canvas.box(ACTIV, x0, y + 0.32, x1, y + 0.68)
    if well:
        canvas.box(NWELL, x0 - 0.24, y + 0.08, x1 + 0.24, y + 0.92)
    else:
        canvas.box(PSD, x0 - 0.03, y + 0.29, x1 + 0.03, y + 0.71)
        canvas.box(SUBSTRATE, x0, y + 0.32, x1, y + 0.68)
    steps = int((x1 - x0 - 0.36) / 0.5)
    for n in range(steps + 1):
        left = x0 + 0.1 + n * 0.5
        canvas.box(CONT, left, y + 0.42, left + 0.16, y + 0.58)
    canvas.box(METAL1, x0 + 0.05, y + 0.37, x1 - 0.05, y + 0.63)
    for lane in lanes:
        canvas.ties[lane].append((net, y + 0.5))
    return y + TAP_ROW


# ------------------------------------------------------------------------------
# Tracks and buses
# ------------------------------------------------------------------------------

def track_order(nets):
    """Track names across a lane, with a vssa shield on each side of every
    guarded net. vssa comes first, then the guarded nets."""
    guarded = [net for net in nets if is_guarded(net)]
    others = [net for net in nets if not is_guarded(net) and net != "vssa"]
    order = ["vssa"]
    for net in guarded:
        order += [net, "vssa"]
    return order + others


def draw_tracks(canvas, lane, nets, reach):
    """Metal3 tracks in track_order, joined to their bars and ties. reach[net]
    holds the y values that the tracks of net must also get to. Returns
    {net: [x]}."""
    lane_x0, lane_x1 = lane
    order = track_order(nets)
    places = defaultdict(list)
    for index, net in enumerate(order):
        places[net].append(lane_x0 + 0.3 + index * TRACK_PITCH)
    if lane_x0 + 0.3 + (len(order) - 1) * TRACK_PITCH > lane_x1 - 0.3:
        raise SystemExit(f"cell_array: lane at {lane_x0:g} um needs {len(order)} tracks, more than it holds")
    spans = defaultdict(list)
    for net, y, left, right, layer in canvas.bars[lane]:
        if net not in places:
            continue
        if net in SUPPLIES and layer == METAL2:
            # supply bars run across the lane and meet every track of their net
            canvas.box(METAL2, lane_x0, y - 0.15, lane_x1, y + 0.15)
            xs = places[net]
        else:
            xs = [min(places[net], key=lambda x: abs(x - (left + right) / 2))]
        for x in xs:
            if layer == METAL1:
                canvas.box(METAL1, min(left, x - 0.25), y - 0.13, max(right, x + 0.25), y + 0.13)
                canvas.cut(VIA1, x, y)
                canvas.box(METAL2, x - 0.3, y - 0.15, x + 0.3, y + 0.15)
            else:
                start, end = min(left, x) - 0.15, max(right, x) + 0.15
                grow = max(0.0, 0.6 - (end - start)) / 2
                canvas.box(METAL2, start - grow, y - 0.15, end + grow, y + 0.15)
            canvas.cut(VIA2, x, y)
            spans[x].append(y)
    for net, y in canvas.ties[lane]:
        for x in places[net]:
            canvas.box(METAL1, x - 0.15, y - 0.13, x + 0.15, y + 0.13)
            canvas.cut(VIA1, x, y)
            canvas.box(METAL2, x - 0.3, y - 0.15, x + 0.3, y + 0.15)
            canvas.cut(VIA2, x, y)
            spans[x].append(y)
    for net, xs in places.items():
        for x in xs:
            ends = spans[x] + reach.get(net, [])
            canvas.box(METAL3, x - TRACK_W / 2, min(ends) - 0.15, x + TRACK_W / 2, max(ends) + 0.15)
    return places


# ------------------------------------------------------------------------------
# Unit assignment
# ------------------------------------------------------------------------------

def trim_sites():
    """{(column, row): (cell, part)} of the trim fingers. Parts are a (bits
    0 to 2), b (bit 3), c and d (bit 4)."""
    sites = {}
    for cell in range(12):
        column = cell + 3
        for row, part in zip((6, 7, 8, 9), "cabd"):
            sites[column, row] = (cell, part)
    for cell, column in zip((12, 13, 14), (0, 1, 2)):
        sites[column, 7], sites[column, 8] = (cell, "c"), (cell, "a")
        sites[COLUMNS - 1 - column, 7], sites[COLUMNS - 1 - column, 8] = (cell, "b"), (cell, "d")
    return sites


def assign_units():
    """{(column, row): owner} for every site outside the trim band. Owners are
    ("unary", k), ("binary", j), ("spare",), ("half",) and ("dummy",).

    Sites come in pairs mirrored through the array centre, so a linear
    gradient cancels in every cell that takes whole pairs. Pairs are dealt by
    distance from the centre, one band at a time, so that every unary cell
    takes about the same share of inner and outer pairs."""
    taken = trim_sites()
    pairs = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            partner = (COLUMNS - 1 - column, ROWS - 1 - row)
            if (column, row) in taken or (column, row) > partner:
                continue
            dx = (column - (COLUMNS - 1) / 2) * COLUMN_PITCH
            dy = (row - (ROWS - 1) / 2) * site_pitch()
            pairs.append((dx * dx + dy * dy, (column, row), partner))
    pairs.sort()

    owners = {}
    singles = [("binary", 0), ("spare",), ("half",), ("dummy",)]
    for (_, first, second), (one, two) in zip(pairs[:2], (singles[:2], singles[2:])):
        owners[first], owners[second] = one, two
    # the binary pair of each band
    rounds = [("binary", 3), ("binary", 2), ("binary", 3), ("binary", 1), ("binary", 3), ("binary", 2), ("binary", 3)]
    rest = pairs[2:]
    for band, extra in enumerate(rounds):
        band_owners = [("unary", k) for k in range(UNARY)]
        band_owners.insert((band * 5) % (UNARY + 1), extra)
        if band % 2:
            band_owners.reverse()
        for (_, first, second), owner in zip(rest[band * 16:(band + 1) * 16], band_owners):
            owners[first] = owners[second] = owner
    return owners


def site_pitch():
    return TAP_ROW + SITE_ROWS * (UNIT_FINGER_W + 1.11 + ROW_GAP)


def unit_places():
    """{owner: [(x, y)]} of the unit site centres in um, trim sites left out."""
    places = defaultdict(list)
    for (column, row), owner in assign_units().items():
        places[owner].append(((column - (COLUMNS - 1) / 2) * COLUMN_PITCH, (row - (ROWS - 1) / 2) * site_pitch()))
    return places


# ------------------------------------------------------------------------------
# Systematic error
# ------------------------------------------------------------------------------

def systematic_inl(places, gradient):
    """Worst INL in LSB of the DAC whose unit at (x, y) um carries
    1 + gradient(x, y). The 2 LSB of trim in each unary cell carry none."""
    wanted = {("unary", k): UNARY_UNITS for k in range(UNARY)} | {("binary", j): 1 << j for j in range(BINARY)}
    for owner, count in wanted.items():
        if len(places.get(owner, ())) != count:
            raise ValueError(f"{owner} has {len(places.get(owner, ()))} unit sites, not {count}")

    def total(owner):
        return sum(1.0 + gradient(x, y) for x, y in places[owner])

    unary = [total(("unary", k)) + 2.0 for k in range(UNARY)]
    binary = [total(("binary", j)) for j in range(BINARY)]
    outputs = []
    for code in range(256):
        level = code >> 4
        outputs.append(sum(unary[:level]) + sum(binary[j] for j in range(BINARY) if code >> j & 1))
    lsb = (outputs[-1] - outputs[0]) / 255
    return max(abs((value - outputs[0]) / lsb - code) for code, value in enumerate(outputs))


def one_sided_places():
    """The same owners filled column by column from one corner."""
    places, order = defaultdict(list), []
    owners = [owner for owner, sites in sorted(unit_places().items()) for _ in sites]
    owners.sort(key=lambda owner: (owner[0] != "unary", owner))
    for column in range(COLUMNS):
        for row in range(ROWS):
            order.append(((column - (COLUMNS - 1) / 2) * COLUMN_PITCH, (row - (ROWS - 1) / 2) * site_pitch()))
    for owner, place in zip(owners, order):
        places[owner].append(place)
    return places


def gradients():
    """Linear and quadratic gradients of 1% per mm, as (name, function)."""
    per_um = 0.01 / 1000
    return [("linear x", lambda x, y: per_um * x),
            ("linear y", lambda x, y: per_um * y),
            ("linear diagonal", lambda x, y: per_um * (x + y) / math.sqrt(2)),
            ("quadratic", lambda x, y: per_um * (x * x + y * y) / 1000)]


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def site_rows(owner, trim_part=None):
    """(fingers, width, drain, gate) of the four device rows of one site."""
    kind = owner[0]
    if kind == "unary":
        return [(2, UNIT_FINGER_W, f"tail{owner[1]}", "vbn")] * SITE_ROWS
    if kind == "binary":
        return [(2, UNIT_FINGER_W, f"btail{owner[1]}", "vbn")] * SITE_ROWS
    if kind == "spare":
        return [(2, UNIT_FINGER_W, "stail", "vbn")] * SITE_ROWS
    if kind == "half":
        return [(1, HALF_W, "halftail", "vbn")] + [(2, UNIT_FINGER_W, "vssa", "vssa")] * 3
    if kind == "trim":
        cell, tail = owner[1], f"tail{owner[1]}"
        gate = [f"gate{cell}_{bit}" for bit in range(TRIM_BITS)]
        if trim_part == "a":
            return [(1, UNIT_FINGER_W, tail, gate[0]), (2, UNIT_FINGER_W, tail, gate[1]),
                    (2, UNIT_FINGER_W, tail, gate[2]), (2, UNIT_FINGER_W, tail, gate[2])]
        return [(2, UNIT_FINGER_W, tail, gate[3 if trim_part == "b" else 4])] * SITE_ROWS
    return [(2, UNIT_FINGER_W, "vssa", "vssa")] * SITE_ROWS


def draw_array(canvas):
    """Sites with a ring of dummies. Returns {lane: top y} of every column."""
    owners, trims = assign_units(), trim_sites()
    row_pitch = UNIT_FINGER_W + 1.11 + ROW_GAP
    lanes = []
    for column in range(COLUMNS + 2):
        x0 = column * COLUMN_PITCH
        lanes.append((x0, x0 + COLUMN_PITCH - LANE_GAP))
    width = (COLUMNS + 2) * COLUMN_PITCH - LANE_GAP
    y = 0.0
    for row in range(ROWS + 2):
        tap_row(canvas, lanes, 0.0, width, y, "vssa")
        for column, lane in enumerate(lanes):
            inside = (column - 1, row - 1)
            if inside in trims:
                rows = site_rows(("trim", trims[inside][0]), trims[inside][1])
            else:
                rows = site_rows(owners.get(inside, ("dummy",)))
            for index, (fingers, finger_width, drain, gate) in enumerate(rows):
                device_row(canvas, lane, lane[0] + 0.32, y + TAP_ROW + index * row_pitch,
                           fingers, finger_width, UNIT_L, "vssa", drain, gate)
        y += site_pitch()
    tap_row(canvas, lanes, 0.0, width, y, "vssa")
    return lanes, y + TAP_ROW


# ------------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------------

def unary_slice(k):
    """Devices of unary cell k from the bottom, and its ports."""
    devices = [("tap",),
               (16, 3.0, 0.5, f"tail{k}", f"cs{k}", "vbc"),
               (16, 1.0, 0.2, f"cs{k}", "outp", f"swp{k}"),
               (16, 1.0, 0.2, f"cs{k}", "outn", f"swn{k}"),
               (16, 1.0, 0.2, f"cs{k}", "sense_a", f"cal{k}"),
               ("tap",)]
    for bit in range(TRIM_BITS):
        fingers = 1 << bit
        gate, trim, inverse = f"gate{k}_{bit}", f"trim{5 * k + bit}", f"tb{k}_{bit}"
        devices += [(fingers, 0.3, 0.13, gate, "vbn", trim),
                    (fingers, 0.3, 0.13, "vssa", gate, inverse),
                    (1, 0.3, 0.13, "vssa", inverse, trim)]
        if bit in (1, 3):
            devices.append(("tap",))
    devices.append(("tap",))
    devices.append(("well",))
    for bit in range(TRIM_BITS):
        devices.append((1, 0.15, 2.0, "vdda", f"tb{k}_{bit}", "vssa", "pmos"))
    ports = [f"swp{k}", f"swn{k}", f"cal{k}"] + [f"trim{5 * k + bit}" for bit in range(TRIM_BITS)]
    return devices, ports


def binary_slice(j):
    size = 1 << j
    devices = [("tap",),
               (size, 3.0, 0.5, f"btail{j}", f"bcs{j}", "vbc"),
               (size, 1.0, 0.2, f"bcs{j}", "outp", f"bswp{j}"),
               (size, 1.0, 0.2, f"bcs{j}", "outn", f"bswn{j}"),
               (size, 1.0, 0.2, f"bcs{j}", "sense_b", f"bcal{j}"),
               ("tap",)]
    return devices, [f"bswp{j}", f"bswn{j}", f"bcal{j}"]


def spare_slice():
    devices = [("tap",),
               (1, 3.0, 0.5, "stail", "scs", "vbc"),
               (1, 1.0, 0.2, "scs", "sense_b", "spare_cal"),
               (1, 1.0, 0.2, "scs", "vdda", "vbc"),
               (1, 0.2, 0.5, "halftail", "hdrain", "vbc"),
               (1, 0.3, 0.13, "hdrain", "sense_b", "half"),
               (1, 0.3, 0.13, "hdrain", "vdda", "vbc"),
               ("tap",)]
    return devices, ["spare_cal", "half"]


def slice_nets(devices):
    nets = ["vssa"]
    for device in devices:
        if device[0] == "well":
            nets.append("vdda")
        elif device[0] != "tap":
            nets += [net for net in device[3:6] if net not in nets]
    # a sense node track is matched by a dummy track of the other node
    for one, other in (("sense_a", "sense_b"), ("sense_b", "sense_a")):
        if one in nets and other not in nets:
            nets.append(other)
    return list(dict.fromkeys(nets))


def slice_width(devices):
    widest = max(device_width(*device[:3]) for device in devices if device[0] not in ("tap", "well"))
    return snap(max(widest + 0.6, len(track_order(slice_nets(devices))) * TRACK_PITCH + 0.3))


def draw_slice(canvas, x0, y0, devices):
    """Stacks the devices of one slice from y0. Returns its lane and top."""
    nets = slice_nets(devices)
    width = slice_width(devices)
    lane = (x0, x0 + width)
    y, well_start = y0, None
    for device in devices:
        if device[0] == "tap":
            y = tap_row(canvas, [lane], x0 + 0.3, x0 + width - 0.3, y, "vssa")
        elif device[0] == "well":
            well_start = y + 0.35
            y = tap_row(canvas, [lane], x0 + 0.7, x0 + width - 0.7, well_start, "vdda", well=True)
        else:
            fingers, finger_width, length, source, drain, gate = device[:6]
            active = device_width(fingers, finger_width, length)
            top = device_row(canvas, lane, x0 + (width - active) / 2, y, fingers, finger_width, length,
                             source, drain, gate, pmos=len(device) > 6)
            y = top + ROW_GAP
    if well_start is not None:
        # wells of neighbouring slices overlap into one
        canvas.box(NWELL, x0 - LANE_GAP, well_start, x0 + width + LANE_GAP, y + 0.2)
        y += 0.5
    return lane, y, nets


# ------------------------------------------------------------------------------
# Top
# ------------------------------------------------------------------------------

SHARED = ["outp", "outn", "sense_a", "sense_b", "vbn", "vbc", "vdda", "vssa"]
SUPPLIES = ["vssa", "vdda"]
GUARDED = ["vbn", "vbc", "outp", "outn", "sense_a", "sense_b"]


def is_guarded(net):
    return net in GUARDED or re.fullmatch(r"b?sw[pn]\d+", net) is not None


def draw(canvas):
    array_lanes, array_top = draw_array(canvas)
    array_nets = {lane: list(dict.fromkeys(["vssa"] + [bar[0] for bar in canvas.bars[lane]])) for lane in array_lanes}

    # a bus for every net of more than one lane, and for the shared ports
    slices = [unary_slice(k) for k in range(UNARY)] + [binary_slice(j) for j in range(BINARY)] + [spare_slice()]
    lanes_of = defaultdict(int)
    for nets in list(array_nets.values()) + [slice_nets(devices) for devices, _ in slices]:
        for net in nets:
            lanes_of[net] += 1
    bus_nets = [net for net, count in lanes_of.items() if count > 1 or net in SHARED]
    # vbn at the bottom, the nets of the slices alone at the top
    lower = track_order([net for net in bus_nets if net in ("vssa", "vbn") or net not in GUARDED])
    upper = track_order(["vssa"] + [net for net in bus_nets if net in GUARDED and net != "vbn"])
    bus_rows = lower + upper
    bus_y = defaultdict(list)
    for index, net in enumerate(bus_rows):
        bus_y[net].append(array_top + 1.0 + index * TRACK_PITCH)
    drop_y = array_top + 1.0 + len(bus_rows) * TRACK_PITCH + 0.6
    slice_y = drop_y + 0.8

    # slices, centred over the array
    total = sum(slice_width(devices) + LANE_GAP for devices, _ in slices)
    x = snap(((COLUMNS + 2) * COLUMN_PITCH - total) / 2)
    placed = []
    for devices, ports in slices:
        lane, top, nets = draw_slice(canvas, x, slice_y, devices)
        placed.append((lane, top, nets, ports))
        x = lane[1] + LANE_GAP
    slice_top = max(top for _, top, _, _ in placed)

    # array tracks up to their buses, vssa through every shield bus
    spans = defaultdict(list)
    for lane in array_lanes:
        places = draw_tracks(canvas, lane, array_nets[lane], {net: [max(bus_y[net])] for net in array_nets[lane]})
        for net, xs in places.items():
            for x in xs:
                for y in bus_y[net]:
                    canvas.cut(VIA3, x, y)
                spans[net].append(x)

    # slice tracks, down to the buses through Metal5, ports at the top
    for lane, top, nets, ports in placed:
        reach = {net: [drop_y] for net in nets if net in bus_y}
        reach.update({net: [slice_top + 0.5] for net in ports})
        sense = [bar[1] for bar in canvas.bars[lane] if bar[0] in ("sense_a", "sense_b")]
        for net in ("sense_a", "sense_b"):
            reach[net] += sense
        places = draw_tracks(canvas, lane, nets, reach)
        for net, xs in places.items():
            for x in xs:
                if net in ports:
                    canvas.label(METAL3_TEXT, net, x, slice_top + 0.4)
                elif net in bus_y:
                    y = min(bus_y[net])
                    canvas.cut(VIA3, x, drop_y)
                    canvas.box(METAL4, x - 0.15, drop_y - 0.25, x + 0.15, drop_y + 0.25)
                    canvas.cut(VIA4, x, drop_y)
                    canvas.box(METAL5, x - 0.15, y - 0.15, x + 0.15, drop_y + 0.15)
                    canvas.cut(VIA4, x, y)
                    spans[net].append(x)

    # buses
    for net, ys in bus_y.items():
        if not spans[net]:
            raise SystemExit(f"cell_array: bus {net} reaches no track")
        for y in ys:
            canvas.box(METAL4, min(spans[net]) - 0.3, y - 0.15, max(spans[net]) + 0.3, y + 0.15)
        if net in SHARED:
            canvas.label(METAL4_TEXT, net, min(spans[net]) - 0.15, ys[0])
    canvas.label(SUBSTRATE_TEXT, "vssa", 0.5, 0.5)
    return slice_top


# ------------------------------------------------------------------------------
# Floorplan picture
# ------------------------------------------------------------------------------

def floorplan_png(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = plt.get_cmap("tab20")
    figure, axes = plt.subplots(figsize=(5.2, 4.8), dpi=80)
    owners, trims = assign_units(), trim_sites()
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            owner = owners.get((column, row))
            if (column, row) in trims:
                cell, part = trims[column, row]
                colour, text = colours(cell % 20), f"t{cell}{part}"
            elif owner and owner[0] == "unary":
                colour, text = colours(owner[1] % 20), str(owner[1])
            elif owner and owner[0] == "binary":
                colour, text = "white", f"b{1 << owner[1]}"
            elif owner and owner[0] in ("spare", "half"):
                colour, text = "white", owner[0][0]
            else:
                colour, text = "0.8", ""
            hatch = "//" if (column, row) in trims else None
            axes.add_patch(plt.Rectangle((column, row), 0.95, 0.95, facecolor=colour, edgecolor="black",
                                         linewidth=0.3, hatch=hatch))
            axes.text(column + 0.47, row + 0.47, text, ha="center", va="center", fontsize=4.5)
    axes.set_xlim(-1.2, COLUMNS + 1.2)
    axes.set_ylim(-1.2, ROWS + 1.2)
    axes.set_aspect(site_pitch() / COLUMN_PITCH)
    axes.axis("off")
    axes.set_title("cell_array sites: unary cell, binary b, spare s, half h, trim t (hatched), dummy grey", fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/layout/cell_array.gds")
    parser.add_argument("--png", default="doc/cell_array_floorplan.png")
    args = parser.parse_args()

    canvas = Canvas("cell_array")
    draw(canvas)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    box = canvas.cell.bounding_box()
    print(f"cell_array: {args.gds}, {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")

    centroid, one_sided = unit_places(), one_sided_places()
    print(f"{'gradient (1% per mm)':<24}{'centroid INL':>14}{'one-sided INL':>15}")
    for name, gradient in gradients():
        print(f"{name:<24}{systematic_inl(centroid, gradient):>12.4f} LSB{systematic_inl(one_sided, gradient):>11.4f} LSB")
    if args.png:
        floorplan_png(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
