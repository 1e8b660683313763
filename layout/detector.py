# ------------------------------------------------------------------------------
# detector.py    Layout of the phase detector
# ------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The up half is listed from the outer edge in to the centre line, and the dn
# half is drawn as its mirror image, each device opposite its twin. The clear
# pulse chain sits on the centre line, d1 and d2 left of it and d3 and d4 in
# the mirrored places right of it. Sizes and nets come from the schematic.

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits",
                         "detector.spice")

UP_HALF = [
    # lead output
    "Xlead_drive_p", "Xlead_drive_n", "Xlead_b_p", "Xlead_b_n",
    "Xlead_a1_p", "Xlead_a1_n", "Xlead_a2_p", "Xlead_a2_n",

    # lead raw latch
    "Xlead_raw_p", "Xlead_raw_n", "Xlead_raw_fb_p", "Xlead_raw_fb_n",
    "Xlead_raw_clear", "Xlead_raw_set",

    # race core
    "Xup_out_p", "Xup_out_n", "Xup_sharp_p", "Xup_sharp_n",
    "Xup_load", "Xup_eval", "Xup_pre", "Xup_clock", "Xup_block", "Xup_reset",

    # up long latch, reset inverter and the reset device it drives
    "Xup_long_p", "Xup_long_n", "Xup_long_fb_p", "Xup_long_fb_n",
    "Xup_long_clear", "Xup_long_set0", "Xup_long_set1",
    "Xref_n_p", "Xref_n_n", "Xup_reset_n",
]

# left of the centre line, right of it
CENTRE = [
    ("Xclear_d1_p", "Xclear_d4_p"),
    ("Xclear_d1_n", "Xclear_d4_n"),
    ("Xclear_d2_p", "Xclear_d3_p"),
    ("Xclear_d2_n", "Xclear_d3_n"),
]

TWIN_WORDS = {"up": "dn", "dn": "up", "ref": "fb", "fb": "ref", "lead": "lag", "lag": "lead"}
UP_WORDS = ("up", "ref", "lead")


def twin(net):
    """The other half's name: its first word swapped (fb later in a name is
    a latch's feedback)."""
    first, _, rest = net.partition("_")
    return "_".join(filter(None, [TWIN_WORDS.get(first, first), rest]))


def twin_device(name):
    return "X" + twin(name[1:])


def read_devices(path):
    """Transistors of the schematic: name, type, w, l, drain, gate, source."""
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
        kind = "n" if "nfet" in fields[5] else "p"
        devices[fields[0]] = (fields[0], kind, width, length, fields[1], fields[2], fields[3])
    return devices


def device_pairs():
    """Placement pairs (left device, right device), each device once. The
    halves must be twins, net for net."""
    devices = read_devices(SCHEMATIC)
    pairs = [(name, twin_device(name)) for name in UP_HALF] + CENTRE
    placed = [name for pair in pairs for name in pair]
    if sorted(placed) != sorted(devices):
        missing = sorted(set(devices) - set(placed))
        extra = sorted(set(placed) - set(devices))
        sys.exit(f"detector.py: placement and schematic differ: missing {missing}, extra {extra}")
    for name in UP_HALF:
        left, right = devices[name], devices[twin_device(name)]
        if right[1] != left[1] or list(right[4:]) != [twin(net) for net in left[4:]]:
            sys.exit(f"detector.py: {right[0]} is not the twin of {name}")
    return [(devices[left], devices[right]) for left, right in pairs]


# kit cell on the centre line, its pins' nets on tracks upward in this order;
# A drops on met2, so it takes the top one
XOR_CELL = "sky130_fd_sc_hd__xor2_1"
XOR_PINS = {"X": "clear_pulse", "B": "clear_late", "A": "clear"}
XOR_WIDTH = 3.22
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
TAP_CELL_WIDTH = 0.46
CENTRE_GAP = 0.8     # centre line to the chain's diffusion, clear of the crossovers

