# ============================================================================
# caspian_core.py
# Placement and wiring of the drawn core
# ============================================================================

import math
import os
import sys
import klayout.db as db

OUT = "build/layout/caspian_core.gds"

# ----------------------------------------------------------------------------
# Layers and spacings (um)
# ----------------------------------------------------------------------------
LAYERS     = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
              "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0)}
CUT        = {"cont": (0.16, 0.40), "via1": (0.19, 0.41), "via2": (0.19, 0.41)}

STRIP      = 0.26          # Metal1 over each source and drain, unless the device asks for more
STRAP      = (0.64, 1.00)  # gate strap, from the diffusion edge
JOG        = 0.40
GATE_BUS   = 0.60
GATE_FIRST = 1.20          # diffusion edge to the nearest gate bus
GATE_STEP  = 0.90
MARGIN     = 0.40          # last gate bus to the tap strip
CLEAR      = 1.20          # diffusion to a tap strip, past the PCells' thick oxide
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
# Limits checked on the drawing
# ----------------------------------------------------------------------------
# LU.b: the kit's deck flags only islands lying wholly outside this distance
TAP_REACH  = 20.0
# half the kit's figures: Metal1 1 mA/um, Metal2 and Metal3 2 mA/um, Via1 0.4 mA a cut;
# the kit gives no Via2 figure, so Via2 is held to Via1's
LIMIT      = {"Metal1": 0.5, "Metal2": 1.0, "Metal3": 1.0, "Via1": 0.2, "Via2": 0.2}

# DC drain currents (mA) at the op bench's operating point in the fast mode, highest of the
# five corners (ss_hot and ff_hot), rounded up
FOLLOWER   = 0.477         # M1, M3 and the cascode of each side
LEG9       = 0.429
LEG1       = 0.048
REFERENCE  = 0.025

# nets from the highest potential down; a finger's current runs from the higher strip to the lower
DOWNHILL   = ["VDD", "DP", "DN", "SFP", "SFN", "CASP", "CASN", "BOTTOM", "CASR",
              "SELP9", "SELN9", "SELP1", "SELN1", "SELR", "VSS"]

# ----------------------------------------------------------------------------
# Devices: finger width, length, nets of the strips and gates, DC current a finger
# ----------------------------------------------------------------------------
def mos(kind, width, length, strips, gates, amps=0.0, strip=STRIP, well=None):
    return {"kind": kind, "w": width, "l": length, "strips": strips, "gates": gates,
            "amps": amps, "strip": strip, "well": well}

def group(width, length, outer, inner, gate, amps, strip=STRIP):
    return mos("nmosHV", width, length, [outer, inner, outer], [gate, gate], amps, strip)

def dummy(width, length):
    return mos("nmosHV", width, length, ["VSS", "VSS"], ["VSS"])

def leg(side, weight):
    amps = LEG9 / 9 if weight == 9 else LEG1
    return mos("nmosHV", 24, 0.5, [f"SEL{side}{weight}", f"CAS{side}"], ["BOTTOM"], amps)

# followers in two-finger groups of 35 um, ABBA BAAB below the centre tap strip and its
# mirror image above, so each side has one end dummy as a neighbour in each half;
# bootstrap fingers of 25 um, p p n n n n p p on a shared drain, in each half
A = group(35, 0.9, "SFP", "DP", "INP", FOLLOWER / 16)
B = group(35, 0.9, "SFN", "DN", "INN", FOLLOWER / 16)
BOOT = mos("nmosHV", 25, 0.45, ["VDD", "DP", "VDD", "DN", "VDD", "DN", "VDD", "DP", "VDD"],
           ["GP", "GP", "GN", "GN", "GN", "GN", "GP", "GP"], FOLLOWER / 8, strip=0.40)
ROW_F_LOWER = [dummy(35, 0.9), A, B, B, A, B, A, A, B, dummy(35, 0.9), dummy(25, 0.45), BOOT, dummy(25, 0.45)]
ROW_F_UPPER = [dummy(35, 0.9), B, A, A, B, A, B, B, A, dummy(35, 0.9), dummy(25, 0.45), BOOT, dummy(25, 0.45)]

# cascodes P N N P about the reference cascode; wide strips for the drain current
CP = group(54, 0.45, "CASP", "SFP", "IBIAS", FOLLOWER / 4, strip=0.40)
CN = group(54, 0.45, "CASN", "SFN", "IBIAS", FOLLOWER / 4, strip=0.40)
CR = mos("nmosHV", 10.8, 0.45, ["CASR", "BOTTOM"], ["IBIAS"], REFERENCE)
ROW_C = [dummy(54, 0.45), CP, CN, CR, CN, CP, dummy(54, 0.45)]

