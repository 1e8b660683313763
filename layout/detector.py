# ------------------------------------------------------------------------------
# detector.py    Compact layout of the phase detector
# ------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits",
                         "detector.spice")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Two row pairs share the vdd rail: pair A (race core, lead raw latch) below
# it and pair B (long latch, lead output) above it. Each row lists its devices
# from the central column outward. A name is an up-half device, placed left
# of the centre with its twin mirrored right; a tuple interleaves the fingers
# of a series pair; a list is a column pair [left, right] at mirrored spots.

ROWS = {
    ("A", "n"): [["Xhold_b_n", None], ["Xref_n_n", "Xfb_n_n"],
                 "Xup_out_n", "Xup_reset_n", "Xup_reset",
                 ("Xup_clock", "Xup_eval"), "Xup_sharp_n",
                 "Xlead_raw_clear", "Xlead_raw_set", "Xlead_raw_fb_n", "Xlead_raw_n"],
    ("A", "p"): [["Xhold_b_p", None], ["Xref_n_p", "Xfb_n_p"],
                 "Xup_out_p", "Xup_pre", "Xup_block",
                 "Xup_load", "Xup_hold", "Xup_sharp_p",
                 "Xlead_raw_p", "Xlead_raw_fb_p"],
    ("B", "p"): [["Xclear_d2_p", "Xclear_d3_p"], ["Xclear_d1_p", "Xclear_d4_p"],
                 "Xup_long_fb_p", "Xup_long_p",
                 "Xlead_b_p", "Xlead_a1_p", "Xlead_a2_p", "Xlead_drive_p"],
    ("B", "n"): [["Xclear_d2_n", "Xclear_d3_n"], ["Xclear_d1_n", "Xclear_d4_n"],
                 "Xup_long_set0", "Xup_long_set1", "Xup_long_n", "Xup_long_clear",
                 "Xup_long_fb_n",
                 "Xlead_b_n", "Xlead_a1_n", "Xlead_a2_n", "Xlead_drive_n"],
}

TWIN_WORDS = {"up": "dn", "dn": "up", "ref": "fb", "fb": "ref", "lead": "lag", "lag": "lead"}
UP_WORDS = ("up", "ref", "lead")
SUPPLIES = ("vdd", "vss")
PORTS = ["ref", "fb", "clear", "hold", "lead", "lag", "vdd", "vss"]

# kit cell in column B, flipped so that VPWR lies on the shared vdd rail
XOR_CELL = "sky130_fd_sc_hd__xor2_1"
XOR_SOURCE = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
XOR_WIDTH = 3.22
XOR_HEIGHT = 2.72
XOR_WELL = 1.305                      # its nwell edge above VGND
XOR_PINS = {"A": ("clear", 1.12, 1.175), "B": ("clear_late", 1.785, 1.16),
            "X": ("clear_pulse", 2.99, 1.53)}

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1_label": (68, 5), "met1_pin": (68, 16), "met2_label": (69, 5), "met2_pin": (69, 16),
    "boundary": (235, 4),
}

MAX_FINGER = 1.5
MIN_WIDTH = 0.42
HALF_PITCH = 0.40    # contact column to gate, so that every met1 drop clears its neighbour
BREAK = 0.56         # contact columns either side of a diffusion break
CONTACT = 0.17
CONTACT_PITCH = 0.36
DIFF_END = 0.145     # diffusion past a contact column's centre
GATE_CONTACT = 0.33  # diffusion edge to the poly contact, clear of the p implant
STRAP = 0.26         # met1 drop width, encloses mcon and via
VIA_REACH = 0.16     # met1 past a via centre along the drop
TRACK = 0.46         # met2 track pitch, so opposite drops to adjacent tracks clear
TRACK_WIDTH = 0.26
PAD = 0.185          # met2 past a via centre along its track
TRACK_GAP = 0.30     # end to end on one track
CHANNEL_EDGE = 0.775 # diffusion edge to the nearest track
TAP_HALF = 0.205
TAP_GAP = 0.30       # tap strip to diffusion
IMPLANT = 0.125
WELL = 0.18
CROSS = 0.5          # centre line to the vias of a crossover
CROSS_KEEP = 1.0     # centre line to the first contact column in pair A
XOR_KEEP = 0.6       # kit cell edge to the first diffusion in pair B
RISER_PITCH = 0.65
KIT_CHANNEL = 2.35   # vdd rail to the lowest track of pair B, above the kit pin stubs
RISER_KEEP = 2.05    # centre line to a riser, clear of the crossovers and kit pins
EDGE = 0.8           # outermost diffusion to the cell edge, room for the vss straps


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

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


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


