import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "ota.spice")
GDS = os.path.join(ROOT, "build", "gds", "ota.gds")
CELL = "ota"

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
POLY_RES = (66, 13)      # marker of the resistor body
RPM = (86, 20)

# RULES AND PITCHES (um)
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
VIA_SIZE = 0.15
SD_INNER = 0.36          # shared source/drain between two gates
SD_END = 0.35            # source/drain at the end of an island
ISLAND_GAP = 0.40
STUB = 0.26              # metal 1 stubs, wide enough to land a via
TRACK = 0.30             # metal 2 tracks
TRACK_PITCH = 0.60
TRACK_CLEARANCE = 0.60   # more space around the tracks of the PPF nodes and the outputs
TRUNK = 0.30             # metal 1 trunks in the side channels
SUPPLY_TRUNK = 1.0
TRUNK_PITCH = 0.70
GATE_CONTACT_SPACE = 0.40   # from the top of the diffusion to the centre of the poly contacts
ROW_GAP = 0.60
CHANNEL_GAP = 1.0

DEVICE_TYPES = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
}
RESISTOR_TYPES = {"sky130_fd_pr__res_high_po"}
UNIT_NAME = re.compile(r"(.+)_([0-9]+)$")

# PLACEMENT
# Rows from the bottom up. A slot holds fingers that share both source/drain nets, interleaved, and a
# device named in several slots has its fingers shared out among them. Slots right of a row's centre are
# interleaved in reverse, so a pair written symmetrically here is drawn in mirror image. DUMMY is one
# finger with every terminal on the row's supply. A mirrored row gets a second row, its mirror image,
# above it, so the loads form a cross-coupled quad with every device centred on the pair of rows.
# Unit instances BASE_1 ... BASE_n are one device BASE here, drawn as one finger a unit. A single device with
# nf = 1 is split into fingers of about finger_width.
ROWS = [
    {"name": "tail", "slots": [["XM0"]], "finger_width": 4.0},
    {"name": "sensors", "slots": [["XMG3"], ["XM11", "XM12"], ["XM13"], ["XM11", "XM12"], ["XMG4"]],
     "finger_width": 1.0},
    {"name": "sinks", "slots": [["XMG1"], ["XM9"], ["XM10"], ["XM9R"], ["XM10"], ["XM9"], ["XMG2"]],
     "finger_width": 1.0},
    {"name": "pair", "slots": [["DUMMY"], ["XM1"], ["XM2"], ["XM2"], ["XM1"], ["DUMMY"]],
     "finger_width": 4.0},
    {"name": "loads", "mirrored": True,
     "slots": [["DUMMY"], ["XM5"], ["XM3", "XM7"], ["XM15", "XM16"], ["XM4", "XM8"], ["XM6"], ["DUMMY"]],
     "mirror_slots": [["DUMMY"], ["XM6"], ["XM4", "XM8"], ["XM16", "XM15"], ["XM3", "XM7"], ["XM5"],
                      ["DUMMY"]],
     "finger_width": 1.0},
    {"name": "pull_up", "slots": [["XMG5"], ["XMG6"]], "finger_width": 1.0},
]

# MATCHED DEVICES
# Every device of a group must have its fingers centred on the same point.
COMMON_CENTROID = [
    ["XM1", "XM2"],
    ["XM3", "XM4", "XM5", "XM6", "XM7", "XM8", "XM15", "XM16"],
    ["XM9", "XM10", "XM9R"],
    ["XM11", "XM12", "XM13"],
]
CENTROID_TOLERANCE = 0.005

# POLY RESISTORS
# Straight p+ poly resistors standing side by side right of the trunks, listed from the trunks outward.
# The end with a trunk is at the bottom. Top ends on a common net are strapped on metal 1.
RESISTORS = ["XRL_2", "XRL_1"]
RES_HEAD = 2.16          # poly past the body at each end: the contact slot and 0.08 um around it
RES_SLOT = 0.19          # licon slot width, 2.0 um long
RES_GAP = 0.80
RES_MARGIN = 1.50        # from the outer trunk

