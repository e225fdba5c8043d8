import os
import pya

output = globals().get("output", "build/gds/tap_atten.gds")
picture = globals().get("picture", "")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "pSD": (14, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

STRIP_PITCH = 1.32
STRIP_LENGTH = 90.0
LOWER_STRIPS = 15
UPPER_STRIPS = 30
STRINGS = "abc"
DUMMIES = 2
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.21
BAR_WIDTH = 0.78

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tap_atten")
library = pya.Library.library_by_name("SG13_dev")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        pcell_id = library.layout().pcell_id(name)
        variants[key] = layout.cell(layout.add_pcell_variant(library, pcell_id, params))
    return variants[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def shapes_of(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name]))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


# metals between the ends of a stack get pads of 0.16 um2, since the single cut
# pads would break the minimum area of 0.144 um2
def via(bottom, upper, x, y):
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last):
        box("Via%d" % (level + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(first, last + 1):
        if level == 0:
            box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        elif level in (first, last):
            box(METALS[level], x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        else:
            box(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def track(x0, x1, y):
    box("Metal2", min(x0, x1) - 0.145, y - TRACK_WIDTH / 2, max(x0, x1) + 0.145, y + TRACK_WIDTH / 2)


def stub(x, y0, y1):
    box("Metal1", x - STUB_WIDTH / 2, min(y0, y1), x + STUB_WIDTH / 2, max(y0, y1))


def label(net, metal, x, y):
    box(metal + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[metal + ".text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


# each link takes the lowest track that is free over its span and not beside a net
# that it must keep apart from
def left_edge(intervals, apart=()):
    ends = []
    tracks = {}
    track_ends = {}
    for x0, x1, key in sorted(intervals):
        def beside(index):
            return any(abs(index - tracks[other]) < 2 and track_ends[other] >= x0
                       for other in tracks if frozenset((key, other)) in apart)

        index = 0
        while (index < len(ends) and ends[index] >= x0) or beside(index):
            index += 1
        ends.extend([float("-inf")] * (index + 1 - len(ends)))
        ends[index] = x1
        tracks[key] = index
        track_ends[key] = x1
    return tracks, len(ends)


# strip order
active = UPPER_STRIPS * len(STRINGS) + LOWER_STRIPS * len(STRINGS)
kind = ["lower" if position % 3 == 1 else "upper" for position in range(active)]
upper_positions = [p for p in range(active) if kind[p] == "upper"]
lower_positions = [p for p in range(active) if kind[p] == "lower"]
string_of = {}

for index in range(len(upper_positions) // 2):
    name = "upper_" + STRINGS[index % 3]
    string_of[upper_positions[index]] = name
    string_of[upper_positions[-1 - index]] = name

# the odd lower count leaves two strings one pair short, so one pair is split
# and two strips are exchanged to give every string the same centroid
centre = len(lower_positions) // 2
string_of[lower_positions[centre]] = "lower_a"
for index in range(centre - 1):
    name = "lower_" + STRINGS[index % 3]
    string_of[lower_positions[index]] = name
    string_of[lower_positions[-1 - index]] = name
string_of[lower_positions[centre - 1]] = "lower_b"
string_of[lower_positions[centre + 1]] = "lower_c"
first_b, first_c = lower_positions[1], lower_positions[2]
string_of[first_b], string_of[first_c] = "lower_c", "lower_b"

strings = {}
for position in range(active):
    strings.setdefault(string_of[position], []).append(position)
for name, members in strings.items():
    expected = UPPER_STRIPS if name.startswith("upper") else LOWER_STRIPS
    assert len(members) == expected, name
    assert 2 * sum(members) == len(members) * (active - 1), name + " is off the centroid"


def strip_x(position):
    return (position + DUMMIES) * STRIP_PITCH + 0.25


# links and trunks, every string entering its first strip at the lower end
ends = {"upper": ("top", "tap"), "lower": ("tap", "bottom")}
channel_items = {"top": [], "bottom": []}
trunk_members = {"top": [], "tap": [], "bottom": []}
for name, members in strings.items():
    start_net, end_net = ends[name.split("_")[0]]
    trunk_members[start_net].append(("bottom", strip_x(members[0])))
    for index in range(len(members) - 1):
        side = "top" if index % 2 == 0 else "bottom"
        channel_items[side].append((strip_x(members[index]), strip_x(members[index + 1]), (name, index)))
    last_side = "top" if len(members) % 2 else "bottom"
    trunk_members[end_net].append((last_side, strip_x(members[-1])))

for net, members in trunk_members.items():
    assert len({side for side, _ in members}) == 1, net + " reaches both channels"
trunk_side = {net: members[0][0] for net, members in trunk_members.items()}
top_tracks, top_count = left_edge(channel_items["top"])
bottom_tracks, bottom_count = left_edge(channel_items["bottom"])
link_count = {"top": top_count, "bottom": bottom_count}
trunks = {"top": [], "bottom": []}
for net in ("tap", "top", "bottom"):
    trunks[trunk_side[net]].append(net)
trunk_track = {}
for side, nets in trunks.items():
    for offset, net in enumerate(nets):
        trunk_track[net] = link_count[side] + offset
channel_tracks = {side: link_count[side] + len(trunks[side]) for side in trunks}

# device row constants
device_bar_y = -3.28
device_track_y = 5.8
ring_left = -3.5
array_right = strip_x(active + DUMMIES - 1) + 0.25
ring_right = array_right + 2.5

# switches and level shifter
DEVICES = [
    ("Mpass_n", "nmosHV", "1.5u", "0.45u", ("in", "enable_h", "top")),
    ("well_pass", "ntap1", None, None, ("VDDH",)),
    ("Mpass_p", "pmosHV", "4.5u", "0.45u", ("top", "enable_hb", "in")),
    ("gap", None, None, None, ()),
    ("Mground", "nmosHV", "3u", "0.45u", ("bottom", "enable_h", "VSS")),
    ("Mpark", "nmosHV", "0.3u", "0.45u", ("out", "enable_hb", "VSS")),
    ("Mweak_down", "nmosHV", "0.3u", "10u", ("enable_h", "enable_hb", "VSS")),
    ("Mchain_1", "nmosHV", "0.3u", "10u", ("bias", "bias", "chain_1")),
    ("Mchain_2", "nmosHV", "0.3u", "10u", ("chain_1", "chain_1", "chain_2")),
    ("gap", None, None, None, ()),
    ("Msense", "pmosHV", "0.3u", "10u", ("VSS", "VDD", "chain_2")),
    ("well_sense", "ntap1", None, None, ("chain_2",)),
    ("gap", None, None, None, ()),
    ("Mlatch_a", "pmosHV", "0.3u", "1u", ("enable_h", "enable_hb", "VDDH")),
    ("Mlatch_b", "pmosHV", "0.3u", "1u", ("VDDH", "enable_h", "enable_hb")),
    ("Mbias", "pmosHV", "0.3u", "10u", ("bias", "bias", "enable_h")),
    ("well_latch", "ntap1", None, None, ("VDDH",)),
    ("Mweak_up", "pmosHV", "1u", "10u", ("VDDH", "bias", "enable_hb")),
    ("gap", None, None, None, ()),
    ("Mdown_a", "nmosHV", "2u", "0.45u", ("enable_hb", "en", "VSS")),
    ("Mdown_b", "nmosHV", "2u", "0.45u", ("enable_h", "inb", "VSS")),
    ("gap", None, None, None, ()),
    ("Minv_n", "nmos", "0.15u", "0.13u", ("VSS", "en", "inb")),
    ("Minv_p", "pmos", "0.3u", "0.13u", ("VDD", "en", "inb")),
    ("well_inverter", "ntap1", None, None, ("VDD",)),
]
WELLS = {"well_pass": ["Mpass_p"], "well_sense": ["Msense"],
         "well_latch": ["Mlatch_a", "Mlatch_b", "Mbias", "Mweak_up"],
         "well_inverter": ["Minv_p"]}
well_of = {device: well for well, devices in WELLS.items() for device in devices}

net_points = {}
risers = []
extent = {}
x = 0.0
previous_group = None


def group_of(name):
    return name if name in WELLS else well_of.get(name, "substrate")


def rise(net, x, y):
    risers.append((net, x, y))
    net_points.setdefault(net, []).append(x)


def fall(x, y):
    stub(x, device_bar_y + 0.5, y)


for name, cell_name, width, length, nets in DEVICES:
    if cell_name is None:
        x += 2.0
        continue
    group = group_of(name)
    if previous_group is not None:
        x += 1.2 if group == previous_group else 3.0
    previous_group = group
    if cell_name == "ntap1":
        place(pcell("ntap1", w="1u", l="1u"), x, 0.0)
        extent[name] = (x, 0.0, x + 1.0, 1.0)
        rise(nets[0], x + 0.5, 0.9)
        x += 1.0
        continue

    hv = cell_name.endswith("HV")
    cell = pcell(cell_name, w=width, l=length, ng="1")
    place(cell, x, 0.0)
    activ = shapes_of(cell, "Activ")[0]
    gate = shapes_of(cell, "GatPoly")[0]
    metal = sorted(shapes_of(cell, "Metal1"), key=lambda b: b.left)
    height = activ.top
    extent[name] = (x + activ.left, activ.bottom, x + activ.right, activ.top)
    left_x = x + metal[0].center().x
    right_x = x + metal[-1].center().x
    low_ends = (metal[0].bottom, metal[-1].bottom)
    high_ends = (metal[0].top, metal[-1].top)

    # gate contact above the channel. On the thin-oxide inverter it sits out past the
    # source, since a gate stub beside the drain stub couples each en edge into inb.
    if hv:
        gate_x = x + gate.center().x
        contact_y = height + 0.2
    else:
        gate_x = left_x - 0.45
        contact_y = height + 0.25
    box("GatPoly", x + gate.left, height, x + gate.right, contact_y + 0.23)
    box("GatPoly", min(gate_x - 0.15, x + gate.left), contact_y - 0.07,
        max(gate_x + 0.15, x + gate.right), contact_y + 0.23)
    box("Cont", gate_x - 0.08, contact_y, gate_x + 0.08, contact_y + 0.16)
    box("Metal1", gate_x - 0.105, contact_y - 0.05, gate_x + 0.105, contact_y + 0.21)

    for net, terminal_x, low, high in ((nets[0], left_x, low_ends[0], high_ends[0]),
                                       (nets[2], right_x, low_ends[1], high_ends[1])):
        if net == "VSS":
            fall(terminal_x, low + 0.1)
        elif net == "VDD" and not hv:
            box("Metal1", terminal_x - 0.08, -0.9, terminal_x + 0.08, low + 0.1)
            inverter_source_x = terminal_x
        else:
            rise(net, terminal_x, high - 0.1)
    rise(nets[1], gate_x, contact_y)
    x += activ.right

# the thin-oxide PMOS source reaches its well tie below the device
vdd_tie = extent["well_inverter"]
box("Metal1", inverter_source_x - 0.08, -0.9, vdd_tie[0] + 0.5, -0.6)
box("Metal1", vdd_tie[0] + 0.35, -0.9, vdd_tie[0] + 0.65, 0.2)

# wells and thick oxide
for well, devices in WELLS.items():
    boxes = [extent[name] for name in devices + [well]]
    margin = 0.31 if well == "well_inverter" else 0.62
    x0 = min(b[0] for b in boxes) - margin
    x1 = max(b[2] for b in boxes) + margin
    y0 = min(b[1] for b in boxes) - margin
    y1 = max(b[3] for b in boxes) + margin
    if well == "well_inverter":
        y0 = -1.3
    box("NWell", x0, y0, x1, y1)
hv_boxes = [extent[name] for name, cell_name, *_ in DEVICES
            if cell_name and (cell_name.endswith("HV") or (cell_name == "ntap1" and name != "well_inverter"))]
box("ThickGateOx", min(b[0] for b in hv_boxes) - 0.7, -0.9,
    max(b[2] for b in hv_boxes) + 0.7, max(b[3] for b in hv_boxes) + 0.9)
row_right = x

# preset and hold capacitors beside the row
cap_y = -1.0
capacitors = []
for index, (top_net, bottom_net) in enumerate((("enable_hb", "VDDH"), ("enable_h", "VSS"))):
    cap_x = row_right + 4.0 + 18.0 * index
    place(pcell("cmim", w="10u", l="10u"), cap_x, cap_y)
    capacitors.append((cap_x, top_net, bottom_net))
    net_points[top_net].append(cap_x + 13.5)
    if bottom_net == "VSS":
        box("Metal5", cap_x + 1.8, device_bar_y + 0.2, cap_x + 2.4, cap_y - 0.5)
        via("Metal1", "Metal5", cap_x + 2.1, device_bar_y + 0.39)
    else:
        net_points[bottom_net].append(cap_x - 1.6)

# drops from the array trunks, clear of every stub
used = sorted(set(p for points in net_points.values() for p in points))


def free_x(near):
    candidate = near
    while any(abs(candidate - p) < 0.8 for p in used):
        candidate += 0.4
    used.append(candidate)
    return candidate


drops = {"top": free_x(max(net_points["top"]) + 1.0),
         "out": free_x(max(net_points["out"]) + 1.0),
         "bottom": -1.6}
for net, drop in drops.items():
    net_points[net].append(drop)

# device channel, nets that do not overlap sharing a track
spans = [(min(points), max(points) + 0.8, net) for net, points in net_points.items()]
# A fast en edge couples into inb through a neighbouring track and lifts it past VDD,
# and the latch's hv edges can do the same, so the inverter's two nets keep a free
# track or a quiet one on both sides.
quiet = [("en", "inb"), ("en", "enable_h"), ("en", "enable_hb"),
         ("inb", "enable_h"), ("inb", "enable_hb")]
device_index, device_track_count = left_edge(spans, apart={frozenset(pair) for pair in quiet})
device_track = {net: device_track_y + TRACK_PITCH * index for net, index in device_index.items()}

# vertical plan
middle_bar_y = device_track_y + TRACK_PITCH * device_track_count + 0.9
strip_y = middle_bar_y + BAR_WIDTH + 1.0 + TRACK_PITCH * channel_tracks["bottom"] + 0.41
top_bar_y = strip_y + STRIP_LENGTH + 0.41 + TRACK_PITCH * channel_tracks["top"] + 1.0


def channel_y(side, index):
    if side == "top":
        return strip_y + STRIP_LENGTH + 0.41 + TRACK_PITCH * (index + 1) - 0.15
    return strip_y - 0.41 - TRACK_PITCH * (index + 1) + 0.15


def pad_y(side):
    return strip_y + STRIP_LENGTH + 0.28 if side == "top" else strip_y - 0.28


def strip_to_track(x, side, track_y):
    stub(x, pad_y(side), track_y + 0.145 * (1 if side == "top" else -1))
    via("Metal1", "Metal2", x, track_y)


# strips
rhigh = pcell("rhigh", w="0.5u", l="90u", b=0)
for position in range(-DUMMIES, active + DUMMIES):
    place(rhigh, strip_x(position) - 0.25, strip_y)

# series links
for side in ("top", "bottom"):
    tracks = top_tracks if side == "top" else bottom_tracks
    for x0, x1, key in channel_items[side]:
        y = channel_y(side, tracks[key])
        strip_to_track(x0, side, y)
        strip_to_track(x1, side, y)
        track(x0, x1, y)

# trunks joining the three strings of each arm
trunk_y = {}
for net, members in trunk_members.items():
    side = trunk_side[net]
    y = channel_y(side, trunk_track[net])
    trunk_y[net] = y
    xs = [x for _, x in members]
    for x in xs:
        strip_to_track(x, side, y)
    trunk_members[net] = (min(xs), max(xs))

# dummies tied to the ring on both ends
for side in ("top", "bottom"):
    y = pad_y(side)
    left = [strip_x(p) for p in range(-DUMMIES, 0)]
    right = [strip_x(p) for p in range(active, active + DUMMIES)]
    box("Metal1", ring_left + 0.5, y - 0.13, max(left) + 0.23, y + 0.13)
    box("Metal1", min(right) - 0.23, y - 0.13, ring_right - 0.5, y + 0.13)

# guard ring around the array and the devices
ring_height = top_bar_y + BAR_WIDTH - device_bar_y
for y in (device_bar_y, middle_bar_y, top_bar_y):
    place(pcell("ptap1", w="%.3fu" % (ring_right - ring_left - 2 * BAR_WIDTH), l="0.78u"),
          ring_left + BAR_WIDTH, y)
for x in (ring_left, ring_right - BAR_WIDTH):
    place(pcell("ptap1", w="0.78u", l="%.3fu" % ring_height), x, device_bar_y)
for y in (device_bar_y, middle_bar_y, top_bar_y):
    box("Metal1", ring_left + 0.14, y + 0.14, ring_right - 0.14, y + 0.64)
for x in (ring_left, ring_right - BAR_WIDTH):
    box("Metal1", x + 0.14, device_bar_y + 0.14, x + 0.64, top_bar_y + 0.64)
label("VSS", "Metal1", ring_left + 0.39, middle_bar_y + 0.39)


# device stubs
for net, x, y in risers:
    stub(x, y, device_track[net] + 0.145)
    via("Metal1", "Metal2", x, device_track[net])

# capacitor plates, the top plates reached through TopVia1 islands
for cap_x, top_net, bottom_net in capacitors:
    island_y = cap_y + 5.0
    y = device_track[top_net]
    box("TopMetal1", cap_x + 9.0, island_y - 0.82, cap_x + 13.0, island_y + 0.82)
    box("TopVia1", cap_x + 11.79, island_y - 0.21, cap_x + 12.21, island_y + 0.21)
    box("Metal5", cap_x + 11.5, island_y - 0.5, cap_x + 13.9, island_y + 0.5)
    box("Metal5", cap_x + 13.2, island_y, cap_x + 13.8, y)
    via("Metal2", "Metal5", cap_x + 13.5, y)
    if bottom_net != "VSS":
        y = device_track[bottom_net]
        box("Metal5", cap_x - 1.9, y - 0.15, cap_x - 0.5, y + 0.15)
        via("Metal2", "Metal5", cap_x - 1.6, y)

# drops
for net, array_net in (("top", "top"), ("out", "tap"), ("bottom", "bottom")):
    drop = drops[net]
    y = trunk_y[array_net]
    x0, x1 = trunk_members[array_net]
    via("Metal2", "Metal3", drop, y)
    via("Metal2", "Metal3", drop, device_track[net])
    box("Metal3", drop - 0.145, device_track[net] - 0.1, drop + 0.145, y + 0.1)
    track(min(x0, drop), max(x1, drop), y)

# device tracks
for net, points in net_points.items():
    track(min(points), max(points), device_track[net])

# ports
for net in ("in", "out", "en", "VDD", "VDDH"):
    label(net, "Metal2", min(net_points[net]), device_track[net])

layout.write(output)

# doc/tap_atten.png comes from here, through make layout-png
if picture:
    view = pya.LayoutView()
    view.load_layout(output, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 1200, 760)
