# ------------------------------------------------------------------------------
# detector.py    Standard-cell style layout of the phase detector
# ------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "detector.spice")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Row pair A holds the race cores, B the latches and output gates, C the
# clear chain around the kit cell. A and B share the vdd rail, B and C the
# upper vss rail. Each entry is a slot along a row pair: "c" a contact
# column, "n" a diffusion joint without contact, "b" a diffusion break,
# "kit" the kit cell, or a gate as (NMOS, PMOS) with either of them None.
# A gate contact sits in the gap beside its own device, a shared poly line's
# at the NMOS side, and a third item "p" moves it to the PMOS side. Halves
# are listed from the central column outward as the up half, and the dn
# half is their mirror.

PAIRS = ("A", "B", "C")

CENTRE = {
    "A": ["c", ("Xhold_b_n", "Xhold_b_p"), "c"],
    "B": [],
    "C": ["c", ("Xclear_d3_n", "Xclear_d3_p"), "c", ("Xclear_d4_n", "Xclear_d4_p"), "c", "b",
          "c", ("Xclear_d2_n", "Xclear_d2_p"), "c", ("Xclear_d1_n", "Xclear_d1_p"), "c", "kit", "c"],
}

HALF = {
    "A": ["c", ("Xref_n_n", "Xref_n_p"), "c", ("Xup_reset_n", None, "p"), "n", ("Xup_reset", None), "c",
          (None, "Xup_block"), "c", ("Xup_clock", "Xup_pre"), "c", ("Xup_eval", "Xup_load"), "c",
          (None, "Xup_hold"), "c", ("Xup_out_n", "Xup_out_p"), "c", "b",
          "c", ("Xup_sharp_n", "Xup_sharp_p"), "c"],
    "B": ["c", ("Xref_low_n", "Xref_low_p"), "c", ("Xup_long_set1", None, "p"), "n", ("Xup_long_set0", None), "c",
          ("Xup_long_fb_n", "Xup_long_fb_p"), "c", ("Xup_long_n", "Xup_long_p", "p"), "c",
          ("Xup_long_clear", None), "c", ("Xlead_raw_clear", None), "c",
          ("Xlead_raw_n", "Xlead_raw_p", "p"), "c", ("Xlead_raw_fb_n", "Xlead_raw_fb_p"), "c",
          ("Xlead_raw_set", None), "c", ("Xlead_a2_n", "Xlead_a2_p"), "c",
          ("Xlead_a1_n", "Xlead_a1_p"), "c", ("Xlead_b_n", "Xlead_b_p"), "c", "b",
          "c", ("Xlead_drive_n", "Xlead_drive_p"), "c"],
    "C": [],
}

LOW_ROW   = {"A": "n", "B": "p", "C": "n"}                                  # row on the lower rail
RAIL_NETS = {"A": ("vss", "vdd"), "B": ("vdd", "vss"), "C": ("vss", "vdd")}

TWIN_WORDS = {"up": "dn", "dn": "up", "ref": "fb", "fb": "ref", "lead": "lag", "lag": "lead"}
UP_WORDS   = ("up", "ref", "lead")
SUPPLIES   = ("vdd", "vss")
PORTS      = ["ref", "fb", "clear", "hold", "lead", "lag", "vdd", "vss"]

# kit cell, VGND on the upper vss rail and VPWR under the top vdd rail; its
# pins are reached from the left on met1 tracks at fixed heights above VGND
XOR_CELL      = "sky130_fd_sc_hd__xor2_1"
XOR_SOURCE    = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
XOR_WIDTH     = 3.22
XOR_PINS      = {"clear": (0.95, 1.16), "clear_late": (0.8, 1.53), "clear_pulse": (2.59, 0.76)}
XOR_TRACKS    = {"clear": 1.16, "clear_late": 1.56, "clear_pulse": 0.76}
XOR_RAIL_KEEP = 2.21       # tracks above this would touch VPWR
XOR_KEEP      = 0.75       # cell edge to the first contact column
XOR_NSDM      = 0.19       # its n implant below VGND

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "li1_label": (67, 5), "li1_pin": (67, 16),
    "met1_label": (68, 5), "met1_pin": (68, 16), "boundary": (235, 4),
}