# TRUNKS
# Side channel of every net that leaves its row, innermost first. d1 and d2, and oa_p and oa_n, take
# the same place on opposite sides.
LEFT_TRUNKS = ["d1", "oa_p", "tail", "csr", "sg", "vip", "sense_p", "vbn", "vss"]
RIGHT_TRUNKS = ["d2", "oa_n", "vbs", "rep", "cs", "vin", "sense_n", "vcm", "vdd"]
SUPPLIES = {"vdd", "vss"}
QUIET_NEIGHBOURS = {"d1", "d2", "oa_p", "oa_n"}
TRACK_ORDER = ["d1", "d2", "vdd", "vss", "vbs", "rep", "tail", "oa_p", "oa_n", "cs", "csr", "sg", "sg_mid", "vip",
               "vin", "sense_p", "sense_n", "vcm", "vbn"]
MIRROR_SWAP = {"d1": "d2", "d2": "d1", "oa_p": "oa_n", "oa_n": "oa_p", "vip": "vin", "vin": "vip",
               "sense_p": "sense_n", "sense_n": "sense_p"}


def grid(value):
    return round(value / 0.005) * 0.005


def read_netlist(path):
    text = open(path).read()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports = None
    instances = {}
    resistors = {}
    inside = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports = words[2:]
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            name = words[0]
            if len(words) > 4 and words[4] in RESISTOR_TYPES:
                params = parameters(name, words[5:])
                if words[3] != "vss":
                    sys.exit(f"ota.py: the body of {name} is {words[3]}, but resistors sit on the vss substrate")
                resistors[name] = {"ends": (words[1], words[2]), "body": words[3],
                                   "w": params["w"], "l": params["l"]}
                continue
            model = words[5] if len(words) > 5 else None
            if model not in DEVICE_TYPES:
                sys.exit(f"ota.py: {name} has model {model}, which the script cannot draw")
            params = parameters(name, words[6:])
            nets = words[1:5]
            polarity, low_vt = DEVICE_TYPES[model]
            instances[name] = {
                "drain": nets[0], "gate": nets[1], "source": nets[2], "bulk": nets[3],
                "model": model, "polarity": polarity, "lvt": low_vt,
                "w": params["w"], "l": params["l"], "nf": int(params.get("nf", 1)),
            }
    if ports is None:
        sys.exit(f"ota.py: no subcircuit {CELL} in {path}")
    return ports, merge_units(instances), resistors


def parameters(name, words):
    params = {}
    for word in words:
        key, _, value = word.partition("=")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            sys.exit(f"ota.py: {name} has a parameter {word} that is not a number")
    return params


def merge_units(instances):
    """Instances BASE_1 ... BASE_n of one unit become device BASE with n fingers of the unit."""
    groups = {}
    devices = {}
    for name, instance in instances.items():
        match = UNIT_NAME.match(name)
        if match:
            groups.setdefault(match.group(1), {})[int(match.group(2))] = instance
        else:
            devices[name] = instance
    for base, members in groups.items():
        if base in devices:
            sys.exit(f"ota.py: {base} is both a device and the name of a group of units")
        if sorted(members) != list(range(1, len(members) + 1)):
            sys.exit(f"ota.py: units of {base} are not numbered 1 to {len(members)}: {sorted(members)}")
        unit = members[1]
        for index, member in sorted(members.items()):
            if member["nf"] != 1:
                sys.exit(f"ota.py: unit {base}_{index} has nf={member['nf']}, but a unit is one finger")
            if member != unit:
                different = sorted(key for key in unit if member[key] != unit[key])
                sys.exit(f"ota.py: unit {base}_{index} differs from {base}_1 in {', '.join(different)}")
        devices[base] = dict(unit, w=unit["w"] * len(members), nf=len(members))
    return devices


