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
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# RULES AND PITCHES (um)
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
VIA_SIZE = 0.15
VIA2_SIZE = 0.20
MET3_SPACE = 0.30
SD_INNER = 0.36          # shared source/drain between two gates
SD_END = 0.35            # source/drain at the end of an island
ISLAND_GAP = 0.40
VT_GAP = 0.80            # between islands of different threshold, for the LVTN edge
STUB = 0.26              # metal 1 stubs, wide enough to land a via
TRACK = 0.30             # metal 2 tracks
TRACK_PITCH = 0.60
TRACK_CLEARANCE = 0.60   # more space around the tracks of the PPF nodes and the outputs
CROSSOVER = 0.55         # from the centre line to the vias of a crossover
TRUNK = 0.30             # metal 1 trunks in the side channels
SUPPLY_TRUNK = 1.0
TRUNK_PITCH = 0.70
GATE_CONTACT_SPACE = 0.40   # from the top of the diffusion to the centre of the poly contacts
ROW_GAP = 0.60
CHANNEL_GAP = 1.0
RING = 0.41              # tap of the guard rings, one licon wide
RING_SPACE = 0.80        # from a ring to the rows inside it
WELL_SPACE = 0.80        # from the substrate ring's implant to the n-well
WELL_ENCLOSURE = 0.30    # n-well beyond the n-tap ring

DEVICE_TYPES = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
}
UNIT_NAME = re.compile(r"(.+)_([0-9]+)$")

