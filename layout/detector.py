# ------------------------------------------------------------------------------
# detector.py    Layout of the phase detector
# ------------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Placement order, left to right, each device with its twin. Sizes and nets
# come from the schematic. A device with a twin is drawn with it, finger by
# finger in the order A B B A (A B with one finger each).

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits",
                         "detector.spice")

PLACEMENT = [
    # name                twin
    ("Xlead_drive_p",    None),
    ("Xlead_drive_n",    None),
    ("Xlead_b_p",        None),
    ("Xlead_b_n",        None),
    ("Xlead_a1_p",       None),
    ("Xlead_a1_n",       None),
    ("Xlead_a2_p",       None),
    ("Xlead_a2_n",       None),
    ("Xlead_raw_p",      None),
    ("Xlead_raw_n",      None),
    ("Xlead_raw_fb_p",   None),
    ("Xlead_raw_fb_n",   None),
    ("Xlead_raw_set",    None),
    ("Xlead_raw_clear",  None),
    ("Xup_long_p",       None),
    ("Xup_long_n",       None),
    ("Xup_long_fb_p",    None),
    ("Xup_long_fb_n",    None),
    ("Xup_long_set0",    None),
    ("Xup_long_set1",    None),
    ("Xup_long_clear",   None),

    # matched core
    ("Xup_sharp_p",      "Xdn_sharp_p"),
    ("Xdn_sharp_p",      None),
    ("Xup_sharp_n",      "Xdn_sharp_n"),
    ("Xdn_sharp_n",      None),
    ("Xup_out_p",        "Xdn_out_p"),
    ("Xdn_out_p",        None),
    ("Xup_out_n",        "Xdn_out_n"),
    ("Xdn_out_n",        None),
    ("Xup_load",         "Xdn_load"),
    ("Xdn_load",         None),
    ("Xup_eval",         "Xdn_eval"),
    ("Xdn_eval",         None),
    ("Xup_block",        "Xdn_block"),
    ("Xdn_block",        None),
    ("Xup_clock",        "Xdn_clock"),
    ("Xdn_clock",        None),
    ("Xup_pre",          "Xdn_pre"),
    ("Xdn_pre",          None),
    ("Xup_reset",        "Xdn_reset"),
    ("Xdn_reset",        None),
    ("Xref_n_p",         "Xfb_n_p"),
    ("Xfb_n_p",          None),
    ("Xup_reset_n",      "Xdn_reset_n"),
    ("Xdn_reset_n",      None),
    ("Xref_n_n",         "Xfb_n_n"),
    ("Xfb_n_n",          None),

    ("Xdn_long_set1",    None),
    ("Xdn_long_set0",    None),
    ("Xdn_long_fb_p",    None),
    ("Xdn_long_fb_n",    None),
    ("Xdn_long_p",       None),
    ("Xdn_long_n",       None),
    ("Xdn_long_clear",   None),
    ("Xlag_raw_set",     None),
    ("Xlag_raw_clear",   None),
    ("Xlag_raw_fb_p",    None),
    ("Xlag_raw_fb_n",    None),
    ("Xlag_raw_p",       None),
    ("Xlag_raw_n",       None),
    ("Xlag_a1_p",        None),
    ("Xlag_a1_n",        None),
    ("Xlag_a2_p",        None),
    ("Xlag_a2_n",        None),
    ("Xlag_b_p",         None),
    ("Xlag_b_n",         None),
    ("Xlag_drive_p",     None),
    ("Xlag_drive_n",     None),

    # clear pulse
    ("Xclear_d1_p",      None),
    ("Xclear_d1_n",      None),
    ("Xclear_d2_p",      None),
    ("Xclear_d2_n",      None),
    ("Xclear_d3_p",      None),
    ("Xclear_d3_n",      None),
    ("Xclear_d4_p",      None),
    ("Xclear_d4_n",      None),
]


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


def device_table():
    """Placement rows with the schematic's sizes and nets, every device once."""
    devices = read_devices(SCHEMATIC)
    placed = [name for name, _ in PLACEMENT]
    if sorted(placed) != sorted(devices):
        missing = sorted(set(devices) - set(placed))
        extra = sorted(set(placed) - set(devices))
        sys.exit(f"detector.py: placement and schematic differ: missing {missing}, extra {extra}")
    return [devices[name] + (twin,) for name, twin in PLACEMENT]


# kit cell after the last column: pin, net
XOR_CELL = "sky130_fd_sc_hd__xor2_1"
XOR_PINS = {"A": "clear", "B": "clear_late", "X": "clear_pulse"}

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
    "met2": (69, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
    "met2_label": (69, 5), "met2_pin": (69, 16), "boundary": (235, 4),
}