def check_placement(devices, resistors):
    placed = set(RESISTORS)
    for row in ROWS:
        for slot in row["slots"] + row.get("mirror_slots", []):
            placed.update(name for name in slot if name != "DUMMY")
    missing = sorted(set(devices) - placed) + sorted(set(resistors) - placed)
    unknown = sorted(placed - set(devices) - set(resistors))
    if missing or unknown:
        sys.exit(f"ota.py: devices without a place: {missing}; placed names not in the netlist: {unknown}")


def finger_shares(devices):
    """Fingers of each device and their width, shared out over the slots that name it."""
    slots_of = {}
    for row in ROWS:
        for slot in row["slots"] + row.get("mirror_slots", []):
            for name in slot:
                if name != "DUMMY":
                    slots_of.setdefault(name, []).append(row)
    shares = {}
    for name, rows in slots_of.items():
        device = devices[name]
        count = len(rows)
        if device["nf"] > 1:
            fingers = device["nf"]
        else:
            target = rows[0]["finger_width"]
            fingers = max(1, math.ceil(device["w"] / target))
            if count > 1 or fingers > 1:
                # even fingers in every slot keep the drains inside each slot
                step = 2 * count
                fingers = step * math.ceil(fingers / step)
        width = grid(device["w"] / fingers)
        if abs(width * fingers - device["w"]) > 0.005 * device["w"]:
            sys.exit(f"ota.py: {name} W={device['w']} does not split into {fingers} fingers on the 5 nm grid")
        if width < 0.42:
            sys.exit(f"ota.py: {name} finger width {width} is below 0.42 um")
        base, extra = divmod(fingers, count)
        shares[name] = {"width": width, "counts": [base + (1 if i < extra else 0) for i in range(count)]}
    return shares


def interleave(slot, counts):
    """Fingers of the devices in one slot, spread evenly by fractional position."""
    order = []
    for name in slot:
        n = counts[name]
        order += [((i + 0.5) / n, slot.index(name), name) for i in range(n)]
    return [name for _, _, name in sorted(order)]


class Row:
    def __init__(self, polarity, low_vt):
        self.polarity = polarity
        self.low_vt = low_vt
        self.islands = []        # (x0, x1, height)
        self.gates = []          # (x0, x1, net, height, device)
        self.contacts = []       # (x, net, height)
        self.x = 0.0
        self.node = None
        self.height = None

    def finger(self, device, gate, left, right, width, length):
        if self.node != left or self.height != width:
            if self.node is not None:
                self.close()
                self.x += ISLAND_GAP
            self.island_start = self.x
            self.height = width
            self.contacts.append((self.x + SD_END - 0.095 - CONTACT / 2, left, width))
            self.x += SD_END
        else:
            # back up over the end region and make it a shared one
            self.x += SD_INNER - SD_END
            self.contacts[-1] = (self.x - SD_INNER / 2, left, width)
        self.gates.append((self.x, self.x + length, gate, width, device))
        self.x += length
        self.contacts.append((self.x + 0.095 + CONTACT / 2, right, width))
        self.x += SD_END
        self.node = right

    def close(self):
        self.islands.append((self.island_start, self.x, self.height))
        self.node = None
        self.height = None