# bottom devices, one finger each, sides swapped in the mirror image about the reference;
# the left half's p fingers lie 3, 6, 8 and 10 pitches out, so weight 9 is common-centroid
BR = mos("nmosHV", 12, 0.5, ["SELR", "CASR"], ["BOTTOM"], REFERENCE)
ROW_B = ([dummy(24, 0.5)] + [leg(side, 9) for side in "PNPNPNNPN"] + [leg("P", 1), BR, leg("N", 1)]
         + [leg(side, 9) for side in "PNPPNPNPN"] + [dummy(24, 0.5)])

# select switches and keepers, thin oxide but for XKR; XS9 in fingers of 5.6 um so that
# no strip carries more than two fingers' current
SELECT = (["VSS", "SELP9"] * 4 + ["VSS", "SELN9"] * 4 + ["VSS"])
ROW_S = [mos("pmos", 1, 1, ["SFP", "VSS"], ["ENLO"], well="SFP"),
         mos("pmos", 1, 1, ["SFN", "VSS"], ["ENLO"], well="SFN"),
         mos("nmos", 5.625, 0.13, SELECT, ["ENHI"] * 16, LEG9 / 8, strip=0.30),
         mos("nmos", 5, 0.13, ["SELP1", "VSS", "SELN1"], ["ENLO"] * 2, LEG1, strip=0.30),
         mos("nmos", 2.5, 0.13, ["SELR", "VSS"], ["ENLO"], REFERENCE),
         mos("pmosHV", 2, 0.5, ["IBIAS", "VSS"], ["ENLO"], well="IBIAS")]

# rows from the bottom: buses over each row, gate buses on the side of its straps
# (two nets share a track where their buses do not meet)
ROWS = [{"devices": ROW_S, "height": 22.5, "thick": False, "side": "below", "gates": [["ENHI"], ["ENLO"]],
         "over": ["VSS", "SFP", "SFN", "IBIAS", "SELP9", "SELN9", "SELP1", "SELN1", "SELR"]},
        {"devices": ROW_B, "height": 24.0, "thick": True, "side": "below", "gates": [["BOTTOM"]],
         "over": ["SELR", "CASR", "SELP1", "SELN1", "SELP9", "SELN9", "CASP", "CASN"]},
        {"devices": ROW_C, "height": 54.0, "thick": True, "side": "below", "gates": [["IBIAS"]],
         "over": ["CASR", "CASP", "SFP", "SFN", "CASN", "BOTTOM"]},
        {"devices": ROW_F_LOWER, "height": 35.0, "thick": True, "side": "below",
         "gates": [["INP", "GP"], ["INN", "GN"]], "over": ["VDD", "DP", "DN", "SFP", "SFN"]},
        {"devices": ROW_F_UPPER, "height": 35.0, "thick": True, "side": "above",
         "gates": [["INP", "GP"], ["INN", "GN"]], "over": ["VDD", "DP", "DN", "SFP", "SFN"]}]

# Metal3 trunks from the right edge leftwards: the bootstrap nets over M3, then the outputs in
# mirror image, each between BOTTOM and its own side's cascode node with its own input beyond
TRUNKS = ["GP", "DP", "VDD", "DN", "GN", "IBIAS", "CASR", "INP", "CASP", "SFP", "BOTTOM", "SFN", "CASN",
          "INN", "SELP9", "SELN9", "SELP1", "SELN1", "SELR"]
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
    return across * along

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

strips, straps, buses, islands, ptaps = [], [], [], [], []

def bus(net, y, height, xs, gate=False):
    buses.append({"net": net, "y": y, "height": height, "xs": xs, "gate": gate, "amps": 0.0, "strips": []})
    return buses[-1]

def tap(x, y, width, height):
    pcell("ptap1", x, y, w=round(width, 3), l=round(height, 3))
    ptaps.append(db.DBox(x, y, x + width, y + height))