SLOT = 0.46          # pitch of the vertical met1 drops
TRACK = 0.40         # pitch of the met2 tracks
STRAP = 0.26         # met1 drop and met2 track width, to enclose via1
CONTACT = 0.17
CONTACT_PITCH = 0.36
DIFF_END = 0.06      # diffusion past the contact column
TAP_WIDTH = 0.41
RING_GAP = 0.40      # ring tap to device diffusion
GATE_CONTACT = 0.33  # diffusion edge to the centre of the poly contact
IMPLANT = 0.125
WELL = 0.18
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

def finger_count(width, matched):
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    if matched and width / 2 >= MIN_FINGER - 1e-9:
        count += count % 2
    return count


def fingers(devices):
    """Fingers in drawing order: (device, width, mirrored)."""
    table = {row[0]: row for row in devices}
    twins = {row[7] for row in devices if row[7]}
    order = []
    for row in devices:
        name, twin = row[0], row[7]
        if name in twins:
            continue
        if twin is None:
            count = finger_count(row[2], False)
            order += [(row, row[2] / count, False)] * count
            continue
        other = table[twin]
        count = min(finger_count(row[2], True), finger_count(other[2], True))
        half = count // 2
        if count == 1:
            order += [(row, row[2], False), (other, other[2], False)]
        else:
            for index in range(count):
                mirrored = index >= half
                first, second = (other, row) if mirrored else (row, other)
                order += [(first, first[2] / count, mirrored),
                          (second, second[2] / count, mirrored)]
    return order


def check_table(devices):
    for row in devices:
        if row[1] not in ("n", "p") or row[2] < MIN_FINGER - 1e-9 or row[3] < 0.15 - 1e-9:
            sys.exit(f"detector.py: bad device row {row}")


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


def draw_finger(canvas, x0, base, toward, width, length, mirrored):
    """One finger, its diffusion edge at base, grown away from the channel,
    which lies at +y for toward = 1. Gives its pins as (x, y, terminal)."""
    sign = -toward
    pitch = gate_pitch(length)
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


def assign_tracks(spans, fixed):
    """Left-edge packing of net spans onto tracks; fixed nets keep theirs."""
    tracks = {}
    busy = {}
    for net, track in fixed.items():
        tracks[net] = track
        busy.setdefault(track, []).append(spans[net])
    for net in sorted((n for n in spans if n not in fixed), key=lambda n: spans[n]):
        low, high = spans[net]
        track = 0
        while any(low < b + 0.3 and a < high + 0.3 for a, b in busy.get(track, [])):
            track += 1
        tracks[net] = track
        busy.setdefault(track, []).append((low, high))
    return tracks