def build_row(spec, slots, devices, shares, use):
    first = devices[next(n for s in slots for n in s if n != "DUMMY")]
    polarity, low_vt = first["polarity"], first["lvt"]
    supply = "vdd" if polarity == "p" else "vss"
    row = Row(polarity, low_vt)
    for index, slot in enumerate(slots):
        names = [n for n in slot if n != "DUMMY"]
        if not names:
            template = devices[next(n for s in slots for n in s if n != "DUMMY")]
            width = shares[next(n for s in slots for n in s if n != "DUMMY")]["width"]
            for _ in slot:
                row.finger("DUMMY", supply, supply, supply, width, template["l"])
            continue
        counts = {}
        for name in dict.fromkeys(names):
            device = devices[name]
            if (device["polarity"], device["lvt"]) != (polarity, low_vt):
                sys.exit(f"ota.py: {name} is not of the device type of row {spec['name']}")
            if device["bulk"] != supply:
                sys.exit(f"ota.py: the body of {name} is {device['bulk']}, but its row taps {supply}")
            counts[name] = shares[name]["counts"][use[name]]
            use[name] += 1
        nets = {frozenset((devices[n]["source"], devices[n]["drain"])) for n in counts}
        lengths = {devices[n]["l"] for n in counts}
        widths = {shares[n]["width"] for n in counts}
        if len(nets) != 1 or len(lengths) != 1 or len(widths) != 1:
            sys.exit(f"ota.py: slot {slot} of row {spec['name']} mixes nets or sizes")
        device = devices[names[0]]
        source, drain = device["source"], device["drain"]
        if row.node == drain:
            source, drain = drain, source
        node = source
        order = interleave(list(counts), counts)
        if index > (len(slots) - 1) / 2:
            order.reverse()
        for name in order:
            other = drain if node == source else source
            row.finger(name, devices[name]["gate"], node, other, shares[name]["width"], devices[name]["l"])
            node = other
    row.close()
    return row


def rect(x0, y0, x1, y1):
    return db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.layers = {}

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(rect(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(grid(x), grid(y)))))

    def contact_column(self, x, y0, y1):
        """Licons, li1 and mcons of a source/drain from y0 to y1, and the metal 1 extent that covers them."""
        count = int((y1 - y0 - 0.12 - CONTACT) / CONTACT_PITCH + 1e-9) + 1
        span = CONTACT + (count - 1) * CONTACT_PITCH
        start = (y0 + y1 - span) / 2
        for i in range(count):
            self.square(LICON, x, start + CONTACT / 2 + i * CONTACT_PITCH, CONTACT)
        li0, li1 = start - 0.08, start + span + 0.08
        self.box(LI, x - 0.095, li0, x + 0.095, li1)
        count = int((li1 - li0 - CONTACT) / MCON_PITCH + 1e-9) + 1
        span = CONTACT + (count - 1) * MCON_PITCH
        mstart = (li0 + li1 - span) / 2
        for i in range(count):
            self.square(MCON, x, mstart + CONTACT / 2 + i * MCON_PITCH, CONTACT)
        return mstart - 0.06, mstart + span + 0.06

    def via(self, x, y):
        self.square(VIA, x, y, VIA_SIZE)


def check_centroids(centres):
    for group in COMMON_CENTROID:
        points = {}
        for name in group:
            xs = [x for x, _ in centres[name]]
            ys = [y for _, y in centres[name]]
            points[name] = (sum(xs) / len(xs), sum(ys) / len(ys))
        x0, y0 = points[group[0]]
        for name, (x, y) in points.items():
            if abs(x - x0) > CENTROID_TOLERANCE or abs(y - y0) > CENTROID_TOLERANCE:
                sys.exit(f"ota.py: centroid of {name} at ({x:.3f}, {y:.3f}) is off that of {group[0]} "
                         f"at ({x0:.3f}, {y0:.3f})")
        print(f"ota.py: {' '.join(group)} centred at ({x0:.3f}, {y0:.3f})")