MAX_FINGER     = 4.0      # race devices stay single: one middle node, one clock gate
MIN_WIDTH      = 0.42
GAP            = {"A": 0.9, "B": 1.2, "C": 0.9}   # NMOS to PMOS; B keeps li1 runs between contact rows
PAD_OFFSET     = {"n": 0.29, "p": 0.35}   # diffusion edge to gate contact, clear of psdm
CONTACT        = 0.17
CONTACT_PITCH  = 0.36
DIFF_END       = 0.145    # diffusion past a contact column's centre
GATE_REACH     = 0.37     # gate to contact column, so that li1 and mcon clear
POLY_KEEP      = 0.22     # gate edge to contact column, clear of a wider neighbour
BREAK          = 0.56
LI             = 0.085    # half width of li1 and mcon
LI_SPACE       = 0.17
TRACK          = 0.40
TRACK_HALF     = 0.13     # met1 around a via, and met2
WIRE_HALF      = 0.115    # met1 track, just enclosing its mcons
MCON_END       = 0.145
VIA_END        = 0.16
TRACK_GAP      = 0.14
RAIL           = 0.17
RAIL_CLEAR     = 0.51     # rail centre to the nearest track
CROSS          = 0.5      # centre line to the vias of a crossover
RISER_KEEP     = 1.0      # centre line to a riser, clear of the crossovers
RISER_PITCH    = 0.45
TAP_HALF       = 0.205
TAP_GAP        = 0.30
IMPLANT        = 0.125
WELL           = 0.18
EDGE           = 0.6
JUMPER_SPAN    = 3.0      # longest net joined on li1 in the gap
NEIGHBOUR_COST = 1.0      # track choice: um beside another net against um of li1


