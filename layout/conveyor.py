import pya

# ROWS, BOTTOM TO TOP: well net, units left to right (series units abut)
ROWS = [
    ("vss", "DUMMY XMA2 XMB2 XML2 XML1 XMB1 XMA1 DUMMY"),   # common centroid
    ("vss", "XNB1 XNB2 XNB3 XNB4 XNA4 XNA3 XNA2 XNA1"),     # hold amplifier mirrors
    ("vss", "XNBO1 XNBO2 XNBO3 XNBO4 XNAO4 XNAO3 XNAO2 XNAO1"),
    ("hold_tail", "XQB8 XQB7 XQB6 XQB5 XQB4 XQB3 XQB2 XQB1 XQA"),
    ("vdd", "XQP XQO XQT1 XQT2 XQT3 XQT4 XQT5 XQT6"),
    ("vdd", "XQT7 XQT8 XQT9 XQT10 XMC"),
    ("vss", "XND1 XND2 XMS"),                                # regulating amplifier mirror
    ("vss", "XNO1 XNO2"),
    ("reg_tail", "XPR8 XPR7 XPR6 XPR5 XPR4 XPR3 XPR2 XPR1 XPX"),
    ("input_ref", "XPD1 XPD2 XPD3 XPD4 XPD5 XPD6"),
    ("vdd", "XPT1 XPT2 XPT3 XPT4 XPT5 XPS1 XPS2 XPS3"),
]
CAPS = ["XCC", "XCG"]
PORTS = "vdd vss ienv xsense drain drain_sense vlog vmean i1 i2 vbp vbpc vbn".split()
DUMMY = ("sg13_lv_nmos", ["vss"] * 4, {"w": "2u", "l": "10u", "ng": "1"})
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "mim": (36, 0), "m3pin": (30, 2),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
TRACK = 0.6                 # track and spine pitch
GAP = 0.5                   # space between units
LEFT = -3.5                 # margin for the spines of the tap nets
TURNED = 4.0                # wider devices lie turned, so their row stays low


def read_schematic(path):
    devices = {}
    for line in open(path):
        words = line.split(";")[0].split()
        if words and words[0].startswith("X"):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words if "=" in word)
            devices[words[0]] = (nets.pop(), nets, params)
    return devices