def draw_resistor(drawing, x, y, width, length):
    """Poly, marker and contact heads of a straight res_high_po; returns its top and the metal 1 of both heads."""
    # The kit's l runs from slot to slot, and Magic measures the body between the heads and adds 0.16 um.
    top = y + length - 0.16 + 2 * RES_HEAD
    drawing.box(POLY, x, y, x + width, top)
    drawing.box(POLY_RES, x, y + RES_HEAD - 0.08, x + width, top - RES_HEAD + 0.08)
    drawing.box(NPC, x - 0.095, y - 0.095, x + width + 0.095, top + 0.095)
    heads = []
    for y0 in (y, top - RES_HEAD):
        xc = x + width / 2
        drawing.box(LICON, xc - RES_SLOT / 2, y0 + 0.08, xc + RES_SLOT / 2, y0 + RES_HEAD - 0.08)
        drawing.box(LI, x, y0, x + width, y0 + RES_HEAD)
        count = int((RES_HEAD - 0.12 - CONTACT) / MCON_PITCH + 1e-9) + 1
        span = CONTACT + (count - 1) * MCON_PITCH
        start = y0 + (RES_HEAD - span) / 2
        for i in range(count):
            drawing.square(MCON, xc, start + CONTACT / 2 + i * MCON_PITCH, CONTACT)
        head = (x + 0.05, start - 0.06, x + width - 0.05, start + span + 0.06)
        drawing.box(MET1, *head)
        heads.append(head)
    return top, heads


def track_key(net):
    return TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER)


