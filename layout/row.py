#!/usr/bin/env python3
# Drawn row

import argparse
import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# kit layers (sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TGO = (44, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# logic rules used below, in nm like every length in this file
CONT_SIZE = 160
CONT_SPACE = 180
ACTIV_CONT = 70
GATE_CONT = 110
POLY_ACTIV = 70
POLY_EXTENSION = 180
VIA_SIZE = 190
PAD = 300
TAP = 400
STUB = 200
TRACK = 300
WIRE = 200
TRACK_PITCH = 510
DEVICE_GAP = 300
SIDE_GATE_GAP = 700
CLASS_GAP = 1200
WELL_GAP = 2000
EDGE = 600

# bitline centre from the cell's outer edge
# Mirrored cells put two columns' bitlines on either side of their shared edge. Each line runs
# over the cell's inside instead, midway between the edge and the SL stub, with a grounded Metal2
# line on the edge between them. At the edge itself, a shield at the minimum space added 1.7 fF
# a row to each bitline.
BIT_LINE_X = 725

# longest run of devices served by one tie at its end (LU.a and LU.b allow 20 um)
TIE_REACH = 15000

# widest finger, so that every block fits under one channel
FINGER_MAX = 2000

# tracks shared by every block of the row, from the bottom of the channel
# The free slots keep MK, HD and the SL straps apart, because neighbours at the minimum pitch
# coupled by up to 75 fF along the first drawn row. The word line has a track of its own under
# the cells, so its stubs stay short. HD runs on Metal5 between SL and MK, which joins the MIM
# plates without stubs and took its load from 48.2 to 39.6 fF at the earlier control sizes.
ROW_TRACKS = [("VDDA", 1), ("VSS", 1), ("VSSH", 1), ("SL", 3), None, ("HD", 5), ("MK", 3), None,
              None, None]
TOP_TRACKS = dict(slot for slot in ROW_TRACKS if slot)

# channel places (slot, layer) of slctl's own nets, lowest first, before any slot above the channel
# The row-wide tracks that end before slctl leave their slots free there, and Metal1 and Metal3
# can share a slot. No track runs beside MK's Metal3 or under it, so that MK's load does not
# grow. The Metal1 place under HD's Metal5 added no load to HD.
CONTROL_SLOTS = [(0, 1), (0, 3), (1, 3), (2, 1), (2, 3), (3, 1), (3, 3), (4, 1), (4, 3), (5, 1),
                 (7, 1), (8, 1), (8, 3), (9, 1), (9, 3)]

# Metal5 strap from a MIM's bottom plate straight up to its track
PLATE_STRAP = 600

MODELS = {
    "sg13_lv_nmos": ("n", False),
    "sg13_hv_nmos": ("n", True),
    "sg13_lv_pmos": ("p", False),
    "sg13_hv_pmos": ("p", True),
}


def to_nm(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text)
    if not match:
        raise ValueError(f"cannot read size {text!r}")
    value = float(match.group(1))
    scale = {"u": 1000.0, "n": 1.0, None: 1e9}[match.group(2)]
    return int(round(value * scale))