def check_devices(devices):
    placed = []
    for row, items in ROWS.items():
        for item in items:
            if isinstance(item, list):
                pair = [name for name in item if name]
            else:
                names = item if isinstance(item, tuple) else (item,)
                pair = [name for name in names] + [twin_device(name) for name in names]
            for name in pair:
                if name not in devices:
                    sys.exit(f"detector.py: {name} is placed but not in the schematic")
                if devices[name]["kind"] != row[1]:
                    sys.exit(f"detector.py: {name} is placed in the wrong row")
            placed += pair
            if isinstance(item, list) and item[1] != twin_device(item[0]):
                continue
            for name in names if not isinstance(item, list) else item[:1]:
                left, right = devices[name], devices[twin_device(name)]
                terminals = ("drain", "gate", "source")
                if [right[t] for t in terminals] != [twin(left[t]) for t in terminals]:
                    sys.exit(f"detector.py: {right['name']} is not the twin of {name}")
    missing = sorted(set(devices) - set(placed))
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    if missing or doubled:
        sys.exit(f"detector.py: placement and schematic differ: missing {missing}, doubled {doubled}")


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def finger_count(width):
    return max(1, math.ceil(width / MAX_FINGER - 1e-9))


def row_fingers(items, devices):
    """Fingers from the column outward as (left device, right device or None,
    count, side)."""
    result = []
    for item in items:
        if isinstance(item, list):
            left, right = devices[item[0]], devices[item[1]] if item[1] else None
            count = max(finger_count(left["w"]), finger_count(right["w"]) if right else 1)
            side = "L" if item[1] == twin_device(item[0]) else "C"
            result += [(left, right, count, side)] * count
        elif isinstance(item, tuple):
            first, second = (devices[name] for name in item)
            count = max(finger_count(first["w"]), finger_count(second["w"]))
            for index in range(count):
                order = (first, second) if index % 2 == 0 else (second, first)
                result += [(device, devices[twin_device(device["name"])], count, "L")
                           for device in order]
        else:
            device = devices[item]
            count = finger_count(device["w"])
            result += [(device, devices[twin_device(item)], count, "L")] * count
    return result


def half_pitch(length):
    return max(HALF_PITCH, math.ceil((length / 2 + 0.22) / 0.005 - 1e-9) * 0.005)


def partner_length(device, devices):
    """Gate length of the other row's device of the same gate (Xname_n and
    Xname_p), so that the two stand at one pitch and their drops line up."""
    name = device["name"]
    if name[-2:] not in ("_n", "_p"):
        return 0
    partner = devices.get(name[:-2] + ("_p" if name.endswith("_n") else "_n"))
    return partner["l"] if partner else 0