# ----------------------------------------------------------------------------
# One row of diffusion islands, left to right
# ----------------------------------------------------------------------------
def draw_row(row, base, floor, x):
    height, up = row["height"], row["side"] == "above"
    for device in row["devices"]:
        if device["well"]:
            tap_x = x + WELL_TAP
            pcell("ntap1", tap_x, base, w=TAP, l=TAP)
            x = tap_x + TAP + WELL_TAP
        fingers = len(device["gates"])
        cell = pcell(device["kind"], x, base, w=round(device["w"] * fingers, 3), l=device["l"], ng=fingers)
        width = cell.dbbox_per_layer(layout.layer(*LAYERS["activ"])).right
        centres = [x + (left + right) / 2 for left, right in spans(cell, "m1")]
        gates = [(x + left, x + right) for left, right in spans(cell, "poly")]
        if device["kind"].startswith("nmos"):
            islands.append(db.DBox(x, base, x + width, base + device["w"]))

        # strips reach every bus of the row, or stop at the diffusion under straps above it
        reach = device["w"] if up else height
        for index, (centre, net) in enumerate(zip(centres, device["strips"])):
            half = device["strip"] / 2
            box("m1", centre - half, base, centre + half, base + reach)
            amps = 0.0
            for finger, partner in ((index - 1, index - 1), (index, index + 1)):
                if 0 <= finger < fingers and device["amps"]:
                    lower = DOWNHILL.index(net) > DOWNHILL.index(device["strips"][partner])
                    amps += device["amps"] if lower else -device["amps"]
            strips.append({"net": net, "x": centre, "width": device["strip"], "top": base + reach,
                           "low": base, "high": base + device["w"], "amps": amps})

        # gate straps, one for each run of neighbouring gates on one net
        edge = base + device["w"] if up else base
        y0, y1 = (edge + STRAP[0], edge + STRAP[1]) if up else (edge - STRAP[1], edge - STRAP[0])
        runs = []
        for (left, right), net in zip(gates, device["gates"]):
            box("poly", left, min(edge, y0), right, max(edge, y1))
            if runs and runs[-1][0] == net:
                runs[-1][2] = right
            else:
                runs.append([net, left, right])
        for net, first, last in runs:
            middle = (first + last) / 2
            left, right = min(first, middle - JOG / 2), max(last, middle + JOG / 2)
            box("poly", left, y0, right, y1)
            box("m1", left, y0, right, y1)
            cuts("cont", left, y0, right, y1)
            straps.append({"net": net, "x": middle, "y": y0 if up else y1})

        # a dummy has every terminal on the tap strip below it
        if set(device["strips"] + device["gates"]) == {"VSS"}:
            box("m1", centres[0] - STRIP / 2, floor + TAP / 2, centres[-1] + STRIP / 2, max(base + reach, y1))

        # keeper wells, tied to the source
        if device["well"]:
            margin = 0.62 if device["kind"] == "pmosHV" else 0.40
            box("nwell", tap_x - margin, base - margin, x + width + margin, base + device["w"] + margin)
            box("m1", tap_x + 0.1, base + 0.1, centres[0], base + TAP - 0.1)
            if device["kind"] == "pmosHV":
                box("tgo", tap_x - 0.8, base - STRAP[1] - 0.3, x + width + 0.8, base + device["w"] + 0.8)
        x += width + (WELL_GAP if device["well"] else GAP)
    return x - GAP

# ----------------------------------------------------------------------------
# Rows with their buses
# ----------------------------------------------------------------------------
taps, bands, array_right = [0.0], [], ARRAY_X
for row in ROWS:
    height, up = row["height"], row["side"] == "above"
    zone = GATE_FIRST + (len(row["gates"]) - 1) * GATE_STEP + GATE_BUS + MARGIN
    below, above = (CLEAR, zone) if up else (zone, CLEAR)
    base = taps[-1] + TAP + below
    first_strip, first_strap = len(strips), len(straps)
    array_right = max(array_right, draw_row(row, base, taps[-1], ARRAY_X))

    step = height / len(row["over"])
    for track, net in enumerate(row["over"]):
        mine = [strip for strip in strips[first_strip:] if strip["net"] == net]
        bus(net, base + (track + 0.5) * step - BUS / 2, BUS, [strip["x"] for strip in mine])["strips"] = mine

    for track, nets in enumerate(row["gates"]):
        offset = GATE_FIRST + track * GATE_STEP
        y = base + height + offset if up else base - offset - GATE_BUS
        for net in nets:
            ends = [strap for strap in straps[first_strap:] if strap["net"] == net]
            for strap in ends:
                box("m1", strap["x"] - JOG / 2, min(y, strap["y"]), strap["x"] + JOG / 2, max(y + GATE_BUS, strap["y"]))
            bus(net, y, GATE_BUS, [strap["x"] for strap in ends], gate=True)

    if row["thick"]:
        bands.append((taps[-1] + TAP + 0.5, base + height + above - 0.5))
    taps.append(base + height + above)