def build(path):
    devices = device_table()
    check_table(devices)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("detector")
    canvas = Canvas(layout, top)

    # rows
    placed = fingers(devices)
    n_width = max(width for row, width, _ in placed if row[1] == "n")
    p_width = max(width for row, width, _ in placed if row[1] == "p")
    n_ring_low = 0.0
    n_base = n_ring_low + TAP_WIDTH + RING_GAP + n_width
    n_ring_high = n_base + GATE_CONTACT + 0.45 + RING_GAP
    channel_low = n_ring_high + 0.3

    # columns
    x = TAP_WIDTH + RING_GAP + CONTACT / 2 + DIFF_END
    pins = []
    last_kind = None
    p_fingers = []
    for row, width, mirrored in placed:
        name, kind, _, length, drain, gate, source, _ = row
        if kind == last_kind:
            x += SLOT
        last_kind = kind
        nets = {"drain": drain, "gate": gate, "source": source}
        if kind == "n":
            finger_pins, x_end = draw_finger(canvas, x, n_base, 1, width, length, mirrored)
            pins += [(px, py, nets[t], "n") for px, py, t in finger_pins]
        else:
            p_fingers.append((x, width, length, mirrored, nets))
            x_end = x + 2 * gate_pitch(length) + CONTACT / 2 + DIFF_END
        x = x_end + SLOT - CONTACT / 2 - DIFF_END
    columns_end = x

    # kit cell pins, right of the columns
    kit = db.Layout()
    if "PDK_ROOT" not in os.environ:
        sys.exit("detector.py: PDK_ROOT is not set")
    kit.read(os.path.join(os.environ["PDK_ROOT"], XOR_SOURCE))
    xor_cell = layout.create_cell(XOR_CELL)
    xor_cell.copy_tree(kit.cell(XOR_CELL))
    pin_spots = {}
    for shape in kit.cell(XOR_CELL).shapes(kit.layer(67, 5)).each():
        pin_spots[shape.text.string] = (shape.text.x / 1000, shape.text.y / 1000)
    xor_x = columns_end + 1.0

    # tracks
    spans = {}
    for px, py, net, kind in pins:
        if net not in ("vdd", "vss"):
            spans.setdefault(net, []).append(px)
    # the p row is not drawn yet, but its pin columns are known
    p_pins = []
    for x0, width, length, mirrored, nets in p_fingers:
        pitch = gate_pitch(length)
        terminals = [(x0 + pitch, "gate"), (x0, "drain"), (x0 + 2 * pitch, "source")]
        for px, terminal in terminals:
            if mirrored and terminal != "gate":
                terminal = "source" if terminal == "drain" else "drain"
            if nets[terminal] not in ("vdd", "vss"):
                spans.setdefault(nets[terminal], []).append(px)
    for pin, net in XOR_PINS.items():
        spans.setdefault(net, []).append(xor_x + pin_spots[pin][0])
    spans = {net: (min(xs) - 0.16, max(xs) + 0.16) for net, xs in spans.items()}
    xor_order = sorted(XOR_PINS, key=lambda pin: -pin_spots[pin][0])
    fixed = {XOR_PINS[pin]: index for index, pin in enumerate(xor_order)}
    tracks = assign_tracks(spans, fixed)
    track_count = max(tracks.values()) + 1
    track_y = {net: channel_low + 0.2 + TRACK * track for net, track in tracks.items()}
    xor_y = channel_low + TRACK * len(XOR_PINS) + 0.6
    channel_high = max(channel_low + TRACK * track_count + 0.1, xor_y + 3.3)

    p_ring_low = channel_high + 0.3
    p_base = p_ring_low + TAP_WIDTH + RING_GAP + 0.45 + GATE_CONTACT
    p_ring_high = p_base + p_width + RING_GAP + TAP_WIDTH
    width_total = xor_x + 3.22 + 0.6

    # p row
    for x0, width, length, mirrored, nets in p_fingers:
        finger_pins, _ = draw_finger(canvas, x0, p_base, -1, width, length, mirrored)
        pins += [(px, py, nets[t], "p") for px, py, t in finger_pins]

    # rings, implants and well
    draw_ring(canvas, "n", 0, n_ring_low, width_total, n_ring_high, n_ring_low + TAP_WIDTH / 2)
    draw_ring(canvas, "p", 0, p_ring_low, width_total, p_ring_high, p_ring_high - TAP_WIDTH / 2)
    inner = TAP_WIDTH + IMPLANT
    canvas.box("nsdm", inner, n_ring_low + inner, columns_end, n_ring_high - inner)
    canvas.box("psdm", inner, p_ring_low + inner, columns_end, p_ring_high - inner)
    canvas.box("nwell", -WELL, p_ring_low - WELL, width_total + WELL, p_ring_high + WELL)

    # drops: supplies to the rails, signals to their tracks
    for px, py, net, kind in pins:
        if net == "vss":
            end = n_ring_low + TAP_WIDTH / 2
        elif net == "vdd":
            end = p_ring_high - TAP_WIDTH / 2
        else:
            end = track_y[net]
            canvas.square("via", px, end, 0.075)
            end += 0.16 if kind == "n" else -0.16
        canvas.box("met1", px - STRAP / 2, py, px + STRAP / 2, end)
    for net, (low, high) in spans.items():
        canvas.box("met2", low, track_y[net] - STRAP / 2, high, track_y[net] + STRAP / 2)

    # kit cell: its pins rise to met2 and drop to their tracks, which end
    # under the cell, so no drop crosses another net's track
    top.insert(db.CellInstArray(xor_cell.cell_index(), db.Trans(nm(xor_x), nm(xor_y))))
    for pin, net in XOR_PINS.items():
        px, py = xor_x + pin_spots[pin][0], xor_y + pin_spots[pin][1]
        canvas.square("mcon", px, py, CONTACT / 2)
        canvas.box("met1", px - 0.13, py - 0.17, px + 0.13, py + 0.17)
        canvas.square("via", px, py, 0.075)
        canvas.box("met2", px - STRAP / 2, track_y[net] - STRAP / 2, px + STRAP / 2, py + 0.16)
    rail_x = xor_x + 3.22 - 0.3
    canvas.box("met1", rail_x - 0.15, n_ring_low, rail_x + 0.15, xor_y)
    canvas.box("met1", rail_x - 0.15, xor_y + 2.72, rail_x + 0.15, p_ring_high)
    canvas.box("nwell", xor_x - 0.19, xor_y + 1.305, xor_x + 3.41, p_ring_low)

    # ports
    for net in PORTS:
        if net == "vss":
            x, y, layer = 1.0, n_ring_low + TAP_WIDTH / 2, "met1"
        elif net == "vdd":
            x, y, layer = 1.0, p_ring_high - TAP_WIDTH / 2, "met1"
        else:
            x, y, layer = spans[net][0] + 0.2, track_y[net], "met2"
        canvas.label(layer + "_label", net, x, y)
        canvas.square(layer + "_pin", x, y, 0.07)
    canvas.box("boundary", -WELL, n_ring_low, width_total + WELL, p_ring_high + WELL)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    area = (width_total + 2 * WELL) * (p_ring_high + WELL - n_ring_low)
    print(f"detector: {len(placed)} fingers, {track_count} tracks, "
          f"{width_total + 2 * WELL:.2f} x {p_ring_high + WELL - n_ring_low:.2f} um, {area:.0f} um2")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/detector.gds")
