# ============================================================================
# caspian_core.py
# Placement and wiring of the drawn core
# ============================================================================

import os
import klayout.db as db

OUT = "build/layout/caspian_core.gds"

# ----------------------------------------------------------------------------
# Layers and spacings (um)
# ----------------------------------------------------------------------------
LAYERS     = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
              "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0)}
CUT        = {"cont": (0.16, 0.40), "via1": (0.19, 0.41), "via2": (0.19, 0.41)}

STRIP      = 0.26          # Metal1 over each source and drain
STRAP      = (0.64, 1.00)  # gate strap, from the diffusion edge
JOG        = 0.40
GATE_BUS   = 0.60
GATE_FIRST = 1.70          # diffusion edge to the nearest gate bus
GATE_STEP  = 1.10
ZONE       = 5.10          # tap top to the diffusion of the row above
CLEAR      = 1.20          # diffusion to the tap above, past the PCells' thick oxide
BUS        = 1.60
TAP        = 1.00
RING_GAP   = 1.50
GAP        = 0.80          # between diffusion islands
WELL_TAP   = 1.50          # either side of a keeper's ntap
WELL_GAP   = 4.80          # after a keeper, for its well and buried layer
TRUNK      = 0.80
PITCH      = 1.40
ARRAY_X    = 3.00

# ----------------------------------------------------------------------------
# Devices: finger width, length, nets of the strips and of the gates
# ----------------------------------------------------------------------------
def mos(kind, width, length, strips, gates, well=None):
    return {"kind": kind, "w": width, "l": length, "strips": strips, "gates": gates, "well": well}

def group(width, length, outer, inner, gate):
    return mos("nmosHV", width, length, [outer, inner, outer], [gate, gate])

def dummy(width, length):
    return mos("nmosHV", width, length, ["VSS", "VSS"], ["VSS"])

def leg(side, weight):
    return mos("nmosHV", 24, 0.5, [f"SEL{side}{weight}", f"CAS{side}"], ["BOTTOM"])

# followers ABBA BAAB in two-finger groups, so each side has one end dummy as a neighbour;
# bootstrap fingers p p n n n n p p on a shared drain
A = group(70, 0.9, "SFP", "DP", "INP")
B = group(70, 0.9, "SFN", "DN", "INN")
BOOT = mos("nmosHV", 50, 0.45, ["VDD", "DP", "VDD", "DN", "VDD", "DN", "VDD", "DP", "VDD"],
           ["GP", "GP", "GN", "GN", "GN", "GN", "GP", "GP"])
ROW_F = [dummy(70, 0.9), A, B, B, A, B, A, A, B, dummy(70, 0.9), BOOT]

# cascodes P N N P about the reference cascode
CP = group(54, 0.45, "CASP", "SFP", "IBIAS")
CN = group(54, 0.45, "CASN", "SFN", "IBIAS")
CR = mos("nmosHV", 10.8, 0.45, ["CASR", "BOTTOM"], ["IBIAS"])
ROW_C = [dummy(54, 0.45), CP, CN, CR, CN, CP, dummy(54, 0.45)]

# bottom devices, one finger each, sides swapped in the mirror image about the reference;
# the left half's p fingers lie 3, 6, 8 and 10 pitches out, so weight 9 is common-centroid
BR = mos("nmosHV", 12, 0.5, ["SELR", "CASR"], ["BOTTOM"])
ROW_B = ([dummy(24, 0.5)] + [leg(side, 9) for side in "PNPNPNNPN"] + [leg("P", 1), BR, leg("N", 1)]
         + [leg(side, 9) for side in "PNPPNPNPN"] + [dummy(24, 0.5)])

# select switches and keepers, thin oxide but for XKR
ROW_S = [mos("pmos", 1, 1, ["SFP", "VSS"], ["ENLO"], well="SFP"),
         mos("pmos", 1, 1, ["SFN", "VSS"], ["ENLO"], well="SFN"),
         mos("nmos", 22.5, 0.13, ["VSS", "SELP9", "VSS", "SELN9", "VSS"], ["ENHI"] * 4),
         mos("nmos", 5, 0.13, ["SELP1", "VSS", "SELN1"], ["ENLO"] * 2),
         mos("nmos", 2.5, 0.13, ["SELR", "VSS"], ["ENLO"]),
         mos("pmosHV", 2, 0.5, ["IBIAS", "VSS"], ["ENLO"], well="IBIAS")]

# rows from the bottom, each with the buses over it and the gate buses under it
ROWS = [{"devices": ROW_S, "height": 22.5, "thick": False, "under": ["ENHI", "ENLO"],
         "over": ["VSS", "SFP", "SFN", "IBIAS", "SELP9", "SELN9", "SELP1", "SELN1", "SELR"]},
        {"devices": ROW_B, "height": 24.0, "thick": True, "under": ["BOTTOM"],
         "over": ["SELR", "CASR", "SELP1", "SELN1", "SELP9", "SELN9", "CASP", "CASN"]},
        {"devices": ROW_C, "height": 54.0, "thick": True, "under": ["IBIAS"],
         "over": ["CASR", "BOTTOM", "CASP", "CASN", "SFP", "SFN"]},
        {"devices": ROW_F, "height": 70.0, "thick": True, "under": ["INP", "INN", "GP"],
         "over": ["DP", "VDD", "DN", "SFP", "SFN"]}]