# ----------------------------------------------------------------------------
# Substrate ring and tap strips, thick oxide over the HV rows
# ----------------------------------------------------------------------------
ring_left = ARRAY_X - RING_GAP - TAP
ring_right = array_right + RING_GAP
tap(ring_left, 0.0, TAP, taps[-1] + TAP)
tap(ring_right, 0.0, TAP, taps[-1] + TAP)
for y in taps:
    tap(ring_left + TAP + 0.4, y, ring_right - ring_left - TAP - 0.8, TAP)
    box("m1", ring_left + 0.2, y + 0.1, ring_left + TAP + 0.8, y + TAP - 0.1)
    box("m1", ring_right - 0.8, y + 0.1, ring_right + TAP - 0.2, y + TAP - 0.1)
for y0, y1 in bands:
    box("tgo", ring_left + TAP + 0.5, y0, ring_right - 0.5, y1)

# the switch row's VSS bus lands on both sides of the ring and carries the VSS port, so
# the ring itself carries no DC current
ground = next(one for one in buses if one["net"] == "VSS")
ground["xs"] += [ring_left + TAP / 2, ring_right + TAP / 2]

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
bottom["amps"], ibias["amps"] = REFERENCE, -REFERENCE

# ----------------------------------------------------------------------------
# Buses on Metal2, trunks on Metal3
# ----------------------------------------------------------------------------
trunk_x = {net: array_right - 0.6 - index * PITCH for index, net in enumerate(TRUNKS)}
for one in buses:
    y0, y1, xs = one["y"], one["y"] + one["height"], list(one["xs"])
    for strip in one["strips"]:
        half = strip["width"] / 2
        strip["cuts"] = cuts("via1", strip["x"] - half, y0, strip["x"] + half, y1)
        strip["taps"] = strip.get("taps", []) + [(y0 + y1) / 2]
    landings = xs if one["gate"] else xs[len(one["strips"]):]
    one["cuts"] = min((cuts("via1", x - JOG / 2, y0, x + JOG / 2, y1) for x in landings), default=0)
    if one["net"] in trunk_x:
        xs.append(trunk_x[one["net"]])
        one["via2"] = cuts("via2", xs[-1] - TRUNK / 2, y0, xs[-1] + TRUNK / 2, y1)
    box("m2", min(xs) - 0.4, y0, max(xs) + 0.4, y1)
for net, x in trunk_x.items():
    mine = [one for one in buses if one["net"] == net]
    box("m3", x - TRUNK / 2, min(one["y"] for one in mine), x + TRUNK / 2, max(one["y"] + one["height"] for one in mine))

# ----------------------------------------------------------------------------
# Port labels, on the last bus of each net; VSS on the switch row's bus
# ----------------------------------------------------------------------------
for net in LABELS:
    last = [one for one in buses if one["net"] == net][-1]
    label(10, net, trunk_x.get(net, min(last["xs"])), last["y"] + last["height"] / 2)
label(10, "VSS", ring_left + TAP / 2, ground["y"] + ground["height"] / 2)

# ----------------------------------------------------------------------------
# Latch-up: farthest point of every N+ island from a ptap
# ----------------------------------------------------------------------------
# sampled every 0.1 um with the edges included, so the figure is at most 0.07 um low
def farthest(island, step=0.1):
    columns, rows = max(1, math.ceil(island.width() / step)), max(1, math.ceil(island.height() / step))
    xs = [island.left + i * island.width() / columns for i in range(columns + 1)]
    ys = [island.bottom + j * island.height() / rows for j in range(rows + 1)]
    across = [[max(one.left - x, 0.0, x - one.right) ** 2 for x in xs] for one in ptaps]
    along = [[max(one.bottom - y, 0.0, y - one.top) ** 2 for y in ys] for one in ptaps]
    worst = max(min(a[i] + b[j] for a, b in zip(across, along)) for i in range(len(xs)) for j in range(len(ys)))
    return math.sqrt(worst)

failures = []
reach, island = max((farthest(one), one) for one in islands)
print(f"LU.b: farthest N+ active from a ptap {reach:.2f} um (limit {TAP_REACH:.0f}), island at "
      f"({island.left:.2f}, {island.bottom:.2f}), {len(islands)} islands")