class Unroutable(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def twin(net):
    """The other half's name: its first word swapped (fb later in a name is
    a latch's feedback)."""
    first, _, rest = net.partition("_")
    return "_".join(filter(None, [TWIN_WORDS.get(first, first), rest]))


def twin_device(name):
    return "X" + twin(name[1:])


def is_up(net):
    return net.split("_")[0] in UP_WORDS


def read_devices(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"detector.py: {error}")
    devices = {}
    for line in lines:
        fields = line.split("$")[0].split()
        if len(fields) < 6 or not fields[0].startswith("X") or not fields[5].startswith("sky130_fd_pr__"):
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            sys.exit(f"detector.py: no w or l in '{line}'")
        if width < MIN_WIDTH - 1e-9 or length < 0.15 - 1e-9:
            sys.exit(f"detector.py: {fields[0]} is below the drawn minimum")
        devices[fields[0]] = {"name": fields[0], "kind": "n" if "nfet" in fields[5] else "p",
                              "w": width, "l": length,
                              "drain": fields[1], "gate": fields[2], "source": fields[3]}
    return devices


def finger_count(width):
    return max(1, math.ceil(width / MAX_FINGER - 1e-9))


def finger_width(device):
    return device["w"] / finger_count(device["w"])


def check_devices(devices):
    placed = []
    for pair in PAIRS:
        names = [name for entry in HALF[pair] if isinstance(entry, tuple) for name in entry[:2] if name]
        for name in names:
            if name not in devices or twin_device(name) not in devices:
                sys.exit(f"detector.py: {name} or its twin is not in the schematic")
            left, right = devices[name], devices[twin_device(name)]
            terminals = ("drain", "gate", "source")
            if [right[t] for t in terminals] != [twin(left[t]) for t in terminals]:
                sys.exit(f"detector.py: {right['name']} is not the twin of {name}")
        placed += names + [twin_device(name) for name in names]
        placed += [name for entry in CENTRE[pair] if isinstance(entry, tuple) for name in entry[:2] if name]
    for entry in [e for pair in PAIRS for e in HALF[pair] + CENTRE[pair] if isinstance(e, tuple)]:
        for kind, name in zip("np", entry[:2]):
            if name and devices[name]["kind"] != kind:
                sys.exit(f"detector.py: {name} is placed in the wrong row")
    wrong = sorted(name for name in devices if placed.count(name) != finger_count(devices[name]["w"]))
    if wrong:
        sys.exit(f"detector.py: placement and schematic differ in the fingers of {wrong}")


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def gate_reach(slot):
    return max(GATE_REACH, slot["length"] / 2 + POLY_KEEP)


def pad_width(slot):
    return max(slot["length"], 0.27)


def place_group(entries, devices):
    """Slots with their distance from the group's first contact column."""
    slots = []
    for entry in entries:
        if isinstance(entry, tuple):
            n_device, p_device = (devices[name] if name else None for name in entry[:2])
            both = bool(n_device and p_device)
            slots.append({"kind": "g", "n": n_device, "p": p_device,
                          "length": max(d["l"] for d in (n_device, p_device) if d),
                          "split": both and n_device["gate"] != p_device["gate"],
                          "level": entry[2] if len(entry) > 2 else ("n" if n_device else "p")})
        else:
            slots.append({"kind": entry})
    offset = 0.0
    for index, slot in enumerate(slots):
        previous = slots[index - 1] if index else {"kind": ""}
        if slot["kind"] == "g" and previous["kind"] == "n":
            before = slots[index - 2]
            offset = before["offset"] + max((pad_width(before) + pad_width(slot)) / 2 + 0.21,
                                            (before["length"] + slot["length"]) / 2 + 0.25)
        elif slot["kind"] == "g":
            offset += gate_reach(slot)
        elif slot["kind"] == "c" and previous["kind"] == "g":
            offset += gate_reach(previous)
        elif slot["kind"] == "c" and previous["kind"] == "kit":
            offset += XOR_WIDTH + 2 * XOR_KEEP
        elif previous["kind"] and slot["kind"] in "cb":
            offset += BREAK / 2
        slot["offset"] = offset
    for index, slot in enumerate(slots):
        if slot["kind"] == "n":
            slot["offset"] = (slots[index - 1]["offset"] + slots[index + 1]["offset"]) / 2
    return slots


def solve_row(slots, row):
    """Net of every contact and joint of one row, from the devices that
    share it. Of two orders that fit, the one whose columns match the other
    row's nets is taken, so that drains meet on one li1 strip."""
    other = "p" if row == "n" else "n"
    strips = []
    for i in (i for i, slot in enumerate(slots) if slot["kind"] == "g" and slot[row]):
        if strips and i == strips[-1][-1] + 2:
            strips[-1].append(i)
        else:
            strips.append([i])
    for slot in slots:
        slot.setdefault("net", {"n": None, "p": None})
    for strip in strips:
        options = []
        for first in (("drain", "source"), ("source", "drain")):
            device = slots[strip[0]][row]
            nets = {strip[0] - 1: device[first[0]], strip[0] + 1: device[first[1]]}
            for i in strip[1:]:
                device = slots[i][row]
                if nets[i - 1] not in (device["drain"], device["source"]):
                    break
                nets[i + 1] = device["source"] if device["drain"] == nets[i - 1] else device["drain"]
            else:
                matches = sum(slots[i]["net"][other] == net for i, net in nets.items())
                options.append((-matches, len(options), nets))
        if not options:
            sys.exit(f"detector.py: {[slots[i][row]['name'] for i in strip]} can't share diffusion")
        for i, net in min(options)[2].items():
            if slots[i]["kind"] not in "cn" or (slots[i]["kind"] == "n" and i in (strip[0] - 1, strip[-1] + 1)):
                sys.exit(f"detector.py: slot {i} next to {slots[strip[0]][row]['name']} can't hold {net}")
            slots[i]["net"][row] = net


def contacts_along(width):
    count = max(1, int((width - 0.08 + CONTACT) / CONTACT_PITCH + 1e-9))
    start = (width - count * CONTACT_PITCH + CONTACT) / 2 + CONTACT / 2
    return [start + index * CONTACT_PITCH for index in range(count)]


class Cell:
    def __init__(self, devices):
        self.groups = {}
        for pair in PAIRS:
            mirror = [tuple(twin_device(n) if n else None for n in e[:2]) + tuple(e[2:])
                      if isinstance(e, tuple) else e for e in HALF[pair]]
            group = {"half": place_group(HALF[pair], devices), "mirror": place_group(mirror, devices),
                     "centre": place_group(CENTRE[pair], devices)}
            for slots in group.values():
                for row in "npn":
                    solve_row(slots, row)
            self.groups[pair] = group

        # x: halves start a break past the central column
        starts, reach = {}, []
        for pair, group in self.groups.items():
            span = group["centre"][-1]["offset"] if group["centre"] else 0.0
            starts[pair] = span / 2 + (BREAK if group["centre"] else BREAK / 2)
            reach.append(starts[pair] + group["half"][-1]["offset"] if group["half"] else span / 2)
        self.centre = middle = max(reach) + DIFF_END + EDGE
        self.width = 2 * middle
        for pair, group in self.groups.items():
            for slot in group["half"]:
                slot["x"] = middle - starts[pair] - slot["offset"]
            for slot in group["mirror"]:
                slot["x"] = middle + starts[pair] + slot["offset"]
            for slot in group["centre"]:
                slot["x"] = middle - group["centre"][-1]["offset"] / 2 + slot["offset"]
        centre = self.groups["C"]["centre"]
        self.xor_x = next(centre[i - 1]["x"] for i, s in enumerate(centre) if s["kind"] == "kit") + XOR_KEEP

        # y: each pair's low row on its lower rail, the gap, then its high row
        self.rows, self.rails = {}, {}
        base = 0.0
        for pair in PAIRS:
            low, high = LOW_ROW[pair], "p" if LOW_ROW[pair] == "n" else "n"
            widest = {row: max(finger_width(s[row]) for g in self.group_list(pair) for s in g
                               if s["kind"] == "g" and s[row]) for row in "np"}
            low_edge = base + TAP_HALF + TAP_GAP + widest[low]
            top = low_edge + GAP[pair] + widest[high] + TAP_GAP + TAP_HALF
            self.rows[(pair, low)] = {"edge": low_edge, "sign": -1, "widest": widest[low]}
            self.rows[(pair, high)] = {"edge": low_edge + GAP[pair], "sign": 1, "widest": widest[high]}
            self.rails[pair] = (base, top)
            base = top
        self.vss_a, self.vdd = self.rails["A"]
        self.vss_b, self.vdd_c = self.rails["C"]

    def group_list(self, pair):
        return [g for g in self.groups[pair].values() if g]

    def level(self, pair, row):
        info = self.rows[(pair, row)]
        return info["edge"] - info["sign"] * PAD_OFFSET[row]

    def tracks(self, pair):
        low, high = self.rails[pair]
        anchor = low + (XOR_TRACKS["clear"] if pair == "C" else RAIL_CLEAR)
        y = anchor - TRACK * math.floor((anchor - low - RAIL_CLEAR) / TRACK + 1e-9)
        return [round(y + k * TRACK, 4) for k in range(int((high - RAIL_CLEAR - y) / TRACK + 1e-9) + 1)]


# ------------------------------------------------------------------------------
# Pins and li1
# ------------------------------------------------------------------------------

def clash(rect, net, shapes, space):
    x1, y1, x2, y2 = rect
    return {other for (a1, b1, a2, b2), other in shapes
            if other != net and x1 < a2 + space and a1 < x2 + space and y1 < b2 + space and b1 < y2 + space}


def reach(pin, y):
    x1, y1, x2, y2 = pin["rect"]
    return (pin["x"] - LI, min(y1, y - LI), pin["x"] + LI, max(y2, y + LI))


def collect_pins(cell):
    """Contact columns and gate contacts of every net with their li1. An
    NMOS and a PMOS column of one signal net share a strip across the gap."""
    pins = {pair: {} for pair in PAIRS}
    li1 = []
    for pair in PAIRS:
        rail = dict(zip(RAIL_NETS[pair], cell.rails[pair]))
        for slots in cell.group_list(pair):
            for index, slot in enumerate(slots):
                x, found = slot["x"], []
                if slot["kind"] == "c":
                    for row in (row for row in "np" if slot["net"][row]):
                        net, info = slot["net"][row], cell.rows[(pair, row)]
                        width = min(finger_width(s[row]) for s in slots[max(index - 1, 0):index + 2]
                                    if s["kind"] == "g" and s[row])
                        ys = [info["edge"] + info["sign"] * offset for offset in contacts_along(width)]
                        slot.setdefault("contacts", {})[row] = ys
                        low, high = min(ys) - LI - 0.08, max(ys) + LI + 0.08
                        if net in SUPPLIES:
                            low, high = min(low, rail[net]), max(high, rail[net])
                        found.append((net, low, high))
                    if len(found) == 2 and found[0][0] == found[1][0] and found[0][0] not in SUPPLIES:
                        found = [(found[0][0], min(found[0][1], found[1][1]), max(found[0][2], found[1][2]))]
                elif slot["kind"] == "g":
                    if slot["split"]:
                        pads = [(slot[row]["gate"], cell.level(pair, row)) for row in "np"]
                    else:
                        pads = [((slot["n"] or slot["p"])["gate"], cell.level(pair, slot["level"]))]
                    found = [(net, y - 0.175, y + 0.175) for net, y in pads]
                for net, low, high in found:
                    rect = (x - LI, low, x + LI, high)
                    li1.append((rect, net))
                    if net not in SUPPLIES:
                        pins[pair].setdefault(net, []).append({"x": x, "rect": rect})
    for net, (px, py) in XOR_PINS.items():
        x, y = cell.xor_x + px, cell.vss_b + py
        pins["C"].setdefault(net, []).append({"x": x, "y": y, "rect": (x - LI, y - LI, x + LI, y + LI), "kit": True})
    return pins, li1


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# Every net of a row pair takes a horizontal met1 track over the rows and
# reaches it from its pins on li1; short local nets run on li1 in the gap.
# A net and its twin take one track, mirrored. Nets in two row pairs climb
# on met2, and the nets that cross the centre line swap tracks there.

class Router:
    def __init__(self, cell, li1):
        self.cell, self.li1 = cell, li1
        self.busy, self.done = {p: {} for p in PAIRS}, {p: set() for p in PAIRS}   # track -> [(x1, x2, net)]
        self.mcons, self.segments, self.risers, self.crossovers, self.jumpers = [], [], [], [], []
        self.riser_rails, self.blockers = {}, set()  # (pair, net) -> rails its riser crosses

    def over_kit(self, pair, y, x1, x2):
        xor_x = self.cell.xor_x
        return pair == "C" and y - self.cell.vss_b > XOR_RAIL_KEEP and \
            x1 < xor_x + XOR_WIDTH + 0.4 and x2 > xor_x - 0.4

    def fits(self, pair, parts):
        """li1 that takes each part's pins to its track, or None."""
        new, taken = [], []
        for net, y, x1, x2, pin_list in parts:
            net = net.rstrip("\0")
            if self.over_kit(pair, y, x1, x2):
                return None
            for a, b, other in self.busy[pair].get(y, []) + [t[1:] for t in taken if t[0] == y]:
                if other != net and x1 < b + TRACK_GAP and a < x2 + TRACK_GAP:
                    return None
            taken.append((y, x1, x2, net))
            for pin in (pin for pin in pin_list if not pin.get("kit")):
                rect = reach(pin, y)
                owners = clash(rect, net, self.li1 + new, LI_SPACE)
                if owners:
                    self.blockers |= owners
                    return None
                new.append((rect, net))
        return new

    def beside(self, pair, net, y, x1, x2):
        return sum(max(0.0, min(b, x2) - max(a, x1)) for other_y in (round(y - TRACK, 4), round(y + TRACK, 4))
                   for a, b, other in self.busy[pair].get(other_y, []) if other != net.rstrip("\0"))

    def options(self, pair, units, fixed=None):
        """Tracks for a unit of parts (net, track step, pins, extra x and end)."""
        tracks = self.cell.tracks(pair)
        choices = range(len(tracks)) if fixed is None else \
            [min(range(len(tracks)), key=lambda k: abs(tracks[k] - fixed))]
        result = []
        for k in (k for k in choices if k + max(u[1] for u in units) < len(tracks)):
            parts = []
            for net, step, pin_list, extra in units:
                ends = [(pin["x"], MCON_END) for pin in pin_list] + extra
                parts.append((net, tracks[k + step], min(x - e for x, e in ends), max(x + e for x, e in ends),
                              pin_list))
            new = self.fits(pair, parts)
            if new is None:
                continue
            cost = sum(max(0.0, pin["rect"][1] - y + LI) + max(0.0, y + LI - pin["rect"][3])
                       for _, y, _, _, pin_list in parts for pin in pin_list)
            cost += NEIGHBOUR_COST * sum(self.beside(pair, *part[:4]) for part in parts)
            cost += sum(abs(y - rail) for net, y, _, _, _ in parts for rail in self.riser_rails.get((pair, net), []))
            result.append((cost, k, parts, new))
        return result

    def place(self, pair, units, fixed=None):
        result = self.options(pair, units, fixed)
        if not result:
            self.blockers = set()
            self.options(pair, units, fixed)     # again, to collect what blocks it
            raise Unroutable(f"{pair}: no track for {[u[0] for u in units]}",
                             self.blockers & {net for _, net in self.jumpers})
        _, _, parts, new = min(result, key=lambda item: item[:2])
        self.li1 += new
        for net, y, x1, x2, pin_list in parts:
            self.busy[pair].setdefault(y, []).append((x1, x2, net.rstrip("\0")))
            self.segments.append((pair, net.rstrip("\0"), y, x1, x2))
            self.mcons += [(pin["x"], pin["y"] if pin.get("kit") else y) for pin in pin_list]
            self.done[pair].add(net.rstrip("\0"))
        return {net: y for net, y, _, _, _ in parts}

    def jumper(self, pair, net, pin_list):
        xs = [pin["x"] for pin in pin_list]
        if max(xs) - min(xs) > JUMPER_SPAN:
            return False
        for row in "np":
            y = self.cell.level(pair, row)
            rects = [(min(xs) - LI, y - LI, max(xs) + LI, y + LI)] + [reach(pin, y) for pin in pin_list]
            if not any(clash(rect, net, self.li1, LI_SPACE) for rect in rects):
                self.li1 += [(rect, net) for rect in rects]
                self.jumpers.append((pair, net))
                self.done[pair].add(net)
                return True
        return False


def place_risers(cell, pins, router):
    """One met2 riser for each net in more than one row pair, twins mirrored,
    at the place that lengthens its tracks least."""
    middle = cell.centre
    mirror = lambda x: 2 * middle - x
    risers = {}
    shared = [net for net in sorted(set().union(*pins.values())) if sum(net in pins[p] for p in PAIRS) > 1]
    for net in sorted(shared, key=lambda net: twin(net) == net):
        if not is_up(net) and twin(net) != net:
            continue
        present = [pair for pair in PAIRS if net in pins[pair]]
        spans = []
        for pair in present:
            xs = [p["x"] for p in pins[pair][net] if p["x"] < middle or not is_up(net)]
            both = min(p["x"] for p in pins[pair][net]) < middle < max(p["x"] for p in pins[pair][net])
            spans.append((min(xs + [middle] * both), max(xs + [middle] * both)))
        candidates = [x for span in spans for x in span]
        candidates += [middle + sign * (RISER_KEEP + k * RISER_PITCH) for sign in (-1, 1) for k in range(8)]
        taken = [spot for other, (x, where) in risers.items() if set(where) & set(present)
                 for spot in {x, mirror(x) if twin(other) != other else x}]
        allowed = [x for x in candidates if abs(x - middle) > RISER_KEEP - 1e-6 and not (is_up(net) and x > middle)
                   and all(abs(spot - other) >= RISER_PITCH for spot in {x, mirror(x) if twin(net) != net else x}
                           for other in taken)]
        if not allowed:
            sys.exit(f"detector.py: no place for the riser of {net}")
        best = min(allowed, key=lambda x: sum(max(0, low - x) + max(0, x - high) for low, high in spans))
        risers[net] = (best, present)
        for name, x in ((net, best), (twin(net), mirror(best))):
            router.risers.append((name, x))
            for pair in present:
                low, high = cell.rails[pair]
                router.riser_rails[(pair, name)] = [high] * (pair != present[-1]) + [low] * (pair != present[0])
            if twin(net) == net:
                break


def route(cell, pins, li1, banned):
    router = Router(cell, li1)
    middle = cell.centre
    left = lambda pin_list: [p for p in pin_list if p["x"] < middle]
    right = lambda pin_list: [p for p in pin_list if p["x"] > middle]
    place_risers(cell, pins, router)
    riser_at = dict(router.risers)

    def extra(net, pair, side=None):
        result = [(riser_at[net], VIA_END)] if net in riser_at else []
        return [(x, e) for x, e in result if side is None or (x > middle) == side]

    for pair in PAIRS:
        nets = pins[pair]

        # central nets reaching both halves
        for net in sorted(nets):
            if twin(net) == net and net not in SUPPLIES and left(nets[net]) and right(nets[net]) \
                    and len(nets[net]) > 2 and not (pair == "C" and net in XOR_PINS):
                router.place(pair, [(net, 0, nets[net], extra(net, pair))])

        # crossovers: the up net steps over on met1 at the centre line, its
        # twin on met2 between vias either side
        for net in sorted(net for net in nets if is_up(net) and right(nets[net])):
            partner = twin(net)
            units = [(net, 0, left(nets[net]), extra(net, pair) + [(middle, TRACK_HALF)]),
                     (partner, 0, right(nets[partner]), extra(partner, pair, True) + [(middle + CROSS, VIA_END)]),
                     (net + "\0", 1, right(nets[net]), [(middle, TRACK_HALF)]),
                     (partner + "\0", 1, left(nets[partner]),
                      extra(partner, pair, False) + [(middle - CROSS, VIA_END)])]
            heights = router.place(pair, units)
            router.crossovers.append((pair, heights[net], heights[net + "\0"]))

        # kit nets at the heights of its pins
        if pair == "C":
            for net in XOR_PINS:
                router.place(pair, [(net, 0, nets[net], extra(net, pair))], cell.vss_b + XOR_TRACKS[net])

        # local nets on li1 where they fit
        order = sorted((net for net in nets if net not in router.done[pair] and (is_up(net) or twin(net) == net)),
                       key=lambda net: (net not in riser_at,
                                        min(p["x"] for p in nets[net]) - max(p["x"] for p in nets[net])))
        for net in order:
            partner = twin(net)
            if len(nets[net]) < 2 or {net, partner} & (set(riser_at) | banned | set(XOR_PINS)):
                continue
            if router.jumper(pair, net, nets[net]) and partner != net and \
                    not router.jumper(pair, partner, nets[partner]):
                sys.exit(f"detector.py: {partner} can't follow {net} on li1")

        # the rest, the net with the fewest free tracks first
        waiting = []
        for net in order:
            if net in router.done[pair] or (len(nets[net]) < 2 and net not in riser_at):
                continue
            waiting.append([(name, 0, nets[name], extra(name, pair)) for name in dict.fromkeys((net, twin(net)))])
        while waiting:
            units = min(waiting, key=lambda u: len(router.options(pair, u)))
            router.place(pair, units)
            waiting.remove(units)
    return router


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_devices(canvas, cell):
    pads, diffusions = [], []
    for pair in PAIRS:
        for slots in cell.group_list(pair):
            for index, slot in enumerate(slots):
                x = slot["x"]
                for ys in slot.get("contacts", {}).values():
                    for y in ys:
                        canvas.square("licon", x, y, CONTACT / 2)
                if slot["kind"] != "g":
                    continue
                for row in (row for row in "np" if slot[row]):
                    device, info = slot[row], cell.rows[(pair, row)]
                    edge, sign, w = info["edge"], info["sign"], finger_width(device)
                    ends = [s["x"] + (1 if s["x"] > x else -1) * (DIFF_END if s["kind"] == "c" else 0.01)
                            for s in (slots[index - 1], slots[index + 1])]
                    canvas.box("diff", min(ends), edge, max(ends), edge + sign * w)
                    diffusions.append((pair, row, min(ends), max(ends)))

                    # a shared poly line runs across the gap to one contact
                    level = cell.level(pair, row if slot["split"] else slot["level"])
                    canvas.box("poly", x - device["l"] / 2, edge + sign * (w + 0.13), x + device["l"] / 2, level)
                    if slot["split"] or not (slot["n"] and slot["p"]) or row == slot["level"]:
                        width = max(device["l"], 0.27) if slot["split"] else pad_width(slot)
                        canvas.box("poly", x - width / 2, level - 0.165, x + width / 2, level + 0.165)
                        canvas.square("licon", x, level, CONTACT / 2)
                        pads.append((pair, x, width))
    return pads, diffusions


def merged(extents, gap):
    result = []
    for low, high in sorted(extents):
        if result and low < result[-1][1] + gap:
            result[-1][1] = max(result[-1][1], high)
        else:
            result.append([low, high])
    return result


def draw_wells(canvas, cell, pads, diffusions):
    xor_x, width = cell.xor_x, cell.width

    # implants; A and B run the full width, so that the kit cell's n implant
    # below VGND joins B's NMOS row, while C's stop short of the kit cell
    for (pair, row), info in cell.rows.items():
        edge, sign = info["edge"], info["sign"]
        extents = [[0.0, width]] if pair != "C" else \
            merged([(x1 - IMPLANT, x2 + IMPLANT) for p, r, x1, x2 in diffusions if (p, r) == (pair, row)], 1.0)
        for low, high in extents:
            canvas.box("nsdm" if row == "n" else "psdm", low, edge - sign * IMPLANT, high,
                       edge + sign * (info["widest"] + IMPLANT))
    canvas.box("nsdm", xor_x, cell.vss_b - TAP_HALF - TAP_GAP + IMPLANT, xor_x + XOR_WIDTH, cell.vss_b - XOR_NSDM)

    # npc
    for pair in PAIRS:
        levels = sorted(cell.level(pair, row) for row in "np")
        for low, high in merged([(x - w / 2 - 0.15, x + w / 2 + 0.15) for p, x, w in pads if p == pair], 1.0):
            canvas.box("npc", low, levels[0] - 0.185, high, levels[1] + 0.185)

    # nwell
    low, high = 0.02, width - 0.02
    canvas.box("nwell", low, cell.rows[("A", "p")]["edge"] - WELL, high, cell.rows[("B", "p")]["edge"] + WELL)
    canvas.box("nwell", low, cell.rows[("C", "p")]["edge"] - WELL, high, cell.vdd_c + TAP_HALF + WELL)


def draw_rails(canvas, cell):
    xor_x, width = cell.xor_x, cell.width
    gap = (xor_x - 0.3, xor_x + XOR_WIDTH + 0.3)

    # tap strips, broken around the kit cell's implants
    strips = [("p", cell.vss_a, 0.0, width), ("n", cell.vdd, 0.0, width),
              ("p", cell.vss_b, 0.0, gap[0]), ("p", cell.vss_b, gap[1], width),
              ("n", cell.vdd_c, 0.0, gap[0]), ("n", cell.vdd_c, gap[1], width)]
    for kind, y, x1, x2 in strips:
        x1, x2 = x1 + 0.2, x2 - 0.2
        canvas.box("tap", x1, y - TAP_HALF, x2, y + TAP_HALF)
        canvas.box("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y - TAP_HALF - IMPLANT,
                   x2 + IMPLANT, y + TAP_HALF + IMPLANT)
        canvas.box("li1", x1 + 0.12, y - CONTACT / 2, x2 - 0.12, y + CONTACT / 2)
        cx = x1 + 0.285
        while cx < x2 - 0.285:
            canvas.square("licon", cx, y, CONTACT / 2)
            canvas.square("mcon", cx, y, CONTACT / 2)
            cx += 0.51
    canvas.box("li1", gap[0] - 0.5, cell.vss_b - CONTACT / 2, gap[1] + 0.5, cell.vss_b + CONTACT / 2)
    for y in (cell.vss_a, cell.vdd, cell.vss_b, cell.vdd_c):
        canvas.box("met1", 0.0, y - RAIL, width, y + RAIL)

    # rails of one supply joined at both edges
    for x, (low, high) in ((0.35, (cell.vss_a, cell.vss_b)), (width - 0.35, (cell.vss_a, cell.vss_b)),
                           (0.75, (cell.vdd, cell.vdd_c)), (width - 0.75, (cell.vdd, cell.vdd_c))):
        for y in (low, high):
            canvas.square("via", x, y, 0.075)
        canvas.box("met2", x - 0.13, low - 0.16, x + 0.13, high + 0.16)


def draw_routing(canvas, cell, router):
    middle = cell.centre
    for rect, _ in router.li1:
        canvas.box("li1", *rect)
    for x, y in router.mcons:
        canvas.square("mcon", x, y, CONTACT / 2)
        canvas.box("met1", x - MCON_END, y - WIRE_HALF, x + MCON_END, y + WIRE_HALF)
    for pair, net, y, x1, x2 in router.segments:
        canvas.box("met1", x1, y - WIRE_HALF, x2, y + WIRE_HALF)

    # risers
    for net, x in router.risers:
        ys = [y for _, name, y, x1, x2 in router.segments if name == net and x1 <= x <= x2]
        for y in ys:
            canvas.square("via", x, y, 0.075)
            canvas.box("met1", x - VIA_END, y - TRACK_HALF, x + VIA_END, y + TRACK_HALF)
            canvas.box("met2", x - TRACK_HALF, y - VIA_END, x + TRACK_HALF, y + VIA_END)
        canvas.box("met2", x - 0.1, min(ys), x + 0.1, max(ys))

    # crossovers
    for pair, low, high in router.crossovers:
        canvas.box("met1", middle - TRACK_HALF, low - TRACK_HALF, middle + TRACK_HALF, high + TRACK_HALF)
        for x, y in ((middle + CROSS, low), (middle - CROSS, high)):
            canvas.square("via", x, y, 0.075)
            canvas.box("met1", x - VIA_END, y - TRACK_HALF, x + VIA_END, y + TRACK_HALF)
        canvas.box("met2", middle + CROSS - VIA_END, low - TRACK_HALF, middle + CROSS + VIA_END, high + TRACK_HALF)
        canvas.box("met2", middle - CROSS - VIA_END, high - TRACK_HALF, middle + CROSS + VIA_END, high + TRACK_HALF)


def place_kit(layout, top, cell):
    if "PDK_ROOT" not in os.environ:
        sys.exit("detector.py: PDK_ROOT is not set")
    kit = db.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], XOR_SOURCE))
    xor_cell = layout.create_cell(XOR_CELL)
    xor_cell.copy_tree(kit.cell(XOR_CELL))
    top.insert(db.CellInstArray(xor_cell.cell_index(), db.Trans(0, False, nm(cell.xor_x), nm(cell.vss_b))))