PORTS = ["ref", "fb", "clear", "lead", "lag", "vdd", "vss"]
MAX_FINGER = 2.0
MIN_FINGER = 0.42

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
    "met2_label": (69, 5), "met2_pin": (69, 16), "boundary": (235, 4),
}

SLOT = 0.46          # pitch of the vertical met1 drops
TRACK = 0.42         # pitch of the met2 tracks, room for a via2 landing
STRAP = 0.26         # met1 drop and met2 track width, to enclose via1
CONTACT = 0.17
CONTACT_PITCH = 0.36
DIFF_END = 0.06      # diffusion past the contact column
TAP_WIDTH = 0.41
RING_GAP = 0.40      # ring tap to device diffusion
GATE_CONTACT = 0.33  # diffusion edge to the centre of the poly contact
IMPLANT = 0.125
WELL = 0.18
CROSS = 0.5          # centre line to the vias of a crossover
PAD = 0.185          # met2 past the centre of a via along its track
XOR_SOURCE = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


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
# Fingers
# ------------------------------------------------------------------------------

def finger_count(width):
    return max(1, math.ceil(width / MAX_FINGER - 1e-9))


def check_device(row):
    if row[1] not in ("n", "p") or row[2] < MIN_FINGER - 1e-9 or row[3] < 0.15 - 1e-9:
        sys.exit(f"detector.py: bad device row {row}")


def place(pairs):
    """Fingers of the left side, outer edge first, as (x0, pitch, left row,
    left width, right row, right width, side), and the centre line. A pair
    takes the larger finger count and length of its two devices, so the
    right finger lies exactly opposite the left one."""
    placed = []
    x = TAP_WIDTH + RING_GAP + CONTACT / 2 + DIFF_END
    last_kind = None
    for index, (left, right) in enumerate(pairs):
        check_device(left)
        check_device(right)
        count = max(finger_count(left[2]), finger_count(right[2]))
        pitch = gate_pitch(max(left[3], right[3]))
        side = "half" if index < len(UP_HALF) else "centre"
        for _ in range(count):
            if left[1] == last_kind:
                x += SLOT
            last_kind = left[1]
            placed.append((x, pitch, left, left[2] / count, right, right[2] / count, side))
            x += 2 * pitch + SLOT
    left_end = x - SLOT + CONTACT / 2 + DIFF_END
    return placed, left_end + CENTRE_GAP


def terminals(x0, pitch, mirrored):
    """Columns of a finger: (x, terminal)."""
    swap = {"drain": "source", "source": "drain"} if mirrored else {}
    return [(x0, swap.get("drain", "drain")), (x0 + pitch, "gate"),
            (x0 + 2 * pitch, swap.get("source", "source"))]


def copies(placed, centre):
    """Every finger as (row, x0, width, pitch, mirrored, side). The right copy
    is the left one mirrored about the centre line; side is L, R or C."""
    result = []
    for x0, pitch, left, left_width, right, right_width, side in placed:
        result.append((left, x0, left_width, pitch, False, "L" if side == "half" else "C"))
        result.append((right, 2 * centre - x0 - 2 * pitch, right_width, pitch, True,
                       "R" if side == "half" else "C"))
    return result


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def contacts_along(length):
    count = max(1, int((length - 0.08 + CONTACT) / CONTACT_PITCH + 1e-9))
    span = count * CONTACT_PITCH - CONTACT
    start = (length - span) / 2 + CONTACT / 2
    return [start + index * CONTACT_PITCH for index in range(count)]


def gate_pitch(length):
    return max(SLOT, round((length / 2 + 0.145) / 0.005) * 0.005)