def place_row(items, devices, start):
    """Each finger as a dict: distances from the centre line of its inner
    contact column, gate and outer column, and the terminal role facing the
    column. Neighbours share diffusion where their nets allow."""
    fingers = row_fingers(items, devices)
    placed = []
    for index, (left, right, count, side) in enumerate(fingers):
        nets = {role: left[role] for role in ("drain", "source")}
        previous = placed[-1] if placed else None
        shared = None
        if previous:
            for role in ("drain", "source"):
                if nets[role] == previous["outer_net"]:
                    shared = role
        if shared:
            inner_role = shared
            inner = previous["outer"]
            if right is not None and previous["right"] is not None:
                right_outer = previous["right"][previous["outer_role"]]
                if right[inner_role] != right_outer:
                    sys.exit(f"detector.py: {right['name']} can't share diffusion as "
                             f"{left['name']} does, so the halves are not twins")
        else:
            following = fingers[index + 1][0] if index + 1 < len(fingers) else None
            ahead = {following["drain"], following["source"]} if following else set()
            candidates = [role for role in ("drain", "source") if nets[role] in ahead]
            candidates.sort(key=lambda role: nets[role] in SUPPLIES)
            outer_role = candidates[0] if candidates else "source"
            inner_role = "source" if outer_role == "drain" else "drain"
            inner = start if previous is None else previous["outer"] + BREAK
        outer_role = "source" if inner_role == "drain" else "drain"
        length = max(left["l"], right["l"] if right else 0, partner_length(left, devices))
        pitch = half_pitch(length)
        width = left["w"] / count
        right_width = right["w"] / count if right else None
        placed.append({"left": left, "right": right, "side": side, "length": length,
                       "width": width, "right_width": right_width,
                       "inner": inner, "gate": inner + pitch, "outer": inner + 2 * pitch,
                       "inner_role": inner_role, "outer_role": outer_role,
                       "outer_net": left[outer_role], "shared": bool(shared)})
    return placed


def contacts_along(width):
    count = max(1, int((width - 0.08 + CONTACT) / CONTACT_PITCH + 1e-9))
    span = count * CONTACT_PITCH - CONTACT
    start = (width - span) / 2 + CONTACT / 2
    return [start + index * CONTACT_PITCH for index in range(count)]


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

def is_up(net):
    return net.split("_")[0] in UP_WORDS


def assign_tracks(pair, segments, crossing, constraints, kit_keys, centre):
    """Tracks of one channel, counted from its n row. A crossing pair and
    its twins form one unit over two tracks. Units go in once every unit
    that must lie nearer the n row is in."""
    units = []
    for up_net, dn_net in crossing:
        units.append([((pair, up_net, "L"), 0), ((pair, twin(up_net), "R"), 0),
                      ((pair, dn_net, "L"), 1), ((pair, twin(dn_net), "R"), 1)])
    crossing_count = len(units)
    grouped = {key for unit in units for key, _ in unit}
    for key in sorted(segments, key=lambda key: segments[key]):
        if key[0] != pair or key in grouped or key[2] == "R":
            continue
        mirror = (pair, twin(key[1]), "R")
        units.append([(key, 0)] + ([(mirror, 0)] if key[2] == "L" and mirror in segments else []))
    unit_of = {key: (index, offset) for index, unit in enumerate(units) for key, offset in unit}
    for index, unit in enumerate(units[:crossing_count]):
        for key in kit_keys:
            if key in unit_of:
                constraints.add((unit[2][0], key, 2))
    below = {index: [] for index in range(len(units))}
    for low, high, margin in constraints:
        if low in unit_of and high in unit_of:
            (low_unit, low_offset), (high_unit, high_offset) = unit_of[low], unit_of[high]
            below[high_unit].append((low_unit, high_offset - low_offset - margin))

    busy, cross_busy, base = {}, {}, {}
    remaining = list(range(len(units)))
    while remaining:
        ready = [index for index in remaining
                 if all(low in base for low, _ in below[index] if low != index)]
        if not ready:
            raise Unroutable(pair)
        index = ready[0]
        unit = units[index]
        track = max([base[low] - gap for low, gap in below[index] if low != index] + [0])
        for low, gap in below[index]:
            if low == index and gap < 0:
                raise Unroutable(pair)

        def fits(track):
            for key, offset in unit:
                low, high = segments[key]
                if any(low < b + TRACK_GAP and a < high + TRACK_GAP
                       for a, b in busy.get(track + offset, [])):
                    return False
            if index < crossing_count:
                keep = (centre - 0.8, centre + 0.8)
                for offset in (0, 1, 2):
                    if any(keep[0] < b and a < keep[1] for a, b in cross_busy.get(track + offset, [])):
                        return False
            return True
        while not fits(track):
            track += 1
        base[index] = track
        for key, offset in unit:
            busy.setdefault(track + offset, []).append(segments[key])
        if index < crossing_count:
            for offset in (0, 1, 2):
                cross_busy.setdefault(track + offset, []).append((centre - 0.8, centre + 0.8))
        remaining.remove(index)
    return {key: base[index] + offset for key, (index, offset) in unit_of.items()}



# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def plan(devices, shift):
    """Placement, pins, segments, risers and tracks, with the p rows moved
    out by shift."""
    # placement, both halves
    starts = {"A": CROSS_KEEP, "B": XOR_WIDTH / 2 + XOR_KEEP + DIFF_END}
    rows = {row: place_row(items, devices, starts[row[0]] + (shift if row[1] == "p" else 0))
            for row, items in ROWS.items()}
    half_width = max(finger["outer"] for fingers in rows.values() for finger in fingers) + DIFF_END + EDGE
    centre = half_width
    width_total = 2 * half_width
    fingers_all = []
    for (pair, kind), fingers in rows.items():
        for finger in fingers:
            for mirror, device, width in ((False, finger["left"], finger["width"]),
                                          (True, finger["right"], finger["right_width"])):
                if device is None:
                    continue
                sign = 1 if mirror else -1
                side = finger["side"] if finger["side"] == "C" else ("R" if mirror else "L")
                fingers_all.append({
                    "pair": pair, "kind": kind, "device": device, "width": width,
                    "length": device["l"], "side": side,
                    "inner": centre + sign * finger["inner"], "gate": centre + sign * finger["gate"],
                    "outer": centre + sign * finger["outer"],
                    "inner_net": device[finger["inner_role"]], "outer_net": device[finger["outer_role"]]})

    # rows in y: pair A below the vdd rail, pair B mirrored above it
    widest = {row: max(f["width"] for f in fingers_all if (f["pair"], f["kind"]) == row) for row in ROWS}
    vss_a = 0.0
    base = {("A", "n"): vss_a + TAP_HALF + TAP_GAP + widest[("A", "n")]}
    toward = {("A", "n"): 1, ("A", "p"): -1, ("B", "p"): 1, ("B", "n"): -1}

    # pins: contact columns and gates with their nets
    columns = {}
    gates = []
    for finger in fingers_all:
        row = (finger["pair"], finger["kind"])
        for x, net in ((finger["inner"], finger["inner_net"]), (finger["outer"], finger["outer_net"])):
            key = (row, round(x, 4))
            width = min(finger["width"], columns[key][1]) if key in columns else finger["width"]
            columns[key] = (net, width, finger["side"])
        gates.append((row, finger["gate"], finger["device"]["gate"], finger["side"], finger))
    pin_count = {}
    for (row, x), (net, _, _) in columns.items():
        pin_count[net] = pin_count.get(net, 0) + 1
    for row, x, net, side, _ in gates:
        pin_count[net] = pin_count.get(net, 0) + 1
    for net, _, _ in XOR_PINS.values():
        pin_count[net] = pin_count.get(net, 0) + 1

    def segment_side(net, side):
        return "C" if side == "C" or twin(net) == net else side

    drops = []   # (pair, kind, x, net, side, terminal, column width or finger)
    for (row, x), (net, width, side) in columns.items():
        if net in SUPPLIES or (pin_count[net] < 2 and net not in PORTS):
            continue
        drops.append((row[0], row[1], x, net, segment_side(net, side), "column", width))
    for row, x, net, side, finger in gates:
        drops.append((row[0], row[1], x, net, segment_side(net, side), "gate", finger))

    # segments and crossings
    segments = {}
    for pair, kind, x, net, side, _, _ in drops:
        key = (pair, net, side)
        low, high = segments.get(key, (x, x))
        segments[key] = (min(low, x - PAD), max(high, x + PAD))
    xor_x = centre - XOR_WIDTH / 2
    for pin, (net, px, py) in XOR_PINS.items():
        key = ("B", net, "C")
        low, high = segments.get(key, (xor_x + px, xor_x + px))
        segments[key] = (min(low, xor_x + px - PAD), max(high, xor_x + px + PAD))
    crossing = {}
    for pair in ("A", "B"):
        left_nets = {net for p, net, side in segments if p == pair and side == "L"}
        crossing[pair] = sorted({(net, twin(net)) for net in left_nets
                                 if is_up(net) and twin(net) in left_nets})
        for up_net, dn_net in crossing[pair]:
            for net in (up_net, dn_net):
                low, high = segments[(pair, net, "L")]
                segments[(pair, net, "L")] = (low, max(high, centre - CROSS + PAD))
                low, high = segments[(pair, twin(net), "R")]
                segments[(pair, twin(net), "R")] = (min(low, centre + CROSS - PAD), high)

    # risers between the channels on met3, twins mirrored
    risers = []
    taken = [xor_x + px for _, px, _ in XOR_PINS.values()]
    taken += [2 * centre - x for x in taken]
    for net, side in sorted({(net, side) for pair, net, side in segments if pair == "A"}):
        if side == "R" or ("B", net, side) not in segments:
            continue
        (a_low, a_high), (b_low, b_high) = segments[("A", net, side)], segments[("B", net, side)]
        low, high = max(a_low, b_low) + PAD, min(a_high, b_high) - PAD
        x = high if high >= low else (a_high if a_high < b_low else b_high) - PAD
        x = min(x, centre - RISER_KEEP)
        while any(abs(x - other) < RISER_PITCH for other in taken):
            x -= 0.05
        keys = [(net, side, x)] + ([(twin(net), "R", 2 * centre - x)] if side == "L" else [])
        for riser_net, riser_side, riser_x in keys:
            taken.append(riser_x)
            risers.append((riser_net, riser_side, riser_x))
            for pair in ("A", "B"):
                low, high = segments[(pair, riser_net, riser_side)]
                segments[(pair, riser_net, riser_side)] = (min(low, riser_x - PAD), max(high, riser_x + PAD))

    # vertical constraints: an n-row drop and a p-row drop in one place
    tracks = {}
    for pair in ("A", "B"):
        constraints = set()
        pair_drops = [d for d in drops if d[0] == pair]
        for n_drop in (d for d in pair_drops if d[1] == "n"):
            for p_drop in (d for d in pair_drops if d[1] == "p"):
                if abs(n_drop[2] - p_drop[2]) < STRAP + 0.14 - 1e-6 and n_drop[3] != p_drop[3]:
                    constraints.add(((pair, n_drop[3], n_drop[4]), (pair, p_drop[3], p_drop[4]), 1))
        kit_keys = [("B", "clear", "C"), ("B", "clear_late", "C")] if pair == "B" else []
        tracks.update(assign_tracks(pair, segments, crossing[pair], constraints, kit_keys, centre))
    count = {pair: max(t for key, t in tracks.items() if key[0] == pair) + 1 for pair in ("A", "B")}
    return {"fingers": fingers_all, "centre": centre, "width": width_total, "widest": widest,
            "base": base, "toward": toward, "columns": columns, "drops": drops,
            "segments": segments, "crossing": crossing, "risers": risers, "tracks": tracks,
            "count": count, "xor_x": xor_x}