# PLACEMENT
# Rows from the bottom up, NMOS first. A row is a list of islands of diffusion and an island a list of slots.
# The islands of a row share its polarity, and each island has one threshold. A slot holds fingers that share
# both source/drain nets, interleaved, and a device named in several slots has its fingers shared out among
# them. Slots right of a row's centre are interleaved in reverse.
# DUMMY, only at the ends of an island, is one finger of its neighbour's size with every terminal on the
# island's end node, which is the row's supply where the island ends on it. The LVS setup drops only such
# shorted dummies, so a dummy beside a signal node has its gate on that node too.
# A row with a second gets another row above it, drawn from the first with every device and matched net
# exchanged for its partner. "swapped" keeps the order, so the two rows form a cross-coupled quad. "turned"
# also mirrors the row about the centre line, so the two rows together are symmetric.
# Unit instances BASE_1 ... BASE_n are one device BASE here, drawn as one finger a unit. A single device with
# nf = 1 is split into fingers of about finger_width.
ROWS = [
    {"name": "tail", "islands": [[["XM0"]]], "finger_width": 4.0},
    {"name": "sensors", "second": "turned", "finger_width": 1.0,
     "islands": [[["DUMMY"], ["XM11", "XM12"], ["XM13"], ["XM11", "XM12"], ["DUMMY"]]]},
    {"name": "pair", "second": "swapped", "finger_width": 4.0,
     "islands": [[["DUMMY"], ["XM1"], ["XM2"], ["DUMMY"]]]},
    {"name": "sinks", "second": "turned", "finger_width": 1.0,
     "islands": [[["XMG3"]], [["XMG1"]],
                 [["DUMMY"], ["XM9R"], ["DUMMY"]],
                 [["DUMMY"], ["XM9"], ["XM10"], ["XM10"], ["XM9"], ["DUMMY"]]]},
    {"name": "loads", "second": "swapped", "finger_width": 1.0,
     "islands": [[["DUMMY"], ["XM5"], ["XM3", "XM7"], ["XM15", "XM16"], ["XM4", "XM8"], ["XM6"], ["DUMMY"]]]},
    {"name": "pull_up", "islands": [[["XMG5"], ["XMG6"]]], "finger_width": 1.0},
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

# TRUNKS
# Side channel of every net that leaves its row, innermost first. The matched nets take the same places on
# opposite sides, and a supply has a trunk on both sides over the whole height, so every matched trunk has
# its partner's neighbours. vss keeps the PPF nodes and the inputs off the outputs. The tracks of the other
# nets reach as far to one side as to the other, so they cross both sides' matched trunks alike.
LEFT_TRUNKS = ["d1", "vip", "vss", "oa_p", "sense_p", "vdd", "tail", "csr", "sg", "vbn"]
RIGHT_TRUNKS = ["d2", "vin", "vss", "oa_n", "sense_n", "vdd", "vbs", "cs", "vcm"]
SUPPLIES = {"vdd", "vss"}
QUIET_NEIGHBOURS = {"d1", "d2", "oa_p", "oa_n"}
TRACK_ORDER = ["d1", "d2", "vbs", "tail", "oa_p", "oa_n", "cs", "csr", "sg", "sg_mid", "vip",
               "vin", "sense_p", "sense_n", "vcm", "vbn"]
MIRROR_SWAP = {"d1": "d2", "d2": "d1", "oa_p": "oa_n", "oa_n": "oa_p", "vip": "vin", "vin": "vip",
               "sense_p": "sense_n", "sense_n": "sense_p"}
FIRST_OF_PAIR = {"d1", "oa_p", "vip", "sense_p"}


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
    return ports, merge_units(instances)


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


def slots_of(spec):
    return [slot for island in spec["islands"] for slot in island]


def terminals(device, swap=None):
    swap = swap or {}
    return (frozenset(swap.get(device[key], device[key]) for key in ("drain", "source")),
            swap.get(device["gate"], device["gate"]), device["bulk"])


def partners(devices):
    """The device that each device becomes when every matched net is exchanged for its partner."""
    partner = {}
    for name, device in devices.items():
        matches = [other for other, candidate in devices.items()
                   if terminals(candidate) == terminals(device, MIRROR_SWAP)
                   and all(candidate[key] == device[key] for key in ("model", "w", "l", "nf"))]
        if len(matches) == 1:
            partner[name] = matches[0]
    return partner


def placed_slots(spec, partner):
    """Slots of a row and of its second row, the latter under the partners' names."""
    slots = [[name for name in slot if name != "DUMMY"] for slot in slots_of(spec)]
    slots = [slot for slot in slots if slot]
    if spec.get("second"):
        for slot in list(slots):
            missing = [name for name in slot if name not in partner]
            if missing:
                sys.exit(f"ota.py: {missing} in row {spec['name']} have no partner for its second row")
            slots.append([partner[name] for name in slot])
    return slots


def check_placement(devices, partner):
    placed = set()
    for spec in ROWS:
        for slot in placed_slots(spec, partner):
            placed.update(slot)
    missing = sorted(set(devices) - placed)
    unknown = sorted(placed - set(devices))
    if missing or unknown:
        sys.exit(f"ota.py: devices without a place: {missing}; placed names not in the netlist: {unknown}")


def finger_shares(devices, partner):
    """Fingers of each device and their width, shared out over the slots that name it."""
    rows_of = {}
    for spec in ROWS:
        for slot in placed_slots(spec, partner):
            for name in slot:
                rows_of.setdefault(name, []).append(spec)
    shares = {}
    for name, rows in rows_of.items():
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
        if fingers % count:
            sys.exit(f"ota.py: the {fingers} fingers of {name} do not share out evenly over {count} slots")
        shares[name] = {"width": width, "fingers": fingers, "per_slot": fingers // count}
    return shares


def interleave(slot, counts):
    """Fingers of the devices in one slot, spread evenly by fractional position."""
    order = []
    for name in slot:
        n = counts[name]
        order += [((i + 0.5) / n, slot.index(name), name) for i in range(n)]
    return [name for _, _, name in sorted(order)]


def row_polarity(spec, devices):
    return devices[next(name for slot in slots_of(spec) for name in slot if name != "DUMMY")]["polarity"]


def plan_row(spec, devices, shares):
    """Islands of the row, each its threshold and a list of fingers (device, gate, left, right, width, length)."""
    polarity = row_polarity(spec, devices)
    supply = "vdd" if polarity == "p" else "vss"
    centre = (len(slots_of(spec)) - 1) / 2
    index = -1
    plan = []
    for island in spec["islands"]:
        filled = [position for position, slot in enumerate(island) if "DUMMY" not in slot]
        if not filled or any("DUMMY" in slot and slot != ["DUMMY"] for slot in island) or \
                any("DUMMY" in slot for slot in island[filled[0]:filled[-1]]):
            sys.exit(f"ota.py: an island of row {spec['name']} has dummies other than alone at its ends")
        fingers = []
        node = None
        low_vt = devices[island[filled[0]][0]]["lvt"]
        for position, slot in enumerate(island):
            index += 1
            if position not in filled:
                continue
            counts = {}
            for name in dict.fromkeys(slot):
                device = devices[name]
                if (device["polarity"], device["lvt"]) != (polarity, low_vt):
                    sys.exit(f"ota.py: {name} is not of the device type of its island in row {spec['name']}")
                if device["bulk"] != supply:
                    sys.exit(f"ota.py: the body of {name} is {device['bulk']}, but its row taps {supply}")
                counts[name] = shares[name]["per_slot"]
            nets = {frozenset((devices[n]["source"], devices[n]["drain"])) for n in counts}
            lengths = {devices[n]["l"] for n in counts}
            widths = {shares[n]["width"] for n in counts}
            if len(nets) != 1 or len(lengths) != 1 or len(widths) != 1:
                sys.exit(f"ota.py: slot {slot} of row {spec['name']} mixes nets or sizes")
            device = devices[slot[0]]
            source, drain = device["source"], device["drain"]
            if node is None:
                # a new island starts on the side that the next slot can continue from
                node = source
                later = [island[p] for p in filled if p > position]
                if later:
                    after = {devices[later[0][0]]["source"], devices[later[0][0]]["drain"]}
                    odd = sum(counts.values()) % 2
                    if (drain if odd else source) not in after and (source if odd else drain) in after:
                        node = drain
            elif node not in (source, drain):
                sys.exit(f"ota.py: slot {slot} of row {spec['name']} shares no node with the slot before it")
            order = interleave(list(counts), counts)
            if index > centre:
                order.reverse()
            for name in order:
                other = drain if node == source else source
                fingers.append((name, devices[name]["gate"], node, other, shares[name]["width"], devices[name]["l"]))
                node = other

        # dummies at the island's ends
        first, last = fingers[0], fingers[-1]
        lead = filled[0]
        trail = len(island) - 1 - filled[-1]
        fingers = [("DUMMY", first[2], first[2], first[2], first[4], first[5])] * lead + fingers + \
            [("DUMMY", last[3], last[3], last[3], last[4], last[5])] * trail
        plan.append((low_vt, fingers))
    return plan


def second_plan(spec, plan, partner, devices):
    """The second row: every finger exchanged for its partner's, in the same order or turned about the centre."""
    turned = spec["second"] == "turned"
    if spec["second"] not in ("turned", "swapped"):
        sys.exit(f"ota.py: row {spec['name']} has an unknown second row {spec['second']}")
    islands = []
    for low_vt, island in (reversed(plan) if turned else plan):
        fingers = []
        for name, gate, left, right, width, length in (reversed(island) if turned else island):
            if turned:
                left, right = right, left
            left, right = MIRROR_SWAP.get(left, left), MIRROR_SWAP.get(right, right)
            if name == "DUMMY":
                gate = MIRROR_SWAP.get(gate, gate)
            else:
                name = partner[name]
                gate = devices[name]["gate"]
                if {left, right} != {devices[name]["source"], devices[name]["drain"]}:
                    sys.exit(f"ota.py: {name} in the second row of {spec['name']} lands on {left} and {right}")
            fingers.append((name, gate, left, right, width, length))
        islands.append((low_vt, fingers))
    return islands


class Row:
    def __init__(self, polarity, plan):
        self.polarity = polarity
        self.islands = []        # (x0, x1, height, low_vt)
        self.gates = []          # (x0, x1, net, height, device)
        self.contacts = []       # (x, net, height)
        self.ties = []           # (gate centre, contact) of each dummy, on the island's end node
        self.x = 0.0
        for index, (low_vt, fingers) in enumerate(plan):
            if index:
                self.x += ISLAND_GAP if low_vt == plan[index - 1][0] else VT_GAP
            self.island(low_vt, fingers)

    def island(self, low_vt, fingers):
        start = self.x
        height = fingers[0][4]
        node = None
        leading = True
        for device, gate, left, right, width, length in fingers:
            leading = leading and device == "DUMMY"
            if node is None:
                self.contacts.append((self.x + SD_END - 0.095 - CONTACT / 2, left, width))
                self.x += SD_END
            else:
                if node != left or width != height:
                    sys.exit(f"ota.py: finger of {device} breaks its island at {left}")
                # back up over the end region and make it a shared one
                self.x += SD_INNER - SD_END
                self.contacts[-1] = (self.x - SD_INNER / 2, left, width)
            self.gates.append((self.x, self.x + length, gate, width, device))
            self.x += length
            self.contacts.append((self.x + 0.095 + CONTACT / 2, right, width))
            self.x += SD_END
            node = right
            if device == "DUMMY":
                contact = self.contacts[-2 if leading else -1][0]
                self.ties.append((self.x - SD_END - length / 2, contact))
        self.islands.append((start, self.x, height, low_vt))


def check_fingers(rows, shares):
    drawn = {}
    for _, row in rows:
        for _, _, _, height, device in row.gates:
            if device != "DUMMY":
                drawn.setdefault(device, []).append(height)
    for name, share in shares.items():
        heights = drawn.get(name, [])
        if len(heights) != share["fingers"] or any(abs(h - share["width"]) > 1e-9 for h in heights):
            sys.exit(f"ota.py: {name} is drawn with {len(heights)} fingers, "
                     f"not {share['fingers']} of {share['width']} um")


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


def draw_ring(drawing, x, y0, y1, polarity):
    """Tap ring on the centre lines x = -x, x and y = y0, y1, with li and metal 1 over contacts all round."""
    implant = PSDM if polarity == "p" else NSDM
    half = RING / 2
    bars = [(-x - half, y0 - half, x + half, y0 + half, "x"), (-x - half, y1 - half, x + half, y1 + half, "x"),
            (-x - half, y0 - half, -x + half, y1 + half, "y"), (x - half, y0 - half, x + half, y1 + half, "y")]
    for x0, b0, x1, b1, direction in bars:
        drawing.box(TAP, x0, b0, x1, b1)
        drawing.box(implant, x0 - 0.125, b0 - 0.125, x1 + 0.125, b1 + 0.125)
        if direction == "x":
            yc = (b0 + b1) / 2
            drawing.box(LI, x0 + 0.08, yc - 0.125, x1 - 0.08, yc + 0.125)
            drawing.box(MET1, x0 + 0.045, yc - 0.16, x1 - 0.045, yc + 0.16)
            for pitch, layer in ((CONTACT_PITCH, LICON), (MCON_PITCH, MCON)):
                count = int((x1 - x0 - 0.5 - CONTACT) / pitch) + 1
                start = (x0 + x1 - (count - 1) * pitch) / 2
                for i in range(count):
                    drawing.square(layer, start + i * pitch, yc, CONTACT)
        else:
            xc = (x0 + x1) / 2
            drawing.box(LI, xc - 0.125, b0 + 0.08, xc + 0.125, b1 - 0.08)
            drawing.box(MET1, xc - 0.16, b0 + 0.045, xc + 0.16, b1 - 0.045)
            for pitch, layer in ((CONTACT_PITCH, LICON), (MCON_PITCH, MCON)):
                # the horizontal bars hold the corners
                count = int((b1 - b0 - 2 * RING - 0.5 - CONTACT) / pitch) + 1
                start = (b0 + b1 - (count - 1) * pitch) / 2
                for i in range(count):
                    drawing.square(layer, xc, start + i * pitch, CONTACT)


def track_key(net):
    return TRACK_ORDER.index(net) if net in TRACK_ORDER else len(TRACK_ORDER)


def plan_stack(nets, swap, stubs):
    """Track levels of a row from the bottom up, each a list of (net, side), side being all, left or right,
    and the index of the lower level of every crossing pair.

    A matched pair whose stubs lie on opposite halves shares one level. Otherwise each net of the pair takes
    the lower level on its own trunk's half and the upper one on the other half, and the two cross at the
    centre line, so the pair's tracks are mirror images and see the same neighbours."""
    levels = []
    crossings = []
    done = set()
    for net in sorted(nets, key=lambda net: track_key(swap.get(net, net))):
        if net in done:
            continue
        other = MIRROR_SWAP.get(net)
        if other not in nets:
            levels.append([(net, "all")])
            done.add(net)
            continue
        first, second = (net, other) if net in FIRST_OF_PAIR else (other, net)
        done.update((first, second))
        if max(stubs[first]) + 1.0 < 0 < min(stubs[second]) - 1.0:
            levels.append([(first, "left"), (second, "right")])
        elif all(abs(x) >= CROSSOVER for x in stubs[first]):
            crossings.append(len(levels))
            levels += [[(first, "left"), (second, "right")], [(second, "left"), (first, "right")]]
        else:
            lower = first if swap.get(first, first) in FIRST_OF_PAIR else second
            levels += [[(lower, "all")], [(MIRROR_SWAP[lower], "all")]]
    return levels, crossings


def main():
    ports, devices = read_netlist(NETLIST)
    partner = partners(devices)
    check_placement(devices, partner)
    shares = finger_shares(devices, partner)

    # ROWS OF FINGERS
    rows = []
    for spec in ROWS:
        polarity = row_polarity(spec, devices)
        plan = plan_row(spec, devices, shares)
        rows.append((spec["name"], Row(polarity, plan)))
        if spec.get("second"):
            rows.append((spec["name"] + "_mirror", Row(polarity, second_plan(spec, plan, partner, devices))))
    check_fingers(rows, shares)
    kinds = [row.polarity for _, row in rows]
    if kinds != sorted(kinds):
        sys.exit("ota.py: the NMOS rows must all come below the PMOS rows")

    # CENTRE THE ROWS
    for _, row in rows:
        shift = -row.x / 2
        row.islands = [(x0 + shift, x1 + shift, *rest) for x0, x1, *rest in row.islands]
        row.gates = [(x0 + shift, x1 + shift, *rest) for x0, x1, *rest in row.gates]
        row.contacts = [(x + shift, net, h) for x, net, h in row.contacts]
        row.ties = [(x + shift, contact + shift) for x, contact in row.ties]

    # NETS THAT NEED A TRUNK
    rows_of = {}
    for name, row in rows:
        for net in [gate[2] for gate in row.gates] + [contact[1] for contact in row.contacts]:
            rows_of.setdefault(net, set()).add(name)
    trunk_nets = set(ports) | SUPPLIES
    for net, places in rows_of.items():
        if len(places) > 1:
            trunk_nets.add(net)
    for net in sorted(trunk_nets - set(LEFT_TRUNKS + RIGHT_TRUNKS)):
        sys.exit(f"ota.py: net {net} needs a trunk but has no side channel")
    for net in FIRST_OF_PAIR:
        if net not in LEFT_TRUNKS or RIGHT_TRUNKS[LEFT_TRUNKS.index(net)] != MIRROR_SWAP[net]:
            sys.exit(f"ota.py: the trunks of {net} and {MIRROR_SWAP[net]} are not mirror images")

    # GUARD RINGS AND SIDE CHANNELS
    half_width = max(row.x for _, row in rows) / 2 + 0.5
    ring_x = half_width + RING_SPACE + RING / 2
    well_edge = ring_x + RING / 2 + WELL_ENCLOSURE
    trunk_x = {}
    for names, sign in ((LEFT_TRUNKS, -1), (RIGHT_TRUNKS, 1)):
        x = well_edge + CHANNEL_GAP
        for net in names:
            width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
            clearance = TRACK_CLEARANCE if net in QUIET_NEIGHBOURS else 0.0
            x += width / 2 + clearance
            trunk_x.setdefault(net, []).append(sign * x)
            x += width / 2 + clearance + TRUNK_PITCH - TRUNK
    drawing = Drawing()
    trunk_span = {}
    centres = {}
    ring_net = {"n": "vss", "p": "vdd"}
    region = ["n"]

    def track(net, y, xs, trunk=True):
        """A metal 2 track at y joining the stubs at xs, and the net's trunks if it has them."""
        xs = list(xs)
        ends = trunk_x[net] if net in trunk_nets and trunk else []
        for x in ends:
            drawing.via(x, y)
            low, high = trunk_span.get((net, x), (y, y))
            trunk_span[(net, x)] = (min(low, y), max(high, y))
        low, high = min(xs + ends), max(xs + ends)
        if net in trunk_nets and net not in MIRROR_SWAP:
            high = max(abs(low), abs(high))
            low = -high
        if net == ring_net.get(region[0]):
            for x in (-ring_x, ring_x):
                if low <= x <= high:
                    drawing.via(x, y)
        drawing.box(MET2, low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)

    def crossover(low, high):
        """The net of the left trunk rises from its lower level on the left to its upper one on the right over
        metal 3, and its partner steps up from right to left on metal 2 at the centre line."""
        for x, y in ((-CROSSOVER, low), (CROSSOVER, high)):
            drawing.square(VIA2, x, y, VIA2_SIZE)
        drawing.box(MET3, -CROSSOVER - 0.2, low - 0.2, -CROSSOVER + 0.2, high + 0.2)
        drawing.box(MET3, -CROSSOVER - 0.2, high - 0.2, CROSSOVER + 0.2, high + 0.2)
        drawing.box(MET2, -TRACK / 2, low, TRACK / 2, high)

    # DRAW THE ROWS
    ring_bottom = RING / 2
    y_base = RING + RING_SPACE
    rings = []
    for name, row in rows:
        if row.polarity != region[0]:
            # close the substrate ring, leave room to the n-well and open the n-well's ring
            ring_top = y_base - ROW_GAP + RING_SPACE + RING / 2
            rings.append((ring_bottom, ring_top, "p"))
            well_bottom = ring_top + RING / 2 + 0.125 + WELL_SPACE
            ring_bottom = well_bottom + WELL_ENCLOSURE + RING / 2
            y_base = ring_bottom + RING / 2 + RING_SPACE
            region[0] = row.polarity
        swap = MIRROR_SWAP if name.endswith("_mirror") else {}
        contact_count = {}
        for _, net, _ in row.contacts:
            contact_count[net] = contact_count.get(net, 0) + 1
        gate_nets = {gate[2] for gate in row.gates if gate[4] != "DUMMY"}
        tap_net = "vss" if row.polarity == "n" else "vdd"
        sd_nets = {net for net, count in contact_count.items()
                   if net != tap_net and (net in trunk_nets or count > 1)}
        stubs = {}
        for x0, x1, net, _, device in row.gates:
            if device != "DUMMY":
                stubs.setdefault(net, []).append((x0 + x1) / 2)
        for x, net, _ in row.contacts:
            if net in sd_nets:
                stubs.setdefault(net, []).append(x)
        stack, crossings = plan_stack((gate_nets | sd_nets) - {tap_net}, swap, stubs)
        if tap_net in gate_nets:
            stack = [[(tap_net, "all")]] + stack
            crossings = [index + 1 for index in crossings]
        height = max(island[2] for island in row.islands)
        tap_y = y_base + 0.205
        diff_y = tap_y + 0.655
        gate_y = diff_y + height + GATE_CONTACT_SPACE
        level_y = []
        y = gate_y + 0.75
        for index, level in enumerate(stack):
            if index and any(net in QUIET_NEIGHBOURS for net, _ in level + stack[index - 1]):
                y += TRACK_CLEARANCE
            level_y.append(y)
            y += TRACK_PITCH
        landing = {}
        for level, y in zip(stack, level_y):
            for net, side in level:
                landing[(net, side)] = y

        def land(net, x):
            return landing.get((net, "all"), landing.get((net, "left" if x < 0 else "right")))

        x_low = min(island[0] for island in row.islands)
        x_high = max(island[1] for island in row.islands)

        # diffusion, implant and threshold layers
        implant = NSDM if row.polarity == "n" else PSDM
        for x0, x1, h, _ in row.islands:
            drawing.box(DIFF, x0, diff_y, x1, diff_y + h)
        drawing.box(implant, x_low - 0.125, diff_y - 0.125, x_high + 0.125, diff_y + height + 0.125)
        if all(island[3] for island in row.islands):
            drawing.box(LVTN, x_low - 0.25, diff_y - 0.25, x_high + 0.25, diff_y + height + 0.25)
        else:
            for x0, x1, h, low_vt in row.islands:
                if low_vt:
                    drawing.box(LVTN, x0 - 0.25, diff_y - 0.25, x1 + 0.25, diff_y + h + 0.25)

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
            if device != "DUMMY":
                drawing.box(MET1, xc - STUB / 2, gate_y - CONTACT / 2 - 0.06, xc + STUB / 2, land(net, xc) + 0.16)
                drawing.via(xc, land(net, xc))
        drawing.box(NPC, x_low, gate_y - 0.185, x_high, gate_y + 0.185)

        # each dummy's gate tied over metal 1 to its outer source/drain
        for xc, contact in row.ties:
            drawing.box(MET1, min(xc, contact) - STUB / 2, gate_y - 0.16, max(xc, contact) + STUB / 2, gate_y + 0.16)
            drawing.box(MET1, contact - STUB / 2, diff_y + height / 2, contact + STUB / 2, gate_y)

        # source and drain contacts with stubs up to their tracks
        for x, net, h in row.contacts:
            low, high = drawing.contact_column(x, diff_y, diff_y + h)
            if net == tap_net:
                drawing.box(MET1, x - STUB / 2, tap_y, x + STUB / 2, high)
            elif net in sd_nets:
                drawing.box(MET1, x - STUB / 2, low, x + STUB / 2, land(net, x) + 0.16)
                drawing.via(x, land(net, x))
            else:
                drawing.box(MET1, x - STUB / 2, low, x + STUB / 2, max(high, low + 0.35))

        # tracks, with a crossover for each pair that changes levels at the centre line
        for index, (level, y) in enumerate(zip(stack, level_y)):
            lower, upper = index in crossings, index - 1 in crossings
            for net, side in level:
                xs = [x for x in stubs.get(net, []) if side == "all" or (x < 0) == (side == "left")]
                if lower or upper:
                    xs.append(0.0 if net not in FIRST_OF_PAIR else CROSSOVER if upper else -CROSSOVER)
                track(net, y, xs or [0.0], trunk=not upper)
            if lower:
                crossover(y, level_y[index + 1])
            if upper and index + 1 in crossings and level_y[index + 1] - y < 0.4 + MET3_SPACE:
                sys.exit(f"ota.py: two crossovers of row {name} are too close for metal 3")

        y_base = level_y[-1] + TRACK / 2 + ROW_GAP
    ring_top = y_base - ROW_GAP + RING_SPACE + RING / 2
    rings.append((ring_bottom, ring_top, "n" if region[0] == "p" else "p"))

    check_centroids(centres)

    # GUARD RINGS
    for bottom, top, tap_kind in rings:
        draw_ring(drawing, ring_x, bottom, top, tap_kind)
        if tap_kind == "n":
            drawing.box(NWELL, -well_edge, bottom - RING / 2 - WELL_ENCLOSURE,
                        well_edge, top + RING / 2 + WELL_ENCLOSURE)

    # TRUNKS AND PORT LABELS
    # The trunks of a matched pair run over the same height, and the supplies' over the whole core.
    spans = {}
    for (net, x), span in trunk_span.items():
        key = "supplies" if net in SUPPLIES else frozenset((net, MIRROR_SWAP.get(net, net)))
        low, high = spans.get(key, span)
        spans[key] = (min(low, span[0]), max(high, span[1]))
    spans["supplies"] = (min(low for low, _ in spans.values()), max(high for _, high in spans.values()))
    for (net, x), _ in trunk_span.items():
        low, high = spans["supplies" if net in SUPPLIES else frozenset((net, MIRROR_SWAP.get(net, net)))]
        width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
        low, high = low - 0.3, high + 0.3
        drawing.box(MET1, x - width / 2, low, x + width / 2, high)
        if net in ports:
            drawing.label(MET1_LABEL, net, x, (low + high) / 2)
    unlabelled = [port for port in ports if all(net != port for net, _ in trunk_span)]
    if unlabelled:
        sys.exit(f"ota.py: ports with no metal: {unlabelled}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    dummies = sum(1 for _, r in rows for gate in r.gates if gate[4] == "DUMMY")
    fingers = sum(len(r.gates) for _, r in rows) - dummies
    print(f"ota.py: {len(devices)} devices, {fingers} fingers and {dummies} dummies in {len(rows)} rows, "
          f"wrote {os.path.relpath(GDS, ROOT)}")


if __name__ == "__main__":
    main()