if reach > TAP_REACH:
    failures.append(f"N+ active lies {reach:.2f} um from the nearest ptap")

# ----------------------------------------------------------------------------
# Current density from the drawn widths and the design's currents
# ----------------------------------------------------------------------------
# a strip's current enters evenly along its diffusion and leaves at its one bus; the port
# of a net with a trunk is on its last bus, so each trunk segment carries the running sum
density, narrowest, vias = {}, {}, {}

def metal(net, layer, amps, width):
    density[net, layer] = max(density.get((net, layer), (0.0,)), (amps / width, amps, width))
    narrowest[net, layer] = min(narrowest.get((net, layer), width), width)

def via(net, layer, amps, count):
    vias[net, layer] = max(vias.get((net, layer), (0.0,)), (amps / count, count))

for strip in strips:
    if not strip["amps"]:
        continue
    crossings = strip.get("taps", [])
    if len(crossings) != 1 or not strip["low"] <= crossings[0] <= strip["top"]:
        failures.append(f"strip of {strip['net']} at x = {strip['x']:.2f} does not meet exactly one bus")
        continue
    low, high, amps = strip["low"], strip["high"], abs(strip["amps"])
    share = min(1.0, max(min(crossings[0], high) - low, high - max(crossings[0], low)) / (high - low))
    metal(strip["net"], "Metal1", amps * share, strip["width"])
    via(strip["net"], "Metal1", amps, strip["cuts"])

# the resistor's heads and its 0.6 um riser
metal("IBIAS", "Metal1", REFERENCE, 0.6)
via("IBIAS", "Metal1", REFERENCE, min(bottom["cuts"], ibias["cuts"]))

for net in dict.fromkeys(one["net"] for one in buses):
    mine = sorted((one for one in buses if one["net"] == net), key=lambda one: one["y"])
    flows = []
    for one in mine:
        signed = [strip["amps"] for strip in one["strips"]] + [one["amps"]]
        flows.append(sum(signed))
        carried = max(sum(a for a in signed if a > 0), -sum(a for a in signed if a < 0))
        if carried:
            metal(net, "Metal2", carried, one["height"])
    if net in trunk_x:
        running = [sum(flows[:index + 1]) for index in range(len(flows) - 1)] + [0.0]
        for index, one in enumerate(mine):
            through = abs(running[index] - (running[index - 1] if index else 0.0))
            if through:
                via(net, "Metal2", through, one["via2"])
        for amps in running[:-1]:
            if amps:
                metal(net, "Metal3", abs(amps), TRUNK)

# the via column gives the cuts from each metal up to the next
ABOVE = {"Metal1": "Via1", "Metal2": "Via2"}
print(f"{'net':8} {'metal':7} {'mA':>6} {'um':>5} {'mA/um':>6} {'limit':>5} {'narrowest':>9}   "
      f"{'via':5} {'cuts':>4} {'mA/cut':>6} {'limit':>5}")
for (net, layer), (per_um, amps, width) in sorted(density.items()):
    line = (f"{net:8} {layer:7} {amps:6.3f} {width:5.2f} {per_um:6.3f} {LIMIT[layer]:5.2f} "
            f"{narrowest[net, layer]:9.2f}")
    if per_um > LIMIT[layer]:
        failures.append(f"{layer} of {net} at {per_um:.3f} mA/um")
    if (net, layer) in vias:
        per_cut, count = vias[net, layer]
        line += f"   {ABOVE[layer]:5} {count:4d} {per_cut:6.3f} {LIMIT[ABOVE[layer]]:5.2f}"
    print(line)
for (net, layer), (per_cut, count) in vias.items():
    if per_cut > LIMIT[ABOVE[layer]]:
        failures.append(f"{ABOVE[layer]} of {net} at {per_cut:.3f} mA a cut")
for layer in ("Metal1", "Metal2", "Metal3"):
    print(f"worst {layer}: {max(value[0] for key, value in density.items() if key[1] == layer):.3f} mA/um "
          f"(limit {LIMIT[layer]})")
for layer, name in ABOVE.items():
    print(f"worst {name}: {max(value[0] for key, value in vias.items() if key[1] == layer):.3f} mA a cut "
          f"(limit {LIMIT[name]})")

if failures:
    if os.path.exists(OUT):
        os.remove(OUT)
    print("caspian_core.py: no layout written\n  " + "\n  ".join(failures), file=sys.stderr)
    sys.exit(1)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