def draw_finger(canvas, x0, base, toward, width, length, pitch, mirrored):
    """One finger, its diffusion edge at base, grown away from the channel,
    which lies at +y for toward = 1. Gives its pins as (x, y, terminal)."""
    sign = -toward
    x_left, x_gate, x_right = x0, x0 + pitch, x0 + 2 * pitch
    far = base + sign * width

    # diffusion and gate
    canvas.box("diff", x_left - CONTACT / 2 - DIFF_END, base, x_right + CONTACT / 2 + DIFF_END, far)
    gate_y = base - sign * GATE_CONTACT
    pad_half = max(length, 0.27) / 2
    canvas.box("poly", x_gate - length / 2, far + sign * 0.13, x_gate + length / 2, gate_y)
    canvas.box("poly", x_gate - pad_half, gate_y - 0.165, x_gate + pad_half, gate_y + 0.165)
    canvas.square("licon", x_gate, gate_y, CONTACT / 2)
    canvas.square("npc", x_gate, gate_y, CONTACT / 2 + 0.1)
    canvas.box("li1", x_gate - CONTACT / 2, gate_y - 0.175, x_gate + CONTACT / 2, gate_y + 0.175)
    canvas.square("mcon", x_gate, gate_y, CONTACT / 2)
    canvas.box("met1", x_gate - STRAP / 2, gate_y - 0.145, x_gate + STRAP / 2, gate_y + 0.145)

    # source and drain columns
    pins = [(x_gate, gate_y, "gate")]
    rows = [base + sign * offset for offset in contacts_along(width)]
    for x, terminal in ((x_left, "drain"), (x_right, "source")):
        for y in rows:
            canvas.square("licon", x, y, CONTACT / 2)
            canvas.square("mcon", x, y, CONTACT / 2)
        canvas.box("li1", x - CONTACT / 2, min(rows) - 0.165, x + CONTACT / 2, max(rows) + 0.165)
        canvas.box("met1", x - STRAP / 2, min(rows) - 0.145, x + STRAP / 2, max(rows) + 0.145)
        pins.append((x, max(rows) if sign > 0 else min(rows), terminal))
    if mirrored:
        pins = [(x, y, {"drain": "source", "source": "drain"}.get(t, t)) for x, y, t in pins]
    return pins, x_right + CONTACT / 2 + DIFF_END