TOP_GATES = ["GN"]

# SFP and SFN each run between two bias trunks rather than side by side
TRUNKS = ["IBIAS", "SFP", "BOTTOM", "SFN", "CASR", "CASP", "CASN", "SELP9", "SELN9", "SELP1", "SELN1", "SELR"]
LABELS = ["INP", "INN", "GP", "GN", "IBIAS", "ENLO", "ENHI", "SFP", "SFN", "VDD", "DP", "DN"]

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("caspian_core")

def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

def cuts(layer, x0, y0, x1, y1):
    size, pitch = CUT[layer]
    across = max(1, int((x1 - x0 - size - 0.12) / pitch + 1))
    along = max(1, int((y1 - y0 - size - 0.12) / pitch + 1))
    left = (x0 + x1 - (across - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (along - 1) * pitch - size) / 2
    for i in range(across):
        for j in range(along):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)

def label(number, net, x, y):
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, x, y))

def pcell(name, x, y, **params):
    strings = {key: f"{value}u" if key in ("w", "l") else value for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", strings)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell

def spans(cell, layer):
    found = {(round(shape.dbox.left, 3), round(shape.dbox.right, 3))
             for shape in cell.shapes(layout.layer(*LAYERS[layer])).each()}
    return sorted(found)

strips, straps, buses = [], [], []

def bus(net, y, height, xs, gate=False):
    buses.append({"net": net, "y": y, "height": height, "xs": xs, "gate": gate})
    return buses[-1]

# ----------------------------------------------------------------------------
# One row of diffusion islands, left to right
# ----------------------------------------------------------------------------
def draw_row(devices, base, height, x):
    for device in devices:
        if device["well"]:
            tap_x = x + WELL_TAP
            pcell("ntap1", tap_x, base, w=TAP, l=TAP)
            x = tap_x + TAP + WELL_TAP
        fingers = len(device["gates"])
        cell = pcell(device["kind"], x, base, w=round(device["w"] * fingers, 3), l=device["l"], ng=fingers)
        width = cell.dbbox_per_layer(layout.layer(*LAYERS["activ"])).right
        centres = [x + (left + right) / 2 for left, right in spans(cell, "m1")]
        gates = [(x + left, x + right) for left, right in spans(cell, "poly")]

        # strips reach every bus of the row, unless a strap lies above them
        reach = device["w"] if set(device["gates"]) & set(TOP_GATES) else height
        for centre, net in zip(centres, device["strips"]):
            box("m1", centre - STRIP / 2, base, centre + STRIP / 2, base + reach)
            strips.append((net, centre))

        # gate straps
        for net in dict.fromkeys(device["gates"]):
            mine = [gate for gate, name in zip(gates, device["gates"]) if name == net]
            up = net in TOP_GATES
            edge = base + device["w"] if up else base
            y0, y1 = (edge + STRAP[0], edge + STRAP[1]) if up else (edge - STRAP[1], edge - STRAP[0])
            for left, right in mine:
                box("poly", left, min(edge, y0), right, max(edge, y1))
            middle = (mine[0][0] + mine[-1][1]) / 2
            left, right = min(mine[0][0], middle - JOG / 2), max(mine[-1][1], middle + JOG / 2)
            box("poly", left, y0, right, y1)
            box("m1", left, y0, right, y1)
            cuts("cont", left, y0, right, y1)
            straps.append({"net": net, "x": middle, "y": y0 if up else y1, "up": up})

        # a dummy has every terminal on the tap strip below it
        if set(device["strips"] + device["gates"]) == {"VSS"}:
            box("m1", centres[0] - STRIP / 2, base - ZONE - TAP / 2, centres[-1] + STRIP / 2, base + height)

        # keeper wells, tied to the source
        if device["well"]:
            margin = 0.62 if device["kind"] == "pmosHV" else 0.40
            box("nwell", tap_x - margin, base - margin, x + width + margin, base + device["w"] + margin)
            box("m1", tap_x + 0.1, base + 0.1, centres[0], base + TAP - 0.1)
            if device["kind"] == "pmosHV":
                box("tgo", tap_x - 0.8, base - STRAP[1] - 0.3, x + width + 0.8, base + device["w"] + 0.8)
        x += width + (WELL_GAP if device["well"] else GAP)
    return x - GAP

def gate_bus(net, y, ends):
    for strap in ends:
        box("m1", strap["x"] - JOG / 2, min(y, strap["y"]), strap["x"] + JOG / 2, max(y + GATE_BUS, strap["y"]))
    return bus(net, y, GATE_BUS, [strap["x"] for strap in ends], gate=True)

# ----------------------------------------------------------------------------
# Rows with their buses
# ----------------------------------------------------------------------------
taps, bands, array_right = [0.0], [], ARRAY_X
for row in ROWS:
    base, height = taps[-1] + TAP + ZONE, row["height"]
    first = len(strips)
    array_right = max(array_right, draw_row(row["devices"], base, height, ARRAY_X))
    step = height / len(row["over"])
    for track, net in enumerate(row["over"]):
        bus(net, base + (track + 0.5) * step - BUS / 2, BUS, [x for name, x in strips[first:] if name == net])
    for track, net in enumerate(row["under"]):
        ends = [strap for strap in straps if strap["net"] == net and not strap["up"] and taps[-1] < strap["y"] < base]
        gate_bus(net, base - GATE_FIRST - track * GATE_STEP - GATE_BUS, ends)

    # gate buses over the top row
    clear = CLEAR
    if row is ROWS[-1]:
        for track, net in enumerate(TOP_GATES):
            ends = [strap for strap in straps if strap["net"] == net and strap["up"]]
            gate_bus(net, base + height + GATE_FIRST + track * GATE_STEP, ends)
        clear = GATE_FIRST + len(TOP_GATES) * GATE_STEP + 0.5
    if row["thick"]:
        bands.append((taps[-1] + TAP + 0.5, base + height + clear - 0.5))
    taps.append(base + height + clear)

# ----------------------------------------------------------------------------
# Substrate ring and tap strips, thick oxide over the HV rows
# ----------------------------------------------------------------------------
ring_left = ARRAY_X - RING_GAP - TAP
ring_right = array_right + RING_GAP
top_y = taps[-1] + TAP
pcell("ptap1", ring_left, 0.0, w=TAP, l=round(top_y, 3))
pcell("ptap1", ring_right, 0.0, w=TAP, l=round(top_y, 3))
for y in taps:
    pcell("ptap1", ring_left + TAP + 0.4, y, w=round(ring_right - ring_left - TAP - 0.8, 3), l=TAP)
    box("m1", ring_left + 0.2, y + 0.1, ring_left + TAP + 0.8, y + TAP - 0.1)
    box("m1", ring_right - 0.8, y + 0.1, ring_right + TAP - 0.2, y + TAP - 0.1)
for y0, y1 in bands:
    box("tgo", ring_left + TAP + 0.5, y0, ring_right - 0.5, y1)
label(8, "VSS", ring_left + TAP / 2, TAP / 2)

# the switch row's VSS bus lands on both sides of the ring
next(one for one in buses if one["net"] == "VSS")["xs"] += [ring_left + TAP / 2, ring_right + TAP / 2]

# ----------------------------------------------------------------------------
# Level-shift resistor right of the ring, BOTTOM below and IBIAS above
# ----------------------------------------------------------------------------
bottom = next(one for one in buses if one["net"] == "BOTTOM" and one["gate"])
ibias = next(one for one in buses if one["net"] == "IBIAS" and one["gate"])
# the PCell's contact heads lie 0.13 to 0.43 um beyond the body
rx = ring_right + TAP + 2.0
ry = bottom["y"] + GATE_BUS / 2 + 0.28
pcell("rppd", rx, ry, w=1.0, l=24.0, b="0")
box("m1", rx + 0.2, ry + 24.13, rx + 0.8, ibias["y"] + GATE_BUS)
bottom["xs"].append(rx + 0.5)
ibias["xs"].append(rx + 0.5)

# ----------------------------------------------------------------------------
# Buses on Metal2, trunks on Metal3 where the cascode row leaves room
# ----------------------------------------------------------------------------
trunk_x = {net: array_right - 0.6 - index * PITCH for index, net in enumerate(TRUNKS)}
for one in buses:
    y0, y1, xs = one["y"], one["y"] + one["height"], list(one["xs"])
    half = JOG / 2 if one["gate"] else STRIP / 2
    for x in xs:
        cuts("via1", x - half, y0, x + half, y1)
    if one["net"] in trunk_x:
        xs.append(trunk_x[one["net"]])
        cuts("via2", xs[-1] - TRUNK / 2, y0, xs[-1] + TRUNK / 2, y1)
    box("m2", min(xs) - 0.4, y0, max(xs) + 0.4, y1)
for net, x in trunk_x.items():
    mine = [one for one in buses if one["net"] == net]
    box("m3", x - TRUNK / 2, min(one["y"] for one in mine), x + TRUNK / 2, max(one["y"] + one["height"] for one in mine))

# ----------------------------------------------------------------------------
# Port labels, on the last bus of each net
# ----------------------------------------------------------------------------
for net in LABELS:
    last = [one for one in buses if one["net"] == net][-1]
    label(10, net, trunk_x.get(net, min(last["xs"])), last["y"] + last["height"] / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