def main():
    ports, devices, resistors = read_netlist(NETLIST)
    check_placement(devices, resistors)
    shares = finger_shares(devices)

    # ROWS OF FINGERS
    rows = []
    use = {name: 0 for name in shares}
    for spec in ROWS:
        rows.append((spec["name"], build_row(spec, spec["slots"], devices, shares, use)))
        if spec.get("mirrored"):
            rows.append((spec["name"] + "_mirror", build_row(spec, spec["mirror_slots"], devices, shares, use)))

    # CENTRE THE ROWS
    for _, row in rows:
        shift = -row.x / 2
        row.islands = [(x0 + shift, x1 + shift, h) for x0, x1, h in row.islands]
        row.gates = [(x0 + shift, x1 + shift, *rest) for x0, x1, *rest in row.gates]
        row.contacts = [(x + shift, net, h) for x, net, h in row.contacts]

    # NETS THAT NEED A TRUNK
    rows_of = {}
    for name, row in rows:
        for net in [gate[2] for gate in row.gates] + [contact[1] for contact in row.contacts]:
            rows_of.setdefault(net, set()).add(name)
    trunk_nets = set(ports) | SUPPLIES
    for net, places in rows_of.items():
        if len(places) > 1:
            trunk_nets.add(net)
    for name in RESISTORS:
        trunk_nets.update(net for net in resistors[name]["ends"] if net in rows_of)
    for net in sorted(trunk_nets - set(LEFT_TRUNKS + RIGHT_TRUNKS)):
        sys.exit(f"ota.py: net {net} needs a trunk but has no side channel")

    half_width = max(row.x for _, row in rows) / 2 + 0.5
    trunk_x = {}
    for names, sign in ((LEFT_TRUNKS, -1), (RIGHT_TRUNKS, 1)):
        x = half_width + CHANNEL_GAP
        for net in names:
            width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
            x += width / 2
            trunk_x[net] = sign * x
            x += width / 2 + TRUNK_PITCH - TRUNK
    drawing = Drawing()
    trunk_span = {}
    centres = {}

    def track(net, y, xs):
        """A metal 2 track at y joining the stubs at xs, and the net's trunk if it has one."""
        xs = list(xs)
        if net in trunk_nets:
            xs.append(trunk_x[net])
            drawing.via(trunk_x[net], y)
            low, high = trunk_span.get(net, (y, y))
            trunk_span[net] = (min(low, y), max(high, y))
        drawing.box(MET2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)

    # DRAW THE ROWS
    y_base = 0.0
    nwell_boxes = []
    for name, row in rows:
        swap = MIRROR_SWAP if name.endswith("_mirror") else {}
        contact_count = {}
        for _, net, _ in row.contacts:
            contact_count[net] = contact_count.get(net, 0) + 1
        gate_nets = {gate[2] for gate in row.gates}
        tap_net = "vss" if row.polarity == "n" else "vdd"
        sd_nets = {net for net, count in contact_count.items()
                   if net != tap_net and (net in trunk_nets or count > 1)}
        nets = sorted(gate_nets | sd_nets, key=lambda net: track_key(swap.get(net, net)))
        height = max(h for _, _, h in row.islands)
        tap_y = y_base + 0.205
        diff_y = tap_y + 0.655
        gate_y = diff_y + height + GATE_CONTACT_SPACE
        track_y = {}
        y = gate_y + 0.75
        for net in nets:
            if track_y and (net in QUIET_NEIGHBOURS or previous in QUIET_NEIGHBOURS):
                y += TRACK_CLEARANCE
            track_y[net] = y
            previous = net
            y += TRACK_PITCH
        x_low = min(x0 for x0, _, _ in row.islands)
        x_high = max(x1 for _, x1, _ in row.islands)

        # diffusion, implant and threshold layers
        implant = NSDM if row.polarity == "n" else PSDM
        for x0, x1, h in row.islands:
            drawing.box(DIFF, x0, diff_y, x1, diff_y + h)
        drawing.box(implant, x_low - 0.125, diff_y - 0.125, x_high + 0.125, diff_y + height + 0.125)
        if row.low_vt:
            drawing.box(LVTN, x_low - 0.25, diff_y - 0.25, x_high + 0.25, diff_y + height + 0.25)

        # substrate or well tap below the row
        tap_implant = PSDM if row.polarity == "n" else NSDM
        drawing.box(TAP, x_low, tap_y - 0.205, x_high, tap_y + 0.205)
        drawing.box(tap_implant, x_low - 0.125, tap_y - 0.33, x_high + 0.125, tap_y + 0.33)
        count = int((x_high - x_low - 0.24 - CONTACT) / CONTACT_PITCH) + 1
        start = (x_low + x_high - (CONTACT + (count - 1) * CONTACT_PITCH)) / 2 + CONTACT / 2
        for i in range(count):
            drawing.square(LICON, start + i * CONTACT_PITCH, tap_y, CONTACT)
        drawing.box(LI, start - CONTACT / 2 - 0.08, tap_y - 0.125,
                    start + (count - 1) * CONTACT_PITCH + CONTACT / 2 + 0.08, tap_y + 0.125)
        count = int((x_high - x_low - 0.4 - CONTACT) / MCON_PITCH) + 1
        start = (x_low + x_high - (CONTACT + (count - 1) * MCON_PITCH)) / 2 + CONTACT / 2
        for i in range(count):
            drawing.square(MCON, start + i * MCON_PITCH, tap_y, CONTACT)
        drawing.box(MET1, x_low, tap_y - 0.16, x_high, tap_y + 0.16)
        vias = [start + i * MCON_PITCH for i in range(0, count, 2)]
        for x in vias:
            drawing.via(x, tap_y)
        track(tap_net, tap_y, vias)
        if row.polarity == "p":
            nwell_boxes.append((x_low - 0.3, y_base - 0.3, x_high + 0.3, diff_y + height + 0.3))

        # gates with their contacts above the diffusion
        for x0, x1, net, h, device in row.gates:
            xc = (x0 + x1) / 2
            centres.setdefault(device, []).append((xc, diff_y + h / 2))
            if x1 - x0 < CONTACT + 0.16:
                sys.exit(f"ota.py: gates shorter than 0.33 um need a wider contact head than row {name} has")
            drawing.box(POLY, x0, diff_y - 0.13, x1, gate_y + CONTACT / 2 + 0.08)
            drawing.square(LICON, xc, gate_y, CONTACT)
            drawing.box(LI, xc - 0.165, gate_y - 0.165, xc + 0.165, gate_y + 0.165)
            drawing.square(MCON, xc, gate_y, CONTACT)
            drawing.box(MET1, xc - STUB / 2, gate_y - CONTACT / 2 - 0.06, xc + STUB / 2, track_y[net] + 0.16)
            drawing.via(xc, track_y[net])
        drawing.box(NPC, x_low, gate_y - 0.185, x_high, gate_y + 0.185)

        # source and drain contacts with stubs up to their tracks
        for x, net, h in row.contacts:
            low, high = drawing.contact_column(x, diff_y, diff_y + h)
            if net == tap_net:
                drawing.box(MET1, x - STUB / 2, tap_y, x + STUB / 2, high)
            elif net in track_y:
                drawing.box(MET1, x - STUB / 2, low, x + STUB / 2, track_y[net] + 0.16)
                drawing.via(x, track_y[net])
            else:
                drawing.box(MET1, x - STUB / 2, low, x + STUB / 2, max(high, low + 0.35))

        for net in nets:
            xs = [(x0 + x1) / 2 for x0, x1, n, *_ in row.gates if n == net]
            xs += [x for x, n, _ in row.contacts if n == net and net in sd_nets]
            track(net, track_y[net], xs)

        y_base = max(track_y.values()) + TRACK / 2 + ROW_GAP

    check_centroids(centres)

    # POLY RESISTORS
    x = max(trunk_x[net] + (SUPPLY_TRUNK if net in SUPPLIES else TRUNK) / 2 for net in RIGHT_TRUNKS) + RES_MARGIN
    y = 0.0
    tops = {}
    outline = []
    for index, name in enumerate(RESISTORS):
        resistor = resistors[name]
        width, length = resistor["w"], resistor["l"]
        ends = [net for net in resistor["ends"] if net in trunk_nets]
        if len(ends) != 1:
            sys.exit(f"ota.py: {name} needs exactly one end on a trunk, not {ends}")
        bottom_net = ends[0]
        top_net = next(net for net in resistor["ends"] if net != bottom_net)
        poly_top, (bottom, top) = draw_resistor(drawing, x, y, width, length)
        via_y = y + 0.08 + (index + 0.5) * (RES_HEAD - 0.16) / len(RESISTORS)
        drawing.via(x + width / 2, via_y)
        track(bottom_net, via_y, [x + width / 2])
        tops.setdefault(top_net, []).append(top)
        outline.append((x, y, x + width, poly_top))
        x += width + RES_GAP
    for net, heads in tops.items():
        if len(heads) < 2:
            sys.exit(f"ota.py: the top end {net} of a resistor joins nothing")
        drawing.box(MET1, min(h[0] for h in heads), min(h[1] for h in heads),
                    max(h[2] for h in heads), max(h[3] for h in heads))
    x0, y0 = min(b[0] for b in outline), min(b[1] for b in outline)
    x1, y1 = max(b[2] for b in outline), max(b[3] for b in outline)
    drawing.box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    drawing.box(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

    # N-WELL OVER THE PMOS ROWS
    if nwell_boxes:
        drawing.box(NWELL, min(b[0] for b in nwell_boxes), min(b[1] for b in nwell_boxes),
                    max(b[2] for b in nwell_boxes), max(b[3] for b in nwell_boxes))

    # TRUNKS AND PORT LABELS
    for net, (low, high) in trunk_span.items():
        width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
        x = trunk_x[net]
        low, high = low - 0.3, high + 0.3
        drawing.box(MET1, x - width / 2, low, x + width / 2, high)
        if net in ports:
            drawing.label(MET1_LABEL, net, x, (low + high) / 2)
    unlabelled = [port for port in ports if port not in trunk_span]
    if unlabelled:
        sys.exit(f"ota.py: ports with no metal: {unlabelled}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    print(f"ota.py: {len(devices)} devices, {sum(len(r.gates) for _, r in rows)} fingers, {len(resistors)} resistors, "
          f"wrote {os.path.relpath(GDS, ROOT)}")


if __name__ == "__main__":
    main()