def draw_ring(canvas, kind, x1, y1, x2, y2, rail_y):
    """Tap ring around a row, strapped in li1, with its met1 rail on the outer
    side only, so the drops cross the inner side."""
    implant = "psdm" if kind == "n" else "nsdm"
    half = TAP_WIDTH / 2
    sides = [(x1, y1, x2, y1 + TAP_WIDTH), (x1, y2 - TAP_WIDTH, x2, y2),
             (x1, y1, x1 + TAP_WIDTH, y2), (x2 - TAP_WIDTH, y1, x2, y2)]
    for side in sides:
        canvas.box("tap", *side)
        canvas.box(implant, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
        canvas.box("li1", side[0] + half - CONTACT / 2, side[1] + half - CONTACT / 2,
                   side[2] - half + CONTACT / 2, side[3] - half + CONTACT / 2)
    for y in (y1 + half, y2 - half):
        count = int((x2 - x1 - 2 * TAP_WIDTH) / 0.51)
        for index in range(count):
            x = x1 + TAP_WIDTH + 0.255 + index * 0.51
            canvas.square("licon", x, y, CONTACT / 2)
            if abs(y - rail_y) < 1e-6:
                canvas.square("mcon", x, y, CONTACT / 2)
    for x in (x1 + half, x2 - half):
        count = int((y2 - y1 - 2 * TAP_WIDTH) / 0.51)
        for index in range(count):
            canvas.square("licon", x, y1 + TAP_WIDTH + 0.255 + index * 0.51, CONTACT / 2)
    canvas.box("met1", x1, rail_y - 0.24, x2, rail_y + 0.24)


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

def is_up(net):
    return net.split("_")[0] in UP_WORDS


def plan_tracks(pins, centre, xor_spots):
    """Met2 segments keyed (net, side), with spans and tracks. A net of the
    left half and its twin's mirrored segment share a track. Twins that both
    reach the other half take two tracks and cross over on the centre line.
    Gives spans, tracks, the segment of each (net, side), and the pairs."""
    columns = {}
    for x, net, side in pins:
        if net not in ("vdd", "vss"):
            columns.setdefault((net, side), []).append(x)
    for pin, net in XOR_PINS.items():
        columns.setdefault((net, "C"), []).append(xor_spots[pin])
    left_nets = {net for net, side in columns if side == "L"}
    pairs = sorted({(net, twin(net)) for net in left_nets
                    if is_up(net) and twin(net) != net and twin(net) in left_nets})

    # nets on both sides of the line that are their own twins become one segment
    segment_of = {key: key for key in columns}
    for net, side in list(columns):
        if side != "C" and twin(net) == net:
            columns.setdefault((net, "C"), []).extend(columns.pop((net, side)))
            segment_of[(net, side)] = (net, "C")
    spans = {key: (min(xs) - PAD, max(xs) + PAD) for key, xs in columns.items()}

    # crossing pairs first, then the kit cell's nets above them
    tracks = {}
    for index, (up_net, dn_net) in enumerate(pairs):
        for net, track in ((up_net, 3 * index), (dn_net, 3 * index + 1)):
            tracks[(net, "L")] = track
            tracks[(twin(net), "R")] = track
            spans[(net, "L")] = (spans[(net, "L")][0], centre - CROSS + PAD)
            spans[(twin(net), "R")] = (centre + CROSS - PAD, spans[(twin(net), "R")][1])
    top = 3 * len(pairs) - 1
    for offset, net in enumerate(XOR_PINS.values()):
        tracks[(net, "C")] = top + offset
    busy = {}
    for key, track in tracks.items():
        busy.setdefault(track, []).append(spans[key])

    # the A pin drops on met2, so nothing runs above its track under the cell
    blocked = (centre - XOR_WIDTH / 2 - 0.3, centre + XOR_WIDTH / 2 + 0.3)
    for track in range(top + len(XOR_PINS), top + len(XOR_PINS) + 100):
        busy.setdefault(track, []).append(blocked)

    # the rest by left edge, each left net with its mirrored twin
    units = []
    for key in sorted(spans, key=lambda key: spans[key]):
        if key in tracks or key[1] == "R":
            continue
        keys = [key] if key[1] == "C" else [key, (twin(key[0]), "R")]
        units.append(keys)
    for keys in units:
        track = 0
        while any(low < b + 0.3 and a < high + 0.3
                  for key in keys for low, high in [spans[key]] for a, b in busy.get(track, [])):
            track += 1
        for key in keys:
            tracks[key] = track
            busy.setdefault(track, []).append(spans[key])
    return spans, tracks, segment_of, pairs


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build(path):
    pairs = device_pairs()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("detector")
    canvas = Canvas(layout, top)

    # fingers, both halves
    placed, centre = place(pairs)
    fingers_all = copies(placed, centre)
    width_total = 2 * centre
    pins = []
    for row, x0, width, pitch, mirrored, side in fingers_all:
        nets = {"drain": row[4], "gate": row[5], "source": row[6]}
        pins += [(x, nets[terminal], side) for x, terminal in terminals(x0, pitch, mirrored)]

    # kit cell on the centre line
    kit = db.Layout()
    if "PDK_ROOT" not in os.environ:
        sys.exit("detector.py: PDK_ROOT is not set")
    kit.read(os.path.join(os.environ["PDK_ROOT"], XOR_SOURCE))
    xor_cell = layout.create_cell(XOR_CELL)
    xor_cell.copy_tree(kit.cell(XOR_CELL))
    pin_spots = {}
    for shape in kit.cell(XOR_CELL).shapes(kit.layer(67, 5)).each():
        pin_spots[shape.text.string] = (shape.text.x / 1000, shape.text.y / 1000)
    xor_x = centre - XOR_WIDTH / 2
    spans, tracks, segment_of, crossing = plan_tracks(
        pins, centre, {pin: xor_x + pin_spots[pin][0] for pin in XOR_PINS})
    track_count = max(tracks.values()) + 1

    # rows and channel
    n_width = max(width for row, _, width, _, _, _ in fingers_all if row[1] == "n")
    p_width = max(width for row, _, width, _, _, _ in fingers_all if row[1] == "p")
    n_ring_low = 0.0
    n_base = n_ring_low + TAP_WIDTH + RING_GAP + n_width
    n_ring_high = n_base + GATE_CONTACT + 0.45 + RING_GAP
    channel_low = n_ring_high + 0.3
    track_y = {key: channel_low + 0.2 + TRACK * track for key, track in tracks.items()}
    channel_high = channel_low + 0.2 + TRACK * (track_count - 1) + 0.3
    p_ring_low = channel_high + 0.3
    p_base = p_ring_low + TAP_WIDTH + RING_GAP + 0.45 + GATE_CONTACT
    p_ring_high = p_base + p_width + RING_GAP + TAP_WIDTH

    # devices
    drops = []
    for row, x0, width, pitch, mirrored, side in fingers_all:
        nets = {"drain": row[4], "gate": row[5], "source": row[6]}
        base, toward = (n_base, 1) if row[1] == "n" else (p_base, -1)
        finger_pins, _ = draw_finger(canvas, x0, base, toward, width, row[3], pitch, mirrored)
        drops += [(px, py, nets[terminal], row[1], side) for px, py, terminal in finger_pins]

    # rings, implants and well
    draw_ring(canvas, "n", 0, n_ring_low, width_total, n_ring_high, n_ring_low + TAP_WIDTH / 2)
    draw_ring(canvas, "p", 0, p_ring_low, width_total, p_ring_high, p_ring_high - TAP_WIDTH / 2)
    inner = TAP_WIDTH + IMPLANT
    canvas.box("nsdm", inner, n_ring_low + inner, width_total - inner, n_ring_high - inner)
    canvas.box("psdm", inner, p_ring_low + inner, width_total - inner, p_ring_high - inner)
    canvas.box("nwell", -WELL, p_ring_low - WELL, width_total + WELL, p_ring_high + WELL)

    # drops: supplies to the rails, signals to their tracks
    for px, py, net, kind, side in drops:
        if net == "vss":
            end = n_ring_low + TAP_WIDTH / 2
        elif net == "vdd":
            end = p_ring_high - TAP_WIDTH / 2
        else:
            end = track_y[segment_of[(net, side)]]
            canvas.square("via", px, end, 0.075)
            end += 0.16 if kind == "n" else -0.16
        canvas.box("met1", px - STRAP / 2, py, px + STRAP / 2, end)
    for key, (low, high) in spans.items():
        canvas.box("met2", low, track_y[key] - STRAP / 2, high, track_y[key] + STRAP / 2)

    # crossovers: the up net steps over on met1, its twin on met3
    left, right = centre - CROSS, centre + CROSS
    for up_net, dn_net in crossing:
        low, high = track_y[(up_net, "L")], track_y[(dn_net, "L")]
        canvas.square("via", left, low, 0.075)
        canvas.square("via", right, high, 0.075)
        canvas.box("met1", left - STRAP / 2, low - 0.16, left + STRAP / 2, high + STRAP / 2)
        canvas.box("met1", left - STRAP / 2, high - STRAP / 2, right + 0.16, high + STRAP / 2)
        for x, y in ((left, high), (right, low)):
            canvas.square("via2", x, y, 0.1)
            canvas.box("met2", x - PAD, y - 0.14, x + PAD, y + 0.14)
        canvas.box("met3", left - 0.165, low - 0.165, left + 0.165, high + 0.165)
        canvas.box("met3", left - 0.165, low - 0.165, right + 0.165, low + 0.165)

    # kit cell and a tap cell above the p ring, flipped so that VPWR faces
    # the ring; the kit cell's implants must clear the ring's n+ tap
    xor_y = p_ring_high + 3.05
    flip = db.Trans(0, True, nm(xor_x), nm(xor_y))
    top.insert(db.CellInstArray(xor_cell.cell_index(), flip))
    tap_cell = layout.create_cell(TAP_CELL)
    tap_cell.copy_tree(kit.cell(TAP_CELL))
    top.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(0, True, nm(xor_x - TAP_CELL_WIDTH), nm(xor_y))))
    rail_y = p_ring_high - TAP_WIDTH / 2
    canvas.box("met1", xor_x - TAP_CELL_WIDTH, rail_y, xor_x + XOR_WIDTH, xor_y - 2.72)

    # vss reaches VGND on met3, left of the pins and the crossovers
    vss_x = xor_x - TAP_CELL_WIDTH - 0.6
    canvas.box("met1", vss_x - 0.2, xor_y - 0.24, xor_x, xor_y + 0.24)
    for y, step in ((xor_y, xor_y - 0.5), (n_ring_low + TAP_WIDTH / 2, n_ring_low + TAP_WIDTH / 2 + 0.5)):
        canvas.square("via", vss_x, y, 0.075)
        canvas.square("via2", vss_x, step, 0.1)
        canvas.box("met2", vss_x - 0.14, min(y, step) - PAD, vss_x + 0.14, max(y, step) + PAD)
    canvas.box("met3", vss_x - 0.165, n_ring_low + TAP_WIDTH / 2 + 0.5 - 0.165, vss_x + 0.165, xor_y - 0.5 + 0.165)

    # pins: A drops to its track on met2, B and X on met3 past the others
    for pin, net in XOR_PINS.items():
        px, py = xor_x + pin_spots[pin][0], xor_y - pin_spots[pin][1]
        end = track_y[(net, "C")]
        canvas.square("mcon", px, py, CONTACT / 2)
        canvas.box("met1", px - 0.13, py - 0.17, px + 0.13, py + 0.17)
        canvas.square("via", px, py, 0.075)
        if pin == "A":
            canvas.box("met2", px - STRAP / 2, end - STRAP / 2, px + STRAP / 2, py + 0.16)
            continue
        step = py - 0.45
        canvas.box("met2", px - 0.14, step - PAD, px + 0.14, py + 0.16)
        for y in (step, end):
            canvas.square("via2", px, y, 0.1)
        canvas.box("met2", px - PAD, end - 0.14, px + PAD, end + 0.14)
        canvas.box("met3", px - 0.165, end - 0.165, px + 0.165, step + 0.165)

    # ports, the dn half's at the mirrored places of the up half's
    for net in PORTS:
        if net == "vss":
            x, y, layer = 1.0, n_ring_low + TAP_WIDTH / 2, "met1"
        elif net == "vdd":
            x, y, layer = 1.0, p_ring_high - TAP_WIDTH / 2, "met1"
        elif (net, "L") in spans:
            x, y, layer = spans[(net, "L")][0] + 0.2, track_y[(net, "L")], "met2"
        elif (net, "R") in spans:
            x, y, layer = spans[(net, "R")][1] - 0.2, track_y[(net, "R")], "met2"
        else:
            x, y, layer = spans[(net, "C")][0] + 0.2, track_y[(net, "C")], "met2"
        canvas.label(layer + "_label", net, x, y)
        canvas.square(layer + "_pin", x, y, 0.07)
    canvas.box("boundary", -WELL, n_ring_low, width_total + WELL, xor_y + 0.24)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    height = xor_y + 0.24 - n_ring_low
    print(f"detector: {len(fingers_all)} fingers, {track_count} tracks, "
          f"{width_total + 2 * WELL:.2f} x {height:.2f} um, {(width_total + 2 * WELL) * height:.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/detector.gds")