devices = read_schematic("circuits/conveyor.spice")
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("conveyor")
layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, lower, upper, width=0.4, height=0.3):
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        box("via%d" % (index + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in METALS[first:last + 1]:
        box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# TERMINAL COUNT, SO THAT A NODE SHARED BY TWO ABUTTED UNITS NEEDS NO TRACK
count = {}
for model, nets, params in devices.values():
    for net in nets[:3] if model in KINDS else nets:
        count[net] = count.get(net, 0) + 1


def shared_only(net):
    return count[net] == 2 and net not in PORTS


# DEVICE ROWS
# Each row has a tap strip below it, tied to its well net, and a channel above it
# with one Metal2 track a net. Nets that leave their channel run on Metal3 spines.
def unit(name):
    model, nets, params = DUMMY if name == "DUMMY" else devices[name]
    return model, list(nets), params, float(params["w"][:-1]) > TURNED


ups = []                    # (row, net, x, y): terminals that rise to their row's channel
strips = []                 # (net, box)
wells = []                  # (net, box)
tracks = []                 # {net: y} for each row
y = 0.0
for row, (well, names) in enumerate(ROWS):
    if row and well != "vss" and well != ROWS[row - 1][0]:
        y += 1.2                                  # wells of other nets keep 1.8 um apart
    strip = pya.DBox(LEFT, y, 0, y + 0.36)
    base = y + 0.96
    x = 0.0
    top_y = base
    previous = None                               # net and inner edge of the last drain
    implant = pya.DBox()
    names = names.split()
    for position, name in enumerate(names):
        model, (drain, gate, source, bulk), params, turned = unit(name)
        assert bulk == well, name
        following = unit(names[position + 1]) if position + 1 < len(names) else None
        abuts = following and not turned and not following[3]
        if previous and previous[0] == drain != source:
            source, drain = drain, source         # the shared node goes on the left
        elif not previous and abuts and source != well and source in following[1][::2]:
            source, drain = drain, source         # a chain drawn from its drain end
        joins = abuts and drain in following[1][::2]
        kind = KINDS[model]
        if kind == "nmosHV":
            x += 1.5                              # thick oxide stays clear of the strip
        cell = layout.create_cell(kind, "SG13_dev", {key: params[key] for key in ("w", "l", "ng")})
        active = cell.dbbox_per_layer(layer["activ"])
        if turned:
            x += 0.6
            trans = pya.DCplxTrans(1, 90, False, x + active.height(), base)
        else:
            trans = pya.DCplxTrans(1, 0, False, x, base)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        implant += cell.dbbox_per_layer(layer["psd"]).transformed(trans)
        metal = sorted((shape.dbbox().transformed(trans) for shape in cell.each_shape(layer["m1"])),
                       key=lambda b: (b.left, b.bottom))
        left, right = metal[0], metal[-1]
        poly = cell.dbbox_per_layer(layer["poly"]).transformed(trans)
        body = active.transformed(trans)

        # gate contact, beside a turned device and above any other
        if turned:
            gx, gy = body.right + 0.45, body.center().y
            box("poly", poly.right - 0.05, gy - 0.15, gx + 0.15, gy + 0.15)
        else:
            gx, gy = poly.center().x, body.top + 0.3
            box("poly", gx - 0.15, poly.top - 0.05, gx + 0.15, gy + 0.15)
        box("cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
        box("m1", gx - 0.13, gy - 0.13, gx + 0.13, gy + 0.13)

        # source: shared with the last unit, down to the strip, or up
        shared = previous is not None and previous[0] == source
        if shared:
            box("m1", previous[1], left.bottom, left.right, left.top)
        if source == well:
            box("m1", left.center().x - 0.1, strip.top, left.center().x + 0.1, left.bottom + 0.01)
        elif turned:                               # round the left end, clear of the drain
            box("m1", body.left - 0.6, left.bottom, body.left, left.top)
            box("m1", body.left - 0.6, left.bottom, body.left - 0.4, body.top)
            ups.append((row, source, body.left - 0.5, body.top))
        elif not shared:
            ups.append((row, source, left.center().x, left.top))

        # drain: a node that only the next unit shares needs no track
        if drain == well:
            box("m1", right.center().x - 0.1, strip.top, right.center().x + 0.1, right.bottom + 0.01)
        elif not (joins and shared_only(drain)):
            ups.append((row, drain, body.center().x if turned else right.center().x, right.top))

        # gate
        if gate == well:
            box("m1", gx - 0.1, strip.top, gx + 0.1, gy)
        else:
            ups.append((row, gate, gx, gy))

        previous = (drain, right.left) if joins else None
        top_y = max(top_y, poly.top, gy + 0.13, body.top + 0.31)
        if kind != "nmosHV":
            strip.right = body.right + 0.3
        x = (gx + 0.15 if turned else body.right) + GAP
    strips.append((well, strip))
    if well != "vss":
        wells.append((well, pya.DBox(LEFT - 0.3, strip.bottom - 0.3, max(x, strip.right + 0.3), top_y)))
        box("psd", implant.left, implant.bottom, implant.right, implant.top)   # one implant, no slivers

    # channel: one track for each net that rises here
    nets = list(dict.fromkeys(net for r, net, _, _ in ups if r == row))
    bottom = top_y + 0.5
    tracks.append({net: bottom + TRACK * (index + 0.5) for index, net in enumerate(nets)})
    y = bottom + TRACK * len(nets) + 0.3

# CAPACITORS, RIGHT OF THE ROWS
links = []                  # (net, x, y): Metal4 ends that a spine picks up
cap_x = max(strip.right for _, strip in strips) + 1.0
cap_y = 0.0
for name in CAPS:
    model, (upper, lower), params = devices[name]
    cell = layout.create_cell("cmim", "SG13_dev", {"w": params["w"], "l": params["l"]})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(cap_x, cap_y)))
    size = cell.dbbox_per_layer(layer["mim"]).height()
    # bottom plate: Metal5 tab, then Via4 to Metal4
    box("m5", cap_x - 2.0, cap_y + 1.0, cap_x, cap_y + 2.0)
    box("via4", cap_x - 1.6, cap_y + 1.4, cap_x - 1.41, cap_y + 1.59)
    box("m4", cap_x - 1.7, cap_y + 1.3, cap_x - 1.3, cap_y + 1.7)
    links.append((lower, cap_x - 1.5, cap_y + 1.5))
    # top plate: TopMetal1 tab out to a Metal5 island clear of the plate
    ty = cap_y + size - 2.5
    box("topmetal1", cap_x - 4.2, ty - 1.0, cap_x + 1.0, ty + 1.0)
    box("topvia1", cap_x - 3.61, ty - 0.21, cap_x - 3.19, ty + 0.21)
    box("m5", cap_x - 3.71, ty - 0.31, cap_x - 3.09, ty + 0.31)
    box("via4", cap_x - 3.495, ty - 0.095, cap_x - 3.305, ty + 0.095)
    box("m4", cap_x - 3.6, ty - 0.2, cap_x - 3.2, ty + 0.2)
    links.append((upper, cap_x - 3.4, ty))
    cap_y += size + 4.0

# SPINES: tap nets in the left margin, the rest near their terminals
places = {}
for row, table in enumerate(tracks):
    for net in table:
        places.setdefault(net, set()).add(("track", row))
for net, strip in strips:
    places.setdefault(net, set()).add(("strip", strip.bottom))
for net, _, _ in links:
    places.setdefault(net, set()).add(("link", net))
spines = {}
taken = set()
for index, net in enumerate(dict.fromkeys(net for net, _ in strips)):
    spines[net] = LEFT + 0.3 + TRACK * index
for net in sorted(places, key=lambda n: -len(places[n])):
    if net in spines or (len(places[net]) < 2 and net not in PORTS):
        continue
    xs = sorted(x for row, name, x, _ in ups if name == net) or [x for name, x, _ in links if name == net]
    slot = round((xs[len(xs) // 2] - 0.3) / TRACK)
    for step in range(400):
        candidate = slot + (step + 1) // 2 * (1 if step % 2 else -1)
        if candidate >= 0 and candidate not in taken:
            break
    taken.add(candidate)
    spines[net] = 0.3 + TRACK * candidate

# WIRING
reach = {net: [] for net in spines}
for row, net, x, y in ups:
    track = tracks[row][net]
    box("m1", x - 0.1, y, x + 0.1, track)
    via(x, track, "m1", "m2")
for row, table in enumerate(tracks):
    for net, track in table.items():
        xs = [x for r, name, x, _ in ups if r == row and name == net]
        if net in spines:
            xs.append(spines[net])
            via(spines[net], track, "m2", "m3", width=0.3, height=0.4)
            reach[net].append(track)
        box("m2", min(xs) - 0.2, track - 0.15, max(xs) + 0.2, track + 0.15)
for net, strip in strips:
    via(spines[net], strip.center().y, "m1", "m3", height=0.4)
    reach[net].append(strip.center().y)
for net, x, y in links:
    box("m4", min(x, spines[net]) - 0.2, y - 0.2, max(x, spines[net]) + 0.2, y + 0.2)
    via(spines[net], y, "m3", "m4", width=0.3, height=0.4)
    reach[net].append(y)
for net, x in spines.items():
    box("m3", x - 0.15, min(reach[net]) - 0.2, x + 0.15, max(reach[net]) + (1.2 if net in PORTS else 0.2))

# TAP STRIPS: N+ in a well, P+ in the substrate, contacts every micron
for net, strip in strips:
    box("activ", strip.left, strip.bottom, strip.right, strip.top)
    box("m1", strip.left, strip.bottom, strip.right, strip.top)
    if net == "vss":
        box("psd", strip.left - 0.1, strip.bottom - 0.1, strip.right + 0.1, strip.top + 0.1)
    x = strip.left + 0.3
    while x < strip.right - 0.2:
        box("cont", x - 0.08, strip.center().y - 0.08, x + 0.08, strip.center().y + 0.08)
        x += 1.0
for net, well in wells:
    box("nwell", well.left, well.bottom, well.right, well.top)

# PORT LABELS ON THE SPINE ENDS
spare = LEFT - 1.0
for net in PORTS:
    if net in spines:
        x, y = spines[net], max(reach[net]) + 1.2
    else:                                          # not used inside the conveyor
        x, y = spare, max(max(ys) for ys in reach.values()) + 1.2
        box("m3", x - 0.15, y - 1.0, x + 0.15, y)
        spare -= TRACK
    box("m3pin", x - 0.15, y - 1.0, x + 0.15, y)
    top.shapes(layer["m3pin"]).insert(pya.DText(net, x, y - 0.5))

layout.write(output)