def draw_labels(canvas, cell, router, pins):
    segments = {net: (x1 + 0.1, y) for pair, net, y, x1, _ in reversed(router.segments)}
    segments.update(vdd=(1.0, cell.vdd), vss=(1.0, cell.vss_a))
    for net in PORTS:
        if net in segments:
            (x, y), layer = segments[net], "met1"
        else:
            pin = next(p for pair in PAIRS for p in pins[pair].get(net, []))
            x, y, layer = pin["x"], (pin["rect"][1] + pin["rect"][3]) / 2, "li1"
        canvas.cell.shapes(canvas.index[layer + "_label"]).insert(db.Text(net, db.Trans(nm(x), nm(y))))
        canvas.square(layer + "_pin", x, y, 0.07)


def build(path):
    if "PDK_ROOT" not in os.environ:
        sys.exit("detector.py: PDK_ROOT is not set")
    devices = read_devices(SCHEMATIC)
    check_devices(devices)
    cell = Cell(devices)

    # A net joined on li1 that blocks another net's way to its track goes
    # onto a track itself, and the routing starts again.
    banned = set()
    while True:
        pins, li1 = collect_pins(cell)
        try:
            router = route(cell, pins, li1, banned)
            break
        except Unroutable as error:
            message, blockers = error.args
            jumpers = (blockers | {twin(net) for net in blockers}) - banned
            if not jumpers:
                sys.exit(f"detector.py: {message}")
            banned |= jumpers

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("detector")
    canvas = Canvas(layout, top)
    pads, diffusions = draw_devices(canvas, cell)
    draw_wells(canvas, cell, pads, diffusions)
    draw_rails(canvas, cell)
    draw_routing(canvas, cell, router)
    place_kit(layout, top, cell)
    draw_labels(canvas, cell, router, pins)
    canvas.box("boundary", 0.0, cell.vss_a - TAP_HALF - IMPLANT, cell.width, cell.vdd_c + TAP_HALF + IMPLANT)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    tracks = " + ".join(str(len({y for p, _, y, _, _ in router.segments if p == pair})) for pair in PAIRS)
    height = cell.vdd_c - cell.vss_a + 2 * (TAP_HALF + IMPLANT)
    print(f"detector: {len(router.jumpers)} li1 jumpers, {tracks} tracks, "
          f"{cell.width:.2f} x {height:.2f} um, {cell.width * height:.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/detector.gds")