def build(path):
    devices = read_devices(SCHEMATIC)
    check_devices(devices)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("detector")
    canvas = Canvas(layout, top)

    # the p rows move out until no drops block each other in a channel
    plans = []
    for step in range(33):
        try:
            plans.append(plan(devices, 0.05 * step))
        except Unroutable:
            continue
    if not plans:
        sys.exit("detector.py: no shift of the p rows clears the vertical constraints")
    best = min(plans, key=lambda item: sum(item["count"].values()))
    fingers_all, centre, width_total, widest = best["fingers"], best["centre"], best["width"], best["widest"]
    base, toward, columns, drops = best["base"], best["toward"], best["columns"], best["drops"]
    segments, crossing, risers, tracks = best["segments"], best["crossing"], best["risers"], best["tracks"]
    count, xor_x = best["count"], best["xor_x"]
    vss_a = 0.0

    # channel A and its rows
    track_y = {}
    first_a = base[("A", "n")] + CHANNEL_EDGE
    for key, index in tracks.items():
        if key[0] == "A":
            track_y[key] = first_a + TRACK * index
    base[("A", "p")] = first_a + TRACK * (count["A"] - 1) + CHANNEL_EDGE
    vdd = base[("A", "p")] + widest[("A", "p")] + TAP_GAP + TAP_HALF
    base[("B", "p")] = vdd + TAP_HALF + TAP_GAP + widest[("B", "p")]

    # channel B counts down from its n row; the crossings must clear VGND
    lowest_b = max(base[("B", "p")] + CHANNEL_EDGE, vdd + KIT_CHANNEL)
    cross_indices = [tracks[("B", net, "L")] for pair in crossing["B"] for net in pair]
    vgnd_clear = vdd + XOR_HEIGHT + 0.24 + 0.14 + VIA_REACH
    spare = 0
    while cross_indices and lowest_b + TRACK * (count["B"] + spare - 1 - max(cross_indices)) < vgnd_clear:
        spare += 1
    top_b = lowest_b + TRACK * (count["B"] + spare - 1)
    for key, index in tracks.items():
        if key[0] == "B":
            track_y[key] = top_b - TRACK * index
    base[("B", "n")] = top_b + CHANNEL_EDGE
    vss_b = base[("B", "n")] + widest[("B", "n")] + TAP_GAP + TAP_HALF
    rails = {"A": vss_a, "B": vss_b}


    # devices
    li_to_rail = []
    for finger in fingers_all:
        row = (finger["pair"], finger["kind"])
        sign = toward[row]
        edge, w, length = base[row], finger["width"], finger["length"]
        far = edge - sign * w
        left, right = sorted((finger["inner"], finger["outer"]))
        canvas.box("diff", left - DIFF_END, edge, right + DIFF_END, far)
        gate_y = edge + sign * GATE_CONTACT
        x = finger["gate"]
        pad_half = max(length, 0.27) / 2
        canvas.box("poly", x - length / 2, far - sign * 0.13, x + length / 2, gate_y)
        canvas.box("poly", x - pad_half, gate_y - 0.165, x + pad_half, gate_y + 0.165)
        canvas.square("licon", x, gate_y, CONTACT / 2)
        canvas.square("npc", x, gate_y, CONTACT / 2 + 0.1)
        canvas.box("li1", x - CONTACT / 2, gate_y - 0.175, x + CONTACT / 2, gate_y + 0.175)
        canvas.square("mcon", x, gate_y, CONTACT / 2)
    for (row, x), (net, w, side) in columns.items():
        sign = toward[row]
        edge = base[row]
        ys = [edge - sign * offset for offset in contacts_along(w)]
        for y in ys:
            canvas.square("licon", x, y, CONTACT / 2)
        canvas.box("li1", x - CONTACT / 2, min(ys) - 0.165, x + CONTACT / 2, max(ys) + 0.165)
        if net in SUPPLIES:
            rail = vdd if net == "vdd" else rails[row[0]]
            canvas.box("li1", x - CONTACT / 2, edge, x + CONTACT / 2, rail)
            li_to_rail.append(x)
        elif any(d[0] == row[0] and d[1] == row[1] and abs(d[2] - x) < 1e-6 for d in drops):
            for y in ys:
                canvas.square("mcon", x, y, CONTACT / 2)
            canvas.box("met1", x - STRAP / 2, min(ys) - 0.145, x + STRAP / 2, max(ys) + 0.145)

    # drops to their tracks
    via_spots = []
    for pair, kind, x, net, side, terminal, detail in drops:
        row = (pair, kind)
        sign = toward[row]
        y_track = track_y[(pair, net, side)]
        if terminal == "gate":
            start = base[row] + sign * GATE_CONTACT
            canvas.box("met1", x - STRAP / 2, start - sign * 0.145, x + STRAP / 2, start + sign * 0.145)
        else:
            start = base[row] - sign * contacts_along(detail)[0]
        canvas.box("met1", x - STRAP / 2, start, x + STRAP / 2, y_track + sign * VIA_REACH)
        if all(abs(x - vx) > 0.32 or abs(y_track - vy) > 1e-6 for vx, vy in via_spots):
            canvas.square("via", x, y_track, 0.075)
            via_spots.append((x, y_track))
    for pair in ("A", "B"):
        for n_drop in (d for d in drops if d[0] == pair and d[1] == "n"):
            for p_drop in (d for d in drops if d[0] == pair and d[1] == "p"):
                if n_drop[3] == p_drop[3] and abs(n_drop[2] - p_drop[2]) < STRAP + 0.14 - 1e-6:
                    y = track_y[(pair, n_drop[3], n_drop[4])]
                    low, high = sorted((n_drop[2], p_drop[2]))
                    canvas.box("met1", low - STRAP / 2, y - VIA_REACH, high + STRAP / 2, y + VIA_REACH)
    for key, (low, high) in segments.items():
        canvas.box("met2", low, track_y[key] - TRACK_WIDTH / 2, high, track_y[key] + TRACK_WIDTH / 2)

    # crossovers: the up net steps over on met1, its twin on met3
    left_x, right_x = centre - CROSS, centre + CROSS
    for pair in ("A", "B"):
        for up_net, dn_net in crossing[pair]:
            low, high = track_y[(pair, up_net, "L")], track_y[(pair, dn_net, "L")]
            step = 1 if high > low else -1
            canvas.square("via", left_x, low, 0.075)
            canvas.square("via", right_x, high, 0.075)
            canvas.box("met2", left_x - PAD, low - STRAP / 2, left_x + PAD, low + STRAP / 2)
            canvas.box("met2", right_x - PAD, high - STRAP / 2, right_x + PAD, high + STRAP / 2)
            canvas.box("met1", left_x - STRAP / 2, low - step * VIA_REACH, left_x + STRAP / 2, high + step * STRAP / 2)
            canvas.box("met1", left_x - STRAP / 2, high - STRAP / 2, right_x + VIA_REACH, high + STRAP / 2)
            for x, y in ((left_x, high), (right_x, low)):
                canvas.square("via2", x, y, 0.1)
                canvas.box("met2", x - PAD, y - 0.14, x + PAD, y + 0.14)
            canvas.box("met3", left_x - 0.165, low - step * 0.165, left_x + 0.165, high + step * 0.165)
            canvas.box("met3", left_x - 0.165, low - 0.165, right_x + 0.165, low + 0.165)

    # risers
    for net, side, x in risers:
        y_a, y_b = track_y[("A", net, side)], track_y[("B", net, side)]
        for y in (y_a, y_b):
            canvas.square("via2", x, y, 0.1)
            canvas.box("met2", x - PAD, y - 0.14, x + PAD, y + 0.14)
        canvas.box("met3", x - 0.165, y_a - 0.165, x + 0.165, y_b + 0.165)

    # tap strips and rails; the vdd strip stops short of the kit cell
    x_low, x_high = 0.0, width_total
    gap = (xor_x - 0.3, xor_x + XOR_WIDTH + 0.3)
    strips = [("p", vss_a, x_low, x_high), ("p", vss_b, x_low, x_high),
              ("n", vdd, x_low, gap[0]), ("n", vdd, gap[1], x_high)]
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
    for y in (vss_a, vss_b, vdd):
        canvas.box("met1", x_low, y - 0.24, x_high, y + 0.24)
    for y in (vdd,):
        canvas.box("li1", gap[0] - 0.5, y - CONTACT / 2, gap[1] + 0.5, y + CONTACT / 2)

    # implants and well
    for row in ROWS:
        sign = toward[row]
        group = [f for f in fingers_all if (f["pair"], f["kind"]) == row]
        implant = "nsdm" if row[1] == "n" else "psdm"
        pieces = [group] if row[0] == "A" else [[f for f in group if f["gate"] < centre],
                                                 [f for f in group if f["gate"] > centre]]
        for piece in pieces:
            low = min(min(f["inner"], f["outer"]) for f in piece) - DIFF_END - IMPLANT
            high = max(max(f["inner"], f["outer"]) for f in piece) + DIFF_END + IMPLANT
            far = base[row] - sign * (widest[row] + IMPLANT)
            canvas.box(implant, low, base[row] + sign * IMPLANT, high, far)
    canvas.box("psdm", xor_x, vdd - TAP_HALF - TAP_GAP + IMPLANT, xor_x + XOR_WIDTH, vdd - 0.19)
    well_low = base[("A", "p")] - WELL
    canvas.box("nwell", x_low - WELL + 0.2, well_low, x_high + WELL - 0.2, vdd + XOR_HEIGHT - XOR_WELL)
    well_high = base[("B", "p")] + WELL
    canvas.box("nwell", x_low - WELL + 0.2, vdd, xor_x - 0.2, well_high)
    canvas.box("nwell", xor_x + XOR_WIDTH + 0.2, vdd, x_high + WELL - 0.2, well_high)

    # vss rails joined at both edges on met2
    for x in (x_low + 0.35, x_high - 0.35):
        for y in (vss_a, vss_b):
            canvas.square("via", x, y, 0.075)
        canvas.box("met2", x - 0.13, vss_a - 0.16, x + 0.13, vss_b + 0.16)

    # kit cell, flipped, VPWR on the vdd rail and VGND strapped to pair B's vss
    kit = db.Layout()
    if "PDK_ROOT" not in os.environ:
        sys.exit("detector.py: PDK_ROOT is not set")
    kit.read(os.path.join(os.environ["PDK_ROOT"], XOR_SOURCE))
    xor_cell = layout.create_cell(XOR_CELL)
    xor_cell.copy_tree(kit.cell(XOR_CELL))
    xor_top = vdd + XOR_HEIGHT
    top.insert(db.CellInstArray(xor_cell.cell_index(), db.Trans(0, True, nm(xor_x), nm(xor_top))))
    strap_x = xor_x + 0.23
    canvas.box("met1", strap_x - 0.13, xor_top - 0.24, strap_x + 0.13, vss_b)

    # kit pins climb to their tracks on met3
    for pin, (net, px, py) in XOR_PINS.items():
        x, y = xor_x + px, xor_top - py
        end = track_y[("B", net, "C")]
        canvas.square("mcon", x, y, CONTACT / 2)
        canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        canvas.square("via", x, y, 0.075)
        step = y + 0.3
        canvas.box("met2", x - 0.14, y - PAD, x + 0.14, step + PAD)
        for spot in (step, end):
            canvas.square("via2", x, spot, 0.1)
        canvas.box("met2", x - PAD, end - 0.14, x + PAD, end + 0.14)
        canvas.box("met3", x - 0.165, step - 0.165, x + 0.165, end + 0.165)

    # ports
    for net in PORTS:
        if net in SUPPLIES:
            x, y, layer = 1.0, (vdd if net == "vdd" else vss_a), "met1"
        else:
            key = next(key for key in (("A", net, "L"), ("B", net, "L"), ("A", net, "R"),
                                       ("B", net, "R"), ("A", net, "C"), ("B", net, "C"))
                       if key in segments)
            low, high = segments[key]
            x, y, layer = (high - 0.2 if key[2] == "R" else low + 0.2), track_y[key], "met2"
        canvas.label(layer + "_label", net, x, y)
        canvas.square(layer + "_pin", x, y, 0.07)
    edge_y = TAP_HALF + IMPLANT
    height = vss_b - vss_a + 2 * edge_y
    canvas.box("boundary", x_low, vss_a - edge_y, x_high, vss_b + edge_y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"detector: {len(fingers_all)} fingers, {count['A']} + {count['B'] + spare} tracks, "
          f"{width_total:.2f} x {height:.2f} um, {width_total * height:.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/detector.gds")