def parse_subckt(path, name):
    """Return (ports, devices) of one subcircuit; cparasitic lines are skipped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            if model == "cparasitic":
                continue
            if model not in MODELS:
                devices.append({"name": words[0], "model": model, "nodes": nodes[:-1],
                                "params": params})
                continue
            drain, gate, source, bulk = nodes[:4]
            devices.append({
                "name": words[0], "model": model, "d": drain, "g": gate, "s": source, "b": bulk,
                "w": to_nm(params["w"]), "l": to_nm(params["l"]), "ng": int(params.get("ng", 1)),
            })
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, devices


def fingers(width, ng, widest=FINGER_MAX):
    """Split a width into fingers no wider than `widest`, on a 5 nm grid."""
    count = ng
    while width / count >= 150:
        finger = width / count
        if finger <= widest and abs(finger / 5 - round(finger / 5)) < 1e-9:
            return count, int(round(finger))
        count += ng
    raise ValueError(f"cannot split {width} nm into {ng}-finger groups on the 5 nm grid")


class Block:
    """One cell of the row. Devices sit in a line and each terminal rises on its own Metal2
    stub to a horizontal track of its net in the channel above them."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.columns = []          # (x, y of its via1 pad, net) of every stub
        self.x = EDGE
        self.bottom = 0
        self.finger_max = FINGER_MAX
        self.plates = {}           # column of a capacitor plate that rises on Metal5 -> its x span

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))
        self.bottom = min(self.bottom, y0)

    def contacts(self, x0, x1, y0, y1):
        """Fill an area with contacts at the minimum pitch, centred."""
        def places(low, high):
            count = max(1, (high - low - CONT_SIZE) // (CONT_SIZE + CONT_SPACE) + 1)
            span = count * CONT_SIZE + (count - 1) * CONT_SPACE
            start = low + (high - low - span) // 2
            return [start + i * (CONT_SIZE + CONT_SPACE) for i in range(count)]
        for cx in places(x0, x1):
            for cy in places(y0, y1):
                self.rect(CONT, cx, cy, cx + CONT_SIZE, cy + CONT_SIZE)
        return places(y0, y1)

    def via_pad(self, x, y):
        self.rect(METAL[1], x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        self.rect(VIA[1], x - VIA_SIZE // 2, y - VIA_SIZE // 2, x + VIA_SIZE // 2, y + VIA_SIZE // 2)

    def mos(self, device):
        """Draw one transistor at self.x; return its activ and poly boxes."""
        count, width = fingers(device["w"], device["ng"], self.finger_max)
        length = device["l"]
        dogbone = width < PAD
        end = PAD + POLY_ACTIV if dogbone else ACTIV_CONT + CONT_SIZE + GATE_CONT
        inner = 2 * POLY_ACTIV + PAD if dogbone else 2 * GATE_CONT + CONT_SIZE
        side_gate = length < 440

        if side_gate:
            self.x += SIDE_GATE_GAP - DEVICE_GAP
        left = self.x
        span = 2 * end + count * length + (count - 1) * inner
        right = left + span
        channel_top = width
        bar_low = channel_top + POLY_EXTENSION
        bar_high = bar_low + PAD
        gate_y = (bar_low + bar_high) // 2
        pad_y = gate_y + PAD + 180
        self.device_top = max(getattr(self, "device_top", 0), pad_y + PAD // 2)

        # diffusion and its contact columns
        self.rect(ACTIV, left, 0, right, width)
        gates = [left + end + i * (length + inner) for i in range(count)]
        columns = [left + (PAD // 2 if dogbone else ACTIV_CONT + CONT_SIZE // 2)]
        columns += [g + length + inner // 2 for g in gates]
        columns[-1] = right - (columns[0] - left)
        low = width // 2 - PAD // 2 if dogbone else 0
        high = low + PAD if dogbone else width
        for index, cx in enumerate(columns):
            if dogbone:
                self.rect(ACTIV, cx - PAD // 2, low, cx + PAD // 2, high)
            rows = self.contacts(cx - CONT_SIZE // 2, cx + CONT_SIZE // 2,
                                 low + ACTIV_CONT, high - ACTIV_CONT)
            self.rect(METAL[1], cx - CONT_SIZE // 2, rows[0] - 50, cx + CONT_SIZE // 2, pad_y)
            self.via_pad(cx, pad_y)
            net = device["s"] if index % 2 == 0 else device["d"]
            self.columns.append((cx, pad_y, net))

        # gate fingers joined by a bar above the diffusion
        for g in gates:
            self.rect(GATPOLY, g, -POLY_EXTENSION, g + length, bar_high)
        if side_gate:
            gate_x = left - 330
        else:
            gate_x = gates[0] + length // 2
        self.rect(GATPOLY, min(gate_x - PAD // 2, gates[0]), bar_low,
                  max(gate_x + PAD // 2, gates[-1] + length), bar_high)
        self.contacts(gate_x - CONT_SIZE // 2, gate_x + CONT_SIZE // 2, gate_y - CONT_SIZE // 2,
                      gate_y + CONT_SIZE // 2)
        self.via_pad(gate_x, gate_y)
        self.columns.append((gate_x, gate_y, device["g"]))

        self.x = right + DEVICE_GAP
        box = (min(left, gate_x - PAD // 2), -POLY_EXTENSION, right, bar_high)
        return (left, min(0, low), right, max(width, high)), box

    def stack(self, x, y, flat=False):
        """Vias from Metal2 up to Metal5 at one place, with the pads between. Flat pads lie along
        a track, so they keep Metal3 spacing from the tracks above and below."""
        half_x, half_y = (250, PAD // 2) if flat else (PAD // 2, 250)
        for level in (2, 3, 4):
            self.rect(VIA[level], x - VIA_SIZE // 2, y - VIA_SIZE // 2, x + VIA_SIZE // 2, y + VIA_SIZE // 2)
        for level in (3, 4):
            self.rect(METAL[level], x - half_x, y - half_y, x + half_x, y + half_y)

    def mim(self, device, left, gap):
        """A MIM capacitor: bottom plate on Metal5, top plate through TopMetal1 to a Metal5 island
        `gap` beyond the plate."""
        top_net, bottom_net = device["nodes"][:2]
        width = to_nm(device["params"]["w"])
        length = to_nm(device["params"]["l"])
        plate = (left, 0, left + width + 1200, length + 1200)
        self.rect(METAL[5], *plate)
        self.rect(MIM, left + 600, 600, left + 600 + width, 600 + length)

        # top plate vias on a 1.26 um pitch, 0.635 um inside the MIM
        count_x = max(1, (width - 1270 + 840) // 1260)
        count_y = max(1, (length - 1270 + 840) // 1260)
        for i in range(count_x):
            for j in range(count_y):
                vx = left + 600 + 635 + i * 1260
                vy = 600 + 635 + j * 1260
                self.rect(VMIM, vx, vy, vx + 420, vy + 420)
        self.rect(TOPMETAL1, left + 815, 815, left + 385 + width, 385 + length)

        # island for the top plate, joined by TopMetal1 and TopVia1
        island = plate[2] + 300 + gap
        self.rect(METAL[5], island, 0, island + 620, 1700)
        self.rect(TOPVIA1, island + 100, 1180, island + 520, 1600)
        self.rect(TOPMETAL1, left + 815, 760, island + 940, 2400)

        # stacks down to the Metal2 stubs
        bottom_x = left + 300
        top_x = island + 310
        if TOP_TRACKS.get(bottom_net) == 5:
            self.plates[(bottom_x, 400, bottom_net)] = (left, left + PLATE_STRAP, plate[3])
        else:
            self.stack(bottom_x, 400)
        self.stack(top_x, 400)
        self.columns.append((bottom_x, 400, bottom_net))
        self.columns.append((top_x, 400, top_net))
        self.device_top = max(getattr(self, "device_top", 0), 550)
        self.x = island + 620 + DEVICE_GAP

    def tap(self, kind, net):
        """A substrate or well tie; returns its diffusion box."""
        left = self.x
        right = left + TAP
        self.rect(ACTIV, left, 0, right, TAP)
        cx = left + TAP // 2
        self.contacts(cx - CONT_SIZE // 2, cx + CONT_SIZE // 2, TAP // 2 - CONT_SIZE // 2,
                      TAP // 2 + CONT_SIZE // 2)
        self.via_pad(cx, TAP // 2)
        self.columns.append((cx, TAP // 2, net))
        if kind == "p":
            self.rect(PSD, left - 100, -100, right + 100, TAP + 100)
        self.x = right + DEVICE_GAP
        return (left, 0, right, TAP)


def build_bitcell(devices):
    """The 6T cell in one diffusion, BL PG1 Q PD1 SL PD2 QB PG2 BLB, with the pull-ups standing
    above it in the well. Each pull-down's gate runs on into the pull-up of the same inverter,
    and Metal1 crosses Q and QB over to the other pair of gates."""
    by_role = {}
    for device in devices:
        kind = MODELS.get(device["model"])
        if kind == ("n", False) and device["g"] == "WL":
            role = "PG1" if device["d"] == "BL" or device["s"] == "BL" else "PG2"
        elif kind == ("n", False):
            role = "PD1" if "Q" in (device["d"], device["s"]) else "PD2"
        elif kind == ("p", False):
            role = "PU1" if "Q" in (device["d"], device["s"]) else "PU2"
        else:
            raise ValueError(f"bitcell: cannot place {device['name']} ({device['model']})")
        by_role[role] = device
    if set(by_role) != {"PG1", "PG2", "PD1", "PD2", "PU1", "PU2"}:
        raise ValueError("bitcell: expected two pass gates, two pull-downs and two pull-ups")
    for first, second in (("PG1", "PG2"), ("PD1", "PD2"), ("PU1", "PU2")):
        if (by_role[first]["w"], by_role[first]["l"]) != (by_role[second]["w"], by_role[second]["l"]):
            raise ValueError(f"bitcell: {first} and {second} differ, the cell is drawn symmetric")
    pass_w, pass_l = by_role["PG1"]["w"], by_role["PG1"]["l"]
    down_w, down_l = by_role["PD1"]["w"], by_role["PD1"]["l"]
    up_w, up_l = by_role["PU1"]["w"], by_role["PU1"]["l"]
    if max(pass_w, up_w) > PAD or down_w < pass_w:
        raise ValueError("bitcell: the drawing expects narrow pass gates and pull-ups")

    block = Block("bitcell")
    height = max(down_w, PAD)
    centre = height // 2

    # lay out the diffusion
    bl = 120 + PAD // 2
    gate1 = bl + PAD // 2 + POLY_ACTIV
    q = gate1 + pass_l + POLY_ACTIV + PAD // 2
    down1 = q + CONT_SIZE // 2 + 210
    sl = down1 + down_l + GATE_CONT + CONT_SIZE // 2
    width = 2 * sl

    def mirror(x):
        return width - x

    # draw the diffusion, with dogbones at the pass-gate ends
    half = pass_w // 2
    block.rect(ACTIV, bl - PAD // 2, centre - PAD // 2, bl + PAD // 2, centre + PAD // 2)
    block.rect(ACTIV, bl, centre - half, mirror(bl), centre + half)
    block.rect(ACTIV, q - PAD // 2, centre - down_w // 2, mirror(q - PAD // 2), centre + down_w // 2)
    block.rect(ACTIV, mirror(bl) - PAD // 2, centre - PAD // 2, mirror(bl) + PAD // 2, centre + PAD // 2)
    for x in (bl, q, sl, mirror(q), mirror(bl)):
        block.contacts(x - CONT_SIZE // 2, x + CONT_SIZE // 2, centre - CONT_SIZE // 2,
                       centre + CONT_SIZE // 2)
    block.via_pad(sl, centre)

    # bring each bitline contact under the diffusion's Metal1 and over to its line
    # The strap stays 180 nm below the Q and QB risers and beside the word-line pad.
    line = BIT_LINE_X
    strap_top = centre - CONT_SIZE // 2 - 50 - 180
    strap_bottom = strap_top - PAD
    via_half = VIA_SIZE // 2 + 10
    if line + via_half + 180 > sl - PAD // 2:
        raise ValueError("bitcell: the bitline strap reaches the word-line pad")
    for contact, far in ((bl, line), (mirror(bl), mirror(line))):
        low, high = min(contact - PAD // 2, far - via_half), max(contact + PAD // 2, far + via_half)
        block.rect(METAL[1], contact - PAD // 2, strap_bottom, contact + PAD // 2, centre + PAD // 2)
        block.rect(METAL[1], low, strap_bottom, high, strap_top)
        block.rect(VIA[1], far - VIA_SIZE // 2, strap_bottom + PAD // 2 - VIA_SIZE // 2,
                   far + VIA_SIZE // 2, strap_bottom + PAD // 2 + VIA_SIZE // 2)

    # run the word line in poly under the diffusion
    down_bottom = centre - down_w // 2 - POLY_EXTENSION
    bar_top = down_bottom - 180
    bar_y = bar_top - PAD // 2
    block.rect(GATPOLY, gate1, bar_top - PAD, mirror(gate1), bar_top)
    pass_top = centre + half + POLY_EXTENSION
    for x in (gate1, mirror(gate1) - pass_l):
        block.rect(GATPOLY, x, bar_top - PAD, x + pass_l, pass_top)
    word_x = sl
    block.contacts(word_x - CONT_SIZE // 2, word_x + CONT_SIZE // 2, bar_y - CONT_SIZE // 2,
                   bar_y + CONT_SIZE // 2)
    block.via_pad(word_x, bar_y)

    # tie the substrate below the word line
    tie_x = 0
    tie_top = bar_top - PAD - 240
    block.rect(ACTIV, tie_x - TAP // 2, tie_top - TAP, tie_x + TAP // 2, tie_top)
    block.rect(PSD, tie_x - TAP // 2 - 100, tie_top - TAP - 100, tie_x + TAP // 2 + 100, tie_top + 100)
    tie_y = tie_top - TAP // 2
    block.contacts(tie_x - CONT_SIZE // 2, tie_x + CONT_SIZE // 2, tie_y - CONT_SIZE // 2,
                   tie_y + CONT_SIZE // 2)
    block.via_pad(tie_x, tie_y)

    # stack the cross-coupling, with the pull-up drains on its upper level
    upper = height + 620 + PAD // 2
    lower = upper - 480
    if lower - CONT_SIZE // 2 < height + 180 or lower - PAD // 2 < height + POLY_ACTIV:
        raise ValueError("bitcell: no room for the lower cross-coupling")
    up_bottom = upper + PAD // 2 + POLY_ACTIV
    up_top = up_bottom + up_l
    source_y = up_top + POLY_ACTIV + PAD // 2

    # raise each pull-down gate into its pull-up gate, with a contact pad
    down2 = mirror(down1) - down_l
    for x, pad_x0, pad_y in ((down1, down1, lower), (down2, down2 + down_l - PAD, upper)):
        block.rect(GATPOLY, x, down_bottom, x + down_l, up_bottom)
        block.rect(GATPOLY, pad_x0, pad_y - PAD // 2, pad_x0 + PAD, pad_y + PAD // 2)
        cx = pad_x0 + PAD // 2
        block.contacts(cx - CONT_SIZE // 2, cx + CONT_SIZE // 2, pad_y - CONT_SIZE // 2,
                       pad_y + CONT_SIZE // 2)
    block.rect(GATPOLY, q - up_w // 2 - POLY_EXTENSION, up_bottom, down1 + down_l, up_top)
    block.rect(GATPOLY, down2, up_bottom, mirror(q) + up_w // 2 + POLY_EXTENSION, up_top)

    # draw the pull-ups, drain below the gate and source above
    for x in (q, mirror(q)):
        block.rect(ACTIV, x - PAD // 2, upper - PAD // 2, x + PAD // 2, upper + PAD // 2)
        block.rect(ACTIV, x - up_w // 2, upper, x + up_w // 2, source_y)
        block.rect(ACTIV, x - PAD // 2, source_y - PAD // 2, x + PAD // 2, source_y + PAD // 2)
        for y in (upper, source_y):
            block.contacts(x - CONT_SIZE // 2, x + CONT_SIZE // 2, y - CONT_SIZE // 2,
                           y + CONT_SIZE // 2)

    # cross Q and QB in Metal1
    c = CONT_SIZE // 2
    block.rect(METAL[1], q - c, centre - c - 50, q + c, upper + c + 50)
    block.rect(METAL[1], q - c, upper - c, down2 + down_l - PAD // 2 + c + 50, upper + c)
    block.rect(METAL[1], mirror(q) - c, centre - c - 50, mirror(q) + c, upper + c + 50)
    block.rect(METAL[1], down1 + PAD // 2 - c - 50, lower - c, mirror(q) + c, lower + c)

    # add the implant and well, and the well tie above them
    block.rect(PSD, q - up_w // 2 - 310, upper - PAD // 2 - 180,
               mirror(q) + up_w // 2 + 310, source_y + PAD // 2 + 180)
    tap_x = sl
    tap_bottom = source_y + PAD // 2 + 180 + 200
    tap_y = tap_bottom + TAP // 2
    block.rect(ACTIV, tap_x - TAP // 2, tap_bottom, tap_x + TAP // 2, tap_bottom + TAP)
    block.contacts(tap_x - c, tap_x + c, tap_y - c, tap_y + c)
    block.rect(NWELL, 0, height + 310, width, tap_bottom + TAP + 240)

    # join the pull-up sources on a rail
    block.rect(METAL[1], q - c - 50, source_y - c, mirror(q) + c + 50, source_y + c)
    block.vdda_riser = (tap_x - c, source_y - c, tap_x + c)

    via_y = strap_bottom + PAD // 2
    block.columns = [(line, via_y, "BL"), (mirror(line), via_y, "BLB"), (sl, centre, "SL"),
                     (word_x, bar_y, "WL"), (tie_x, tie_y, "VSS")]
    # keep the word-line track 0.45 um below the bar so that its stub meets Metal2's least area
    block.word_y = bar_y - 450
    block.device_top = tap_bottom + TAP
    block.width = width
    return block


def fold_upper(block, devices, tracks, ceiling):
    """Place a block's pMOS upside down above its channel, each slid along until its stubs pass
    those already drawn. `tracks` holds the height of every net's track and `ceiling` the top of
    the channel."""
    well_nets = {d["b"] for d in devices}
    if len(well_nets) != 1 or any(MODELS[d["model"]][0] != "p" for d in devices):
        raise ValueError(f"{block.cell.name}: the upper tier takes pMOS on one well net")
    well_net = well_nets.pop()

    def reach(x, y, net):
        ty = tracks[net]
        return (x, min(y, ty) - PAD // 2, max(y, ty) + PAD // 2)

    def slide(start, shape):
        x = start
        while any(abs(x + px - sx) < STUB + 210 and low < high_s + 210 and low_s < high + 210
                  for px, low, high in shape for sx, low_s, high_s in stubs):
            x += 10
        return x

    stubs = [reach(x, y, net) for x, y, net in block.columns]

    # probe every device for its stubs and the tier's height
    def probe(draw):
        shadow = Block("probe")
        shadow.finger_max = block.finger_max
        shadow.x = 0
        draw(shadow)
        return shadow
    probes = [probe(lambda b, d=d: b.mos(d)) for d in devices]
    tie_probe = probe(lambda b: b.tap("n", well_net))
    flip = ceiling + 180 + max(p.device_top for p in probes)

    # draw the tier upright, then mirror it about flip / 2
    upper = Block(block.cell.name)
    upper.finger_max = block.finger_max
    upper.x = EDGE + 100

    def place(shadow, draw):
        shape = [reach(x, flip - y, net) for x, y, net in shadow.columns]
        upper.x = slide(upper.x, shape)
        first = len(upper.columns)
        box = draw()
        stubs.extend(reach(x, flip - y, net) for x, y, net in upper.columns[first:])
        return box

    ties = [place(tie_probe, lambda: upper.tap("n", well_net))]
    groups = {}
    for thick in (False, True):
        members = [(d, p) for d, p in zip(devices, probes) if MODELS[d["model"]][1] == thick]
        if not members:
            continue
        upper.x += CLASS_GAP - DEVICE_GAP
        # tie the well between the groups too, since both together outreach LU.a from the ends
        if groups:
            ties.append(place(tie_probe, lambda: upper.tap("n", well_net)))
            upper.x += CLASS_GAP - DEVICE_GAP
        groups[thick] = [place(p, lambda d=d: upper.mos(d)) for d, p in members]
    upper.x += CLASS_GAP - DEVICE_GAP
    ties.append(place(tie_probe, lambda: upper.tap("n", well_net)))

    # add implants, thick oxide and well
    for thick, boxes in groups.items():
        activ = union([b[0] for b in boxes])
        poly = union([b[1] for b in boxes])
        grow = 400 if thick else 225
        upper.rect(PSD, activ[0] - 180, min(activ[1] - grow, poly[1] - 120),
                   activ[2] + 180, max(activ[3] + grow, poly[3] + 120))
        if thick:
            upper.rect(TGO, min(activ[0] - 620, poly[0] - 340), min(activ[1] - 520, poly[1] - 340),
                       max(activ[2] + 620, poly[2] + 340), max(activ[3] + 520, poly[3] + 340))
    activ = union([b[0] for boxes in groups.values() for b in boxes] + ties)
    poly = union([b[1] for boxes in groups.values() for b in boxes])
    grow = 620 if True in groups else 310
    upper.rect(NWELL, min(activ[0] - grow, poly[0] - 200), min(activ[1] - grow, poly[1] - 200),
               max(activ[2] + grow, poly[2] + 200), max(activ[3] + grow, poly[3] + 200))

    for polygon in upper.cell.polygons:
        polygon.mirror((0, flip / 2000), (1, flip / 2000))
        block.cell.add(polygon)
    block.columns += [(x, flip - y, net) for x, y, net in upper.columns]
    block.width = max(block.width, upper.x - DEVICE_GAP + EDGE)
    block.upper_top = flip - upper.bottom + EDGE


def place_mim(block, device):
    """Least (left, gap) at which both stacks of a MIM keep Metal2 spacing from every stub."""
    width = to_nm(device["params"]["w"])
    stubs = [x for x, y, net in block.columns]
    spacing = STUB + 210

    def clear(x):
        return all(abs(x - stub) >= spacing for stub in stubs)

    best = None
    for left in range(EDGE - 300, block.x, 10):
        if not clear(left + 300):
            continue
        gap = 0
        while not clear(left + width + 1810 + gap):
            gap += 10
        right = left + width + 2440 + gap
        if best is None or max(right, block.x) < best[0]:
            best = (max(right, block.x), left, gap)
    return best[1], best[2]


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def build_block(name, devices, substrate, lead_ties=False, finger_max=FINGER_MAX):
    """Place the devices of one block in a line: nMOS, substrate tie, pMOS, well tie."""
    block = Block(name)
    block.finger_max = finger_max
    groups = [("n", False), ("n", True), ("p", False), ("p", True)]
    placed = {"ptap": [], "ntap": []}
    well_net = None
    previous = None
    spans = {"n": [None, None], "p": [None, None]}
    well_nets = {d["b"] for d in devices if MODELS.get(d["model"], ("",))[0] == "p"}
    if len(well_nets) > 1:
        raise ValueError(f"{name}: pMOS bulks on two nets")

    for kind, thick in groups:
        members = [d for d in devices if MODELS.get(d["model"]) == (kind, thick)]
        if not members:
            continue
        if kind == "n" and previous is None and lead_ties:
            placed["ptap"].append(block.tap("p", substrate))
            block.x += CLASS_GAP - DEVICE_GAP
        elif kind == "p" and not any(k[0] == "p" for k in placed if isinstance(k, tuple)):
            # substrate tie before the well
            if previous is not None:
                block.x += CLASS_GAP - DEVICE_GAP
                placed["ptap"].append(block.tap("p", substrate))
            block.x += WELL_GAP - DEVICE_GAP
            if lead_ties:
                placed["ntap"].append(block.tap("n", next(iter(well_nets))))
                block.x += CLASS_GAP - DEVICE_GAP
        elif previous is not None:
            block.x += CLASS_GAP - DEVICE_GAP
            if kind == "n" and lead_ties:
                placed["ptap"].append(block.tap("p", substrate))
                block.x += CLASS_GAP - DEVICE_GAP
        boxes = []
        for device in members:
            boxes.append(block.mos(device))
            if kind == "p":
                well_net = device["b"]
            elif device["b"] != substrate:
                raise ValueError(f"{name}: {device['name']} bulk is not {substrate}")
        placed[(kind, thick)] = boxes
        previous = (kind, thick)
        first = min(b[1][0] for b in boxes)
        last = max(b[0][2] for b in boxes)
        spans[kind][0] = first if spans[kind][0] is None else min(spans[kind][0], first)
        spans[kind][1] = last if spans[kind][1] is None else max(spans[kind][1], last)

    if not placed["ptap"] or previous[0] == "n":
        block.x += CLASS_GAP - DEVICE_GAP
        placed["ptap"].append(block.tap("p", substrate))
    if well_net is not None:
        block.x += CLASS_GAP - DEVICE_GAP
        placed["ntap"].append(block.tap("n", well_net))

    # ties at both ends where one end alone leaves a device too far for latch-up
    if not lead_ties and any(a is not None and b - a > TIE_REACH for a, b in spans.values()):
        return build_block(name, devices, substrate, lead_ties=True, finger_max=finger_max)

    # lay the capacitors over the devices, their stacks clear of every stub
    for device in [d for d in devices if d["model"] == "cap_cmim"]:
        end = block.x
        block.mim(device, *place_mim(block, device))
        block.x = max(end, block.x)
    block.width = block.x - DEVICE_GAP + EDGE

    # implants, wells and thick oxide around each group
    for (kind, thick), boxes in [(k, v) for k, v in placed.items() if isinstance(k, tuple)]:
        activ = union([b[0] for b in boxes])
        poly = union([b[1] for b in boxes])
        if kind == "p":
            grow = 400 if thick else 225
            block.rect(PSD, activ[0] - 180, min(activ[1] - grow, poly[1] - 120),
                       activ[2] + 180, max(activ[3] + grow, poly[3] + 120))
        if thick:
            grow = 620 if kind == "p" else 270
            block.rect(TGO, min(activ[0] - grow, poly[0] - 340), min(activ[1] - 520, poly[1] - 340),
                       max(activ[2] + grow, poly[2] + 340), max(activ[3] + 520, poly[3] + 340))
    p_boxes = [b for k, v in placed.items() if isinstance(k, tuple) and k[0] == "p" for b in v]
    if p_boxes:
        activ = union([b[0] for b in p_boxes] + placed["ntap"])
        poly = union([b[1] for b in p_boxes])
        grow = 620 if placed.get(("p", True)) else 310
        block.rect(NWELL, min(activ[0] - grow, poly[0] - 200), min(activ[1] - grow, poly[1] - 200),
                   block.width, max(activ[3] + grow, poly[3] + 200))
    return block


def track_y(index, base):
    return base + index * TRACK_PITCH


def local_nets(block, global_nets, vertical_nets=()):
    """Nets of a block that get a track of their own, in the order of their first stub."""
    local = []
    for x, y, net in block.columns:
        if net not in global_nets and net not in vertical_nets and net not in local:
            local.append(net)
    return local


def route_block(block, base, global_nets, vertical_nets=(), left_only=(), shield=None, edge_net=None):
    """Join the stubs of each net on its track; nets in vertical_nets run the block's height."""
    tracks = dict(global_nets)
    placed = getattr(block, "local_tracks", None)
    if placed is None:
        local = local_nets(block, global_nets, vertical_nets)
        placed = {net: (track_y(len(ROW_TRACKS) + offset, base), 1) for offset, net in enumerate(local)}
    tracks.update(placed)
    highest = max([y for y, layer in placed.values()] + [track_y(len(ROW_TRACKS) - 1, base)])
    block.height_top = max(highest + TRACK_PITCH + EDGE, getattr(block, "upper_top", 0))

    # Metal2 stubs, one for each terminal column, up or down to its track
    for x, y, net in block.columns:
        if net in vertical_nets:
            continue
        ty, layer = tracks[net]
        low, high = min(y, ty) - PAD // 2, max(y, ty) + PAD // 2
        high = max(high, low + 720)  # least Metal2 area
        if (x, y, net) in block.plates:
            x0, x1, top = block.plates[(x, y, net)]
            block.rect(METAL[5], x0, top, x1, ty + WIRE // 2)
            continue
        block.rect(METAL[2], x - STUB // 2, low, x + STUB // 2, high)
        if layer == 5:
            block.stack(x, ty, flat=True)
            continue
        via = VIA[1] if layer == 1 else VIA[2]
        block.rect(via, x - VIA_SIZE // 2, ty - VIA_SIZE // 2, x + VIA_SIZE // 2, ty + VIA_SIZE // 2)

    # raise the cell's supply rail to its track in Metal1
    riser = getattr(block, "vdda_riser", None)
    if riser is not None:
        x0, y0, x1 = riser
        block.rect(METAL[1], x0, y0, x1, tracks["VDDA"][0])

    # tracks: row-wide ones cross the block, local ones span their stubs
    for net, (ty, layer) in tracks.items():
        xs = [x for x, y, n in block.columns if n == net]
        if net in global_nets and net not in left_only:
            x0, x1 = 0, block.width
        elif net in left_only:
            x0, x1 = 0, max(xs) + PAD // 2
        elif xs:
            x0, x1 = min(xs) - PAD // 2, max(xs) + PAD // 2
        else:
            continue
        half = TRACK // 2 if layer == 1 else WIRE // 2
        block.rect(METAL[layer], x0, ty - half, x1, ty + half)

    # full-height Metal2 lines for the bitlines
    for x, y, net in block.columns:
        if net in vertical_nets:
            block.rect(METAL[2], x - STUB // 2, block.bottom_edge, x + STUB // 2, block.height_top)

    # grounded lines on both edges, tied to their track
    if edge_net is not None:
        ty = tracks[edge_net][0]
        for x in (0, block.width):
            block.rect(METAL[2], x - WIRE // 2, block.bottom_edge, x + WIRE // 2, block.height_top)
            block.rect(VIA[1], x - VIA_SIZE // 2, ty - VIA_SIZE // 2, x + VIA_SIZE // 2, ty + VIA_SIZE // 2)
            block.rect(METAL[1], x - PAD // 2, ty - PAD // 2, x + PAD // 2, ty + PAD // 2)

    # Metal4 shield on the substrate net, stacked on the tie's stub
    if shield is not None:
        x = [x for x, y, n in block.columns if n == shield][0]
        ty = tracks[shield][0]
        block.rect(VIA[2], x - VIA_SIZE // 2, ty - VIA_SIZE // 2, x + VIA_SIZE // 2, ty + VIA_SIZE // 2)
        block.rect(METAL[3], x - 250, ty - PAD // 2, x + 250, ty + PAD // 2)
        block.rect(VIA[3], x - VIA_SIZE // 2, ty - VIA_SIZE // 2, x + VIA_SIZE // 2, ty + VIA_SIZE // 2)
        # Reach past both edges, since the stack can sit on an edge line.
        block.rect(METAL[4], -PAD // 2, block.bottom_edge, block.width + PAD // 2, block.shield_top)
    return tracks


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def build_row(ip_dir, output):
    _, cell_devices = parse_subckt(os.path.join(ip_dir, "bitcell.sp"), "bitcell")
    _, driver_devices = parse_subckt(os.path.join(ip_dir, "sldrv.sp"), "sldrv")
    _, control_devices = parse_subckt(os.path.join(ip_dir, "slctl.sp"), "slctl")
    row_ports, row_instances = parse_subckt(os.path.join(ip_dir, "row.sp"), "row")

    # place each block's devices
    blocks = {
        "bitcell": build_bitcell(cell_devices),
        "sldrv": build_block("sldrv", driver_devices, "VSS", finger_max=4000),
        "slctl": build_block("slctl", [d for d in control_devices if MODELS[d["model"]][0] == "n"],
                             "VSS", finger_max=3000),
    }
    for device in cell_devices + driver_devices + control_devices:
        if device["model"] not in MODELS and device["model"] != "cap_cmim":
            raise ValueError(f"cannot draw {device['name']} ({device['model']})")

    # one channel for the whole row, above the tallest device
    base = max(b.device_top for b in blocks.values()) + 180 + TRACK // 2
    bottom = min(b.bottom for b in blocks.values()) - 300
    row_tracks = {slot[0]: (track_y(index, base), slot[1]) for index, slot in enumerate(ROW_TRACKS)
                  if slot}
    row_tracks["WL"] = (blocks["bitcell"].word_y, 3)

    # fold the control's pMOS above its channel, with the lower tier's own tracks lowest
    control = blocks["slctl"]
    control_nets = ("VSS", "WL", "MK", "HD")
    upper_devices = [d for d in control_devices if MODELS[d["model"]][0] == "p"]
    upper_nets = {d[t] for d in upper_devices for t in ("d", "g", "s")}
    lower = local_nets(control, control_nets)
    lower_only = [n for n in lower if n not in upper_nets]
    shared = [n for n in lower if n in upper_nets]
    upper_only = sorted(upper_nets - set(lower) - set(control_nets))
    order = lower_only + shared + upper_only
    slots = CONTROL_SLOTS + [(index, layer) for index in range(len(ROW_TRACKS), len(ROW_TRACKS) + len(order))
                             for layer in (1, 3)]
    control.local_tracks = {net: (track_y(index, base), layer) for net, (index, layer) in zip(order, slots)}
    heights = {net: row_tracks[net][0] for net in control_nets}
    heights.update({net: y for net, (y, layer) in control.local_tracks.items()})
    fold_upper(control, upper_devices, heights, max(heights.values()) + TRACK // 2)
    for block in blocks.values():
        block.bottom_edge = bottom

    # Stop the shield below MK and HD, which it loaded by about 0.15 fF/um each over the cells.
    blocks["bitcell"].shield_top = row_tracks["SL"][0] + TRACK_PITCH
    cell_nets = {"VSS", "VDDA", "WL", "SL"}
    route_block(blocks["bitcell"], base, {n: row_tracks[n] for n in cell_nets},
                vertical_nets=("BL", "BLB"), shield="VSS", edge_net="VSS")
    route_block(blocks["sldrv"], base, {n: row_tracks[n] for n in ("VSS", "SL", "MK", "HD", "VSSH")},
                left_only=("SL",))
    control_tracks = route_block(blocks["slctl"], base,
                                 {n: row_tracks[n] for n in ("VSS", "WL", "MK", "HD")},
                                 left_only=("WL", "MK", "HD"))

    # row-wide tracks that pass over a block without joining it
    for name, passing in (("bitcell", ("VSSH",)), ("sldrv", ("VDDA", "WL"))):
        block = blocks[name]
        for net in passing:
            ty, layer = row_tracks[net]
            half = TRACK // 2 if layer == 1 else WIRE // 2
            block.rect(METAL[layer], 0, ty - half, block.width, ty + half)

    # the row: groups of four mirrored cells, each with its driver, control at the end
    row = gdstk.Cell("row")
    x = 0
    cell_width = blocks["bitcell"].width
    bit_columns = [c for c in blocks["bitcell"].columns if c[2] in ("BL", "BLB")]
    for group in range(4):
        # run MK and HD from the first driver on
        if group > 0:
            for net in ("MK", "HD"):
                ty, layer = row_tracks[net]
                row.add(gdstk.rectangle((x / 1000, (ty - WIRE // 2) / 1000),
                                        ((x + 4 * cell_width) / 1000, (ty + WIRE // 2) / 1000),
                                        layer=METAL[layer][0], datatype=METAL[layer][1]))
        for position in range(4):
            bit = group * 4 + position
            mirrored = position % 2 == 1
            if mirrored:
                row.add(gdstk.Reference(blocks["bitcell"].cell, ((x + cell_width) / 1000, 0),
                                        rotation=math.pi, x_reflection=True))
            else:
                row.add(gdstk.Reference(blocks["bitcell"].cell, (x / 1000, 0)))
            for cx, cy, net in bit_columns:
                px = x + (cell_width - cx if mirrored else cx)
                label(row, 2, f"{net}{bit}", px, base)
            x += cell_width
        row.add(gdstk.Reference(blocks["sldrv"].cell, (x / 1000, 0)))
        label(row, 3, f"SL{group}", x - cell_width // 2, row_tracks["SL"][0])
        x += blocks["sldrv"].width
    row.add(gdstk.Reference(blocks["slctl"].cell, (x / 1000, 0)))

    # port labels on their tracks
    for net in ("WL", "VSSH", "VSS", "VDDA"):
        ty, layer = row_tracks[net]
        label(row, layer, net, cell_width // 2, ty)
    control_x = x
    for net in ("SEL", "MKOK", "VDD", "VDDS", "VSSS"):
        y, layer = control_tracks[net]
        xs = [c[0] for c in blocks["slctl"].columns if c[2] == net]
        label(row, layer, net, control_x + xs[0], y)

    library = gdstk.Library("pawretain", unit=1e-6, precision=1e-9)
    for block in blocks.values():
        library.add(block.cell)
    library.add(row)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    library.write_gds(output)
    width = x + blocks["slctl"].width
    height = max(b.height_top for b in blocks.values()) - bottom
    print(f"row: {width / 1000:.2f} x {height / 1000:.2f} um, written to {output}")
    return library


def main():
    parser = argparse.ArgumentParser(description="draw the row")
    parser.add_argument("--ip", default=os.path.join(ROOT, "ip"))
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "gds", "row.gds"))
    args = parser.parse_args()
    build_row(args.ip, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
