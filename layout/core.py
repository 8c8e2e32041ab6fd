import os
import pya

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4 = (19, 0), (29, 0), (49, 0), (66, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25)}

GAP = 1.2       # between devices in a row, room for the gate riser
TRACK = 1.0     # channel track pitch
layout = None
PLACES = {}     # what the core cell needs to know of each leaf cell
library = pya.Library.library_by_name("SG13_dev")


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))


def pcell(cell, name, x, y, rotation=0, **params):
    variant = layout.create_cell(name, "SG13_dev", params)
    transform = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
    cell.insert(pya.DCellInstArray(variant.cell_index(), transform))
    return variant


def via(cell, layer, x, y, columns=1, rows=1):
    pitch = 0.19 + 0.3
    for i in range(columns):
        for j in range(rows):
            xc = x + (i - (columns - 1) / 2) * pitch
            yc = y + (j - (rows - 1) / 2) * pitch
            box(cell, layer, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)


def stack(cell, x, y, top):
    """Vias from Metal1 up to Metal2, 3 or 4 at one point, with pads between."""
    layers = [(V1, M2), (V2, M3), (V3, M4)]
    for cut, metal in layers[:{M2: 1, M3: 2, M4: 3}[top]]:
        via(cell, cut, x, y)
        box(cell, metal, x - 0.13, y - 0.3, x + 0.13, y + 0.3)


def pitch_of(length):
    return 0.38 + length


# POWER ARRAYS
# The switch has 25 fingers of 200 um and the rectifier 26 of 250 um. GatPoly is salicided like
# rsil (7 ohm/sq), and each finger is fed from both ends, so a switch finger is
# 7 * 200 / 0.45 / 12 = 260 ohm of distributed resistance into 10 pF / 25 = 0.4 pF, a time
# constant of 0.1 ns (rectifier 0.16 ns) against gate edges of 3 to 5 ns.

def power_array(cell, kind, groups, finger, length, x0, y0):
    mos, tap = ("nmosHV", "ptap1") if kind == "n" else ("pmosHV", "ntap1")
    pitch = pitch_of(length)
    stripes, groups_x = [], []
    x = x0
    for fingers in groups:
        pcell(cell, tap, x, y0, w="1u", l="%gu" % finger)
        box(cell, M1, x + 0.08, y0 - 2.5, x + 0.92, y0 + 0.5)
        x += 1.7
        pcell(cell, mos, x, y0, w="%gu" % (finger * fingers), l="%gu" % length, ng=str(fingers))
        groups_x.append((x, fingers))
        for k in range(fingers + 1):
            xc = x + 0.15 + k * pitch
            stripes.append((xc, "s" if k % 2 == 0 else "d"))
            box(cell, M1, xc - 0.13, y0, xc + 0.13, y0 + finger)
        x += 0.3 + fingers * pitch + 0.7
    pcell(cell, tap, x, y0, w="1u", l="%gu" % finger)
    box(cell, M1, x + 0.08, y0 - 2.5, x + 0.92, y0 + 0.5)
    x_end = x + 1

    # gate bar along the top
    top = y0 + finger
    for xg, fingers in groups_x:
        box(cell, POLY, xg + 0.34, top + 0.1, xg + 0.34 + (fingers - 1) * pitch + length, top + 0.7)
        for k in range(fingers):
            xc = xg + 0.34 + length / 2 + k * pitch
            box(cell, CONT, xc - 0.08, top + 0.32, xc + 0.08, top + 0.48)
    box(cell, M1, x0, top + 0.25, x_end, top + 0.7)

    # gate bar along the bottom on Metal2, joined to the top at the left
    for xg, fingers in groups_x:
        right = xg + 0.34 + (fingers - 1) * pitch + length
        box(cell, POLY, xg + 0.34, y0 - 0.7, right, y0 - 0.1)
        box(cell, M1, xg + 0.34, y0 - 0.7, right, y0 - 0.25)
        for k in range(fingers):
            xc = xg + 0.34 + length / 2 + k * pitch
            box(cell, CONT, xc - 0.08, y0 - 0.48, xc + 0.08, y0 - 0.32)
            if k % 3 == 1:
                via(cell, V1, xc, y0 - 0.475)
    box(cell, M2, x0 - 1.2, y0 - 0.7, x_end, y0 - 0.25)
    box(cell, M2, x0 - 1.2, y0 - 0.7, x0 - 0.8, top + 0.725)
    box(cell, M2, x0 - 1.2, top + 0.225, x0 + 0.7, top + 0.725)
    via(cell, V1, x0 + 0.5, top + 0.475)

    # straps on Metal2, buses on Metal3
    x_first, x_last = groups_x[0][0], stripes[-1][0] + 0.3
    straps = []
    y = y0 + 0.3
    while y + 1.4 <= top - 0.3 + 1e-6:
        net = "s" if len(straps) % 2 == 0 else "d"
        straps.append((y + 0.7, net))
        box(cell, M2, x_first, y, x_last, y + 1.4)
        for xc, stripe_net in stripes:
            if stripe_net == net:
                via(cell, V1, xc, y + 0.7, rows=2)
        y += 2.0
    buses = []
    count = int((x_last - x_first + 0.8) / 2.8)
    spare = (x_last - x_first) - (count * 2.8 - 0.8)
    for i in range(count):
        xb = x_first + spare / 2 + i * 2.8
        buses.append((xb + 1.0, "s" if i % 2 == 0 else "d"))
        for yc, net in straps:
            if net == buses[-1][1]:
                via(cell, V2, xb + 1.0, yc, columns=4, rows=2)
    return dict(x0=x0, x_end=x_end, y0=y0, top=top, buses=buses, gate_y=top + 0.475,
                straps=(straps[0][0] - 0.7, straps[-1][0] + 0.7))


def ring(cell, tap, x1, y1, x2, y2):
    """Tie ring on Metal1, inner corner at (x1, y1), outer at (x2, y2), 1 um wide."""
    pcell(cell, tap, x1 - 1, y1 - 1, w="%gu" % (x2 - x1 + 2), l="1u")
    pcell(cell, tap, x1 - 1, y2, w="%gu" % (x2 - x1 + 2), l="1u")
    pcell(cell, tap, x1 - 1, y1 + 0.4, w="1u", l="%gu" % (y2 - y1 - 0.8))
    pcell(cell, tap, x2, y1 + 0.4, w="1u", l="%gu" % (y2 - y1 - 0.8))
    for x in (x1 - 1, x2):
        box(cell, M1, x + 0.08, y1 - 0.5, x + 0.92, y2 + 0.5)


def draw_buses(cell, array, net, y1, y2):
    for xb, bus_net in array["buses"]:
        if bus_net == net:
            box(cell, M3, xb - 1.0, y1, xb + 1.0, y2)


# ROWS AND CHANNEL
# Small devices sit in two rows around a channel of Metal3 tracks, one track a net. Every
# source, drain and gate rises straight to its track: NMOS on Metal2 from below, PMOS on
# Metal4 from above, so the two rows never meet.

def mos_row(cell, kind, devices, x, y):
    mos = "nmosHV" if kind == "n" else "pmosHV"
    risers = []
    for name, w, length, ng, d, g, s in devices:
        finger = w / ng
        pitch = pitch_of(length)
        y0 = y - finger if kind == "n" else y
        pcell(cell, mos, x, y0, w="%gu" % w, l="%gu" % length, ng=str(ng))
        for k in range(ng + 1):
            xc = x + 0.15 + k * pitch
            yp = y - 0.225 if kind == "n" else y + 0.225
            box(cell, M1, xc - 0.145, yp - 0.225, xc + 0.145, yp + 0.225)
            risers.append((s if k % 2 == 0 else d, xc, yp))
        top = y0 + finger
        right = x + 0.34 + (ng - 1) * pitch + length
        box(cell, POLY, x + 0.34, top + 0.1, right, top + 0.7)
        for k in range(ng):
            xc = x + 0.34 + length / 2 + k * pitch
            box(cell, CONT, xc - 0.08, top + 0.32, xc + 0.08, top + 0.48)
        box(cell, M1, x - 0.8, top + 0.25, right, top + 0.7)
        risers.append((g, x - 0.55, top + 0.475))
        x += 0.3 + ng * pitch + GAP
    return risers, x


def channel(cell, below, above, order, y):
    """Risers below (Metal2) and above (Metal4) to their tracks; returns each track's span."""
    tracks = {net: y + i * TRACK for i, net in enumerate(order)}
    spans = {}
    for net in order:
        xs = [riser[1] for riser in below + above if riser[0] == net]
        box(cell, M3, min(xs) - 0.4, tracks[net] - 0.25, max(xs) + 0.4, tracks[net] + 0.25)
        spans[net] = (tracks[net], min(xs) - 0.4, max(xs) + 0.4)
    for net, x, yp, *on_metal2 in below:
        if not on_metal2:
            via(cell, V1, x, yp)
        box(cell, M2, x - 0.13, yp - 0.3, x + 0.13, tracks[net] + 0.25)
        via(cell, V2, x, tracks[net])
    for net, x, yp in above:
        stack(cell, x, yp, M4)
        box(cell, M4, x - 0.13, tracks[net] - 0.25, x + 0.13, yp + 0.3)
        via(cell, V3, x, tracks[net])
    return spans


def block(cell, nmos, pmos, order, x, y, extras=None, ground="VSS", supply="VDD"):
    """ptap strip, NMOS row, channel, PMOS row, ntap strip, from y upwards. Passives from
    extras sit right of the NMOS row, clear of the strip and the thick-oxide region."""
    n_height = max(w / ng for _, w, _, ng, *_ in nmos)
    p_height = max(w / ng for _, w, _, ng, *_ in pmos)
    n_top = y + 1.8 + n_height
    below, n_end = mos_row(cell, "n", nmos, x + 2.0, n_top)
    extra_end = n_end
    if extras:
        risers, extra_end = extras(n_top, n_end + 1.0)
        below += risers
    channel_y = n_top + 1.6
    p_bottom = channel_y + (len(order) - 1) * TRACK + 1.6
    above, p_end = mos_row(cell, "p", pmos, x + 2.0, p_bottom)

    pcell(cell, "ptap1", x, y, w="%gu" % (n_end - 0.5 - x), l="1u")
    below.append((ground, x + 0.5, y + 0.5))
    ntap_y = p_bottom + p_height + 1.5
    pcell(cell, "ntap1", x, ntap_y, w="%gu" % (p_end - 0.5 - x), l="1u")
    above.append((supply, x + 0.5, ntap_y + 0.5))
    box(cell, NWELL, x - 0.8, p_bottom - 0.8, p_end + 0.3, ntap_y + 1.8)
    box(cell, TGO, x - 0.8, p_bottom - 0.8, p_end + 0.3, ntap_y + 1.8)
    box(cell, TGO, x - 0.8, y - 0.3, n_end, n_top + 1.0)
    tracks = channel(cell, below, above, order, channel_y)
    return dict(tracks=tracks, right=max(n_end, p_end, extra_end), top=ntap_y + 1.8, n_top=n_top)


def resistor_chain(cell, name, w, segment, count, x, y_top, start, end):
    """Series segments hanging from y_top, joined at alternate ends on Metal1."""
    pitch = w + 1.2
    y0 = y_top - segment - 0.51
    ends = (y_top - 0.23, y0 - 0.28)
    for i in range(count):
        xs = x + i * pitch
        pcell(cell, name, xs, y0, w="%gu" % w, l="%gu" % segment, b="0")
        for yc in ends:
            box(cell, M1, xs + 0.02, yc - 0.23, xs + w - 0.02, yc + 0.23)
        if i:
            yc = ends[i % 2]
            box(cell, M1, xs - pitch + 0.02, yc - 0.15, xs + w - 0.02, yc + 0.15)
    risers = [(start, x + w / 2, ends[0])]
    last = x + (count - 1) * pitch
    if count % 2:
        box(cell, M1, last + 0.02, ends[1] - 0.15, last + w + 0.9, ends[1] + 0.15)
        risers.append((end, last + w + 0.7, ends[1]))
    else:
        risers.append((end, last + w / 2, ends[0]))
    return risers, last + w + 1.5


def capacitor(cell, size, x, y_top, top_net, bottom_net):
    """MIM whose plates come down to Metal2: bottom plate on the left, top plate on the right."""
    cx, cy = x + 2.1, y_top - size - 0.6
    pcell(cell, "cmim", cx, cy, w="%gu" % size, l="%gu" % size)
    box(cell, M5, cx - 2.1, cy + size - 0.8, cx, cy + size + 0.2)
    pcell(cell, "via_stack", cx - 1.6, cy + size - 0.3, b_layer="Metal2", t_layer="Metal5",
          vn_columns=2, vn_rows=2)
    xt = cx + size + 2.0
    box(cell, TM1, cx + size - 1.0, cy + size - 2.4, xt + 0.82, cy + size - 0.6)
    pcell(cell, "via_stack", xt, cy + size - 1.5, b_layer="Metal2", t_layer="TopMetal1",
          vn_columns=2, vn_rows=2)
    risers = [(bottom_net, cx - 1.6, cy + size - 0.3, M2), (top_net, xt, cy + size - 1.5, M2)]
    return risers, xt + 2.5


# POWER STAGE

def power():
    cell = layout.create_cell("power")
    switch = power_array(cell, "n", [25], 200, 0.45, 0, 0)
    rectifier = power_array(cell, "p", [26], 250, 0.40, switch["x_end"] + 8, 0)

    # switch: PGND below, LX above, VSS ring
    ring(cell, "ptap1", -1.5, -2.0, switch["x_end"] + 1.5, switch["top"] + 1.5)
    top = max(switch["top"], rectifier["top"])
    ring(cell, "ntap1", rectifier["x0"] - 1.5, -2.0, rectifier["x_end"] + 1.5, rectifier["top"] + 1.5)
    box(cell, TGO, -3.0, -3.5, switch["x_end"] + 3.0, switch["top"] + 3.0)
    box(cell, TGO, rectifier["x0"] - 3.0, -3.5, rectifier["x_end"] + 3.0, rectifier["top"] + 3.0)
    box(cell, NWELL, rectifier["x0"] - 3.3, -3.8, rectifier["x_end"] + 3.3, rectifier["top"] + 3.3)

    lx_y = top + 4.0
    box(cell, M3, 0, lx_y, rectifier["x_end"], lx_y + 5)
    box(cell, M3, 0, -10, switch["x_end"], -5)
    box(cell, M3, rectifier["x0"] - 2.5, -10, rectifier["x_end"] + 2.5, -2.0)
    for array, low in ((switch, -10), (rectifier, -10)):
        draw_buses(cell, array, "d", array["straps"][0], lx_y + 5)
        draw_buses(cell, array, "s", low, array["straps"][1])
    x = rectifier["x0"] - 2.5 + 0.5
    while x < rectifier["x_end"] + 2.5 - 0.5:
        via(cell, V1, x, -2.5)
        via(cell, V2, x, -2.5)
        box(cell, M2, x - 0.2, -2.9, x + 0.2, -2.1)
        x += 2.0
    label(cell, M3, "LX", 2, lx_y + 2.5)
    label(cell, M3, "PGND", 2, -7.5)
    label(cell, M3, "VOUT", rectifier["x0"] + 2, -7.5)
    label(cell, M1, "VSS", -2.0, 20)

    # gates out on Metal2 through the rings
    box(cell, M2, -6, switch["gate_y"] - 0.25, switch["x0"], switch["gate_y"] + 0.25)
    label(cell, M2, "GN", -5.5, switch["gate_y"])
    via(cell, V1, rectifier["x_end"] - 0.5, rectifier["gate_y"])
    box(cell, M2, rectifier["x_end"] - 0.7, rectifier["gate_y"] - 0.25,
        rectifier["x_end"] + 6, rectifier["gate_y"] + 0.25)
    label(cell, M2, "GP", rectifier["x_end"] + 5.5, rectifier["gate_y"])

    # damping switch and its gate buffers
    nmos = [
        ("XMBN1N", 1, 0.45, 1, "damp_n1", "DAMP", "VSS"),
        ("XMBN2N", 4, 0.45, 1, "damp_n", "damp_n1", "VSS"),
        ("XMBP1N", 1, 0.45, 1, "damp_p1", "DAMPB", "VSS"),
        ("XMBP2N", 4, 0.45, 1, "damp_p", "damp_p1", "VSS"),
        ("XMDN", 150, 0.45, 10, "damp_mid", "damp_n", "VIN"),
    ]
    pmos = [
        ("XMBN1P", 2, 0.40, 1, "damp_n1", "DAMP", "VOUT"),
        ("XMBN2P", 10, 0.40, 1, "damp_n", "damp_n1", "VOUT"),
        ("XMBP1P", 2, 0.40, 1, "damp_p1", "DAMPB", "VOUT"),
        ("XMBP2P", 10, 0.40, 1, "damp_p", "damp_p1", "VOUT"),
        ("XMDP", 300, 0.40, 20, "damp_mid", "damp_p", "VIN"),
    ]

    def resistor(n_top, x):
        return resistor_chain(cell, "rppd", 4, 4, 1, x, n_top, "damp_mid", "LX")

    order = ["LX", "VSS", "VIN", "damp_mid", "DAMP", "DAMPB", "damp_n1", "damp_p1", "damp_n", "damp_p", "VOUT"]
    damping = block(cell, nmos, pmos, order, 0, lx_y + 8, resistor, supply="VOUT")
    tracks = damping["tracks"]
    x_drop = damping["right"] - 1.0
    box(cell, M3, x_drop - 1.0, lx_y + 2, x_drop + 1.0, tracks["LX"][0] + 0.25)
    box(cell, M3, tracks["LX"][2] - 0.5, tracks["LX"][0] - 0.25, x_drop, tracks["LX"][0] + 0.25)
    box(cell, M1, 1.0, switch["top"] + 2.0, 3.0, lx_y + 9)
    x_out = rectifier["x0"] - 2.0
    box(cell, M3, tracks["VOUT"][2] - 0.5, tracks["VOUT"][0] - 0.25, x_out + 0.4, tracks["VOUT"][0] + 0.25)
    via(cell, V3, x_out, tracks["VOUT"][0])
    box(cell, M4, x_out - 0.4, rectifier["top"] + 1.1, x_out + 0.4, tracks["VOUT"][0] + 0.25)
    stack(cell, x_out, rectifier["top"] + 2.0, M4)
    for net in ("VIN", "DAMP", "DAMPB"):
        label(cell, M3, net, tracks[net][1] + 0.2, tracks[net][0])
    PLACES["power"] = dict(tracks, lx_y=lx_y + 2.5, x_out=x_out, gn_y=switch["gate_y"],
                           gp_y=rectifier["gate_y"])
    return cell


# GATE DRIVERS

def drivers():
    cell = layout.create_cell("drivers")
    nmos = [
        ("XMSN1", 2, 1.0, 1, "gp_sense_b", "GP", "VSS"),
        ("XMSN2", 2, 0.45, 1, "gp_sense", "gp_sense_b", "VSS"),
        ("XMSN3", 2, 0.45, 1, "gp_delay_b", "gp_delay", "VSS"),
        ("XMSN4", 2, 0.45, 1, "gp_off", "gp_delay_b", "VSS"),
        ("XMSN5", 8, 0.45, 2, "gn_sense_b", "GN", "VSS"),
        ("XMSN6", 2, 0.45, 1, "gn_sense", "gn_sense_b", "VSS"),
        ("XMSN7", 2, 0.45, 1, "gn_off", "gn_delay", "VSS"),
        ("XMNA3", 2, 0.45, 1, "non_gate", "NON", "non_stack"),
        ("XMNA4", 2, 0.45, 1, "non_stack", "gp_off", "VSS"),
        ("XMN1N", 2, 0.45, 1, "non_1", "non_gate", "VSS"),
        ("XMN2N", 8, 0.45, 1, "non_2", "non_1", "VSS"),
        ("XMN3N", 30, 0.45, 4, "GN", "non_2", "VSS"),
        ("XMPA3", 2, 0.45, 1, "pon_gate", "PON", "pon_stack"),
        ("XMPA4", 2, 0.45, 1, "pon_stack", "gn_off", "VSS"),
        ("XMP1N", 1.5, 0.45, 1, "pon_1", "pon_gate", "VSS"),
        ("XMP2N", 5, 0.45, 1, "pon_2", "pon_1", "VSS"),
        ("XMP3N", 15, 0.45, 2, "pon_3", "pon_2", "VSS"),
        ("XMP4N", 30, 0.45, 4, "GP", "pon_3", "VSS"),
    ]
    pmos = [
        ("XMSP1", 16, 0.40, 2, "gp_sense_b", "GP", "VDD"),
        ("XMSP2", 4, 0.40, 1, "gp_sense", "gp_sense_b", "VDD"),
        ("XMSP3", 4, 0.40, 1, "gp_delay_b", "gp_delay", "VDD"),
        ("XMSP4", 4, 0.40, 1, "gp_off", "gp_delay_b", "VDD"),
        ("XMSP5", 2, 1.0, 1, "gn_sense_b", "GN", "VDD"),
        ("XMSP6", 4, 0.40, 1, "gn_sense", "gn_sense_b", "VDD"),
        ("XMSP7", 4, 0.40, 1, "gn_off", "gn_delay", "VDD"),
        ("XMNA1", 2, 0.40, 1, "non_gate", "NON", "VDD"),
        ("XMNA2", 2, 0.40, 1, "non_gate", "gp_off", "VDD"),
        ("XMN1P", 5, 0.40, 1, "non_1", "non_gate", "VDD"),
        ("XMN2P", 20, 0.40, 2, "non_2", "non_1", "VDD"),
        ("XMN3P", 75, 0.40, 8, "GN", "non_2", "VDD"),
        ("XMPA1", 2, 0.40, 1, "pon_gate", "PON", "VDD"),
        ("XMPA2", 2, 0.40, 1, "pon_gate", "gn_off", "VDD"),
        ("XMP1P", 4, 0.40, 1, "pon_1", "pon_gate", "VDD"),
        ("XMP2P", 12, 0.40, 1, "pon_2", "pon_1", "VDD"),
        ("XMP3P", 36, 0.40, 4, "pon_3", "pon_2", "VDD"),
        ("XMP4P", 75, 0.40, 8, "GP", "pon_3", "VDD"),
    ]

    # dead-time delays: rppd in series segments, each into a MIM
    def delays(n_top, x):
        risers = []
        for start, capacitor_net, length, segments in (("gp_sense", "gp_delay", 132, 3),
                                                       ("gn_sense", "gn_delay", 100, 2)):
            more, x = resistor_chain(cell, "rppd", 1, length / segments, segments, x, n_top, start,
                                     capacitor_net)
            risers += more
            more, x = capacitor(cell, 10, x, n_top, capacitor_net, "VSS")
            risers += more
        return risers, x

    order = ["VSS", "NON", "PON", "non_gate", "non_stack", "non_1", "non_2", "GN",
             "pon_gate", "pon_stack", "pon_1", "pon_2", "pon_3", "GP",
             "gp_sense_b", "gp_sense", "gp_delay", "gp_delay_b", "gp_off",
             "gn_sense_b", "gn_sense", "gn_delay", "gn_off", "VDD"]
    core = block(cell, nmos, pmos, order, 0, 0, delays)
    for net in ("NON", "PON", "GN", "GP", "VSS", "VDD"):
        label(cell, M3, net, core["tracks"][net][1] + 0.2, core["tracks"][net][0])
    PLACES["drivers"] = core["tracks"]
    return cell


# ZERO-CROSSING COMPARATOR

def zcd():
    cell = layout.create_cell("zcd")
    nmos = [
        ("XMENN", 1, 0.45, 1, "enb", "EN", "VSS"),
        ("XMFLN", 1, 0.45, 1, "fullb", "FULL", "VSS"),
        ("XMNOFF", 1, 0.45, 1, "nbias", "enb", "VSS"),
        ("XMND", 2, 4, 1, "nbias", "nbias", "VSS"),
        ("XMNDX", 20, 4, 2, "nbias", "nbias", "light"),
        ("XMLSW", 4, 0.45, 1, "light", "fullb", "VSS"),
    ]
    # trip mirror and MA copy, each pair common-centroid (ABBA)
    sink = ("XMSB", 6, 4, 1, "gate", "nbias", "VSS")
    reference = ("XMNR", 7.25, 4, 1, "pbias", "nbias", "VSS")
    nmos += [sink, reference, reference, sink]
    diode = ("XMNA", 5, 2, 1, "xa", "xa", "VSS")
    copy = ("XMNAM", 5, 2, 1, "y", "xa", "VSS")
    nmos += [diode, copy, copy, diode]
    nmos += [
        ("XMYOFF", 1, 0.45, 1, "y", "fullb", "VSS"),
        ("XMG1N", 1, 0.45, 1, "zcb", "y", "g1"),
        ("XMG2N", 2, 0.45, 1, "g1", "FULL", "VSS"),
        ("XMON", 2, 0.45, 1, "ZC", "zcb", "VSS"),
    ]

    pmos = [
        ("XMENP", 2, 0.4, 1, "enb", "EN", "VDD"),
        ("XMFLP", 2, 0.4, 1, "fullb", "FULL", "VDD"),
        ("XMBSW", 2, 0.4, 1, "bsup", "enb", "VDD"),
        ("XMGOFF", 2, 0.4, 1, "gate", "EN", "VDD"),
        ("XMPOFF", 1, 0.4, 1, "pbias", "EN", "VDD"),
        ("XMPSW", 2, 0.4, 1, "xa", "FULL", "pre"),
        ("XMPRE", 4, 2, 1, "pre", "pbias", "VDD"),
    ]
    load = ("XMPRD", 2, 2, 1, "pbias", "pbias", "VDD")
    mirror = ("XMPRM", 2, 2, 1, "y", "pbias", "VDD")
    pmos += [load, mirror, mirror, load]
    pmos += [
        ("XMG1P", 1, 0.4, 1, "zcb", "y", "VDD"),
        ("XMG2P", 2, 0.4, 1, "zcb", "FULL", "VDD"),
        ("XMOP", 4, 0.4, 1, "ZC", "zcb", "VDD"),
    ]

    # input pair: twelve units each, ABBA, a dummy at each end
    dummy = ("dummy", 20, 0.5, 2, "VDD", "VDD", "VDD")
    unit_a = ("XMA", 20, 0.5, 2, "xa", "gate", "LX")
    unit_b = ("XMB", 20, 0.5, 2, "gate", "gate", "VOUT")
    pmos += [dummy] + [unit_a, unit_b, unit_b, unit_a] * 6 + [dummy]

    # bias resistor in ten rhigh segments, and the reference's slowing MIM
    def passives(n_top, x):
        risers, x = resistor_chain(cell, "rhigh", 0.5, 30, 10, x, n_top, "bsup", "nbias")
        more, x = capacitor(cell, 20, x, n_top, "VDD", "pbias")
        return risers + more, x

    # nets of the input pair nearest the PMOS row, to keep their risers short
    order = ["VSS", "EN", "FULL", "enb", "fullb", "bsup", "nbias", "light", "y", "g1", "zcb",
             "ZC", "pre", "pbias", "xa", "gate", "LX", "VOUT", "VDD"]
    core = block(cell, nmos, pmos, order, 0, 0, passives)
    for net in ("LX", "VOUT", "EN", "FULL", "ZC", "VDD", "VSS"):
        label(cell, M3, net, core["tracks"][net][1] + 0.2, core["tracks"][net][0])

    # guard ring, kept out of the n-well by 2 um
    bottom = core["n_top"] - 33.0
    ring(cell, "ptap1", -2.5, bottom, core["right"] + 2.0, core["top"] + 2.0)
    box(cell, M1, -3.0, 0.3, 1.0, 0.7)
    PLACES["zcd"] = core["tracks"]
    return cell


# CORE
# Power stage on the left, drivers beside its gate stubs, and the ZCD beyond the drivers,
# mirrored so that its input pair faces the LX strap's way and its bias and logic lie furthest.
# Straps: GP on Metal2 and GN on Metal4 straight into the drivers' tracks; LX, VOUT and VSS
# on Metal5, which the leaf cells use only over their MIMs, dropping onto tracks drawn out
# past the cells' edges. PGND stays the power stage's own.

def drop(cell, x, y, low, high):
    """Vias from metal low up to metal high at one point, with a pad on each metal."""
    metals, cuts = [M1, M2, M3, M4, M5], [V1, V2, V3, V4]
    for i in range(metals.index(low), metals.index(high)):
        via(cell, cuts[i], x, y)
        for metal in metals[i:i + 2]:
            box(cell, metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def port(cell, text, x, y, towards=1):
    """A core port on a leaf's Metal3 track, from the track's end inwards."""
    box(cell, M3, min(x, x + 0.6 * towards), y - 0.25, max(x, x + 0.6 * towards), y + 0.25)
    label(cell, M3, text, x + 0.2 * towards, y)


def core(power_cell, drivers_cell, zcd_cell):
    cell = layout.create_cell("core")
    p, d, z = PLACES["power"], PLACES["drivers"], PLACES["zcd"]
    dx = power_cell.dbbox().right + 10.0
    dy = p["gp_y"] - d["GP"][0]               # the drivers' GP track level with the GP stub
    edge = dx + drivers_cell.dbbox().right + 8.0  # the ZCD's guard ring, facing the drivers
    zx = edge + zcd_cell.dbbox().right
    zy = p["lx_y"] - z["LX"][0]               # the ZCD's LX track level with the LX strap
    cell.insert(pya.DCellInstArray(power_cell.cell_index(), pya.DTrans(0, 0)))
    cell.insert(pya.DCellInstArray(drivers_cell.cell_index(), pya.DTrans(dx, dy)))
    cell.insert(pya.DCellInstArray(zcd_cell.cell_index(), pya.DCplxTrans(1, 180, True, zx, zy)))

    def zcd_track(net, x_end):
        """A ZCD track drawn out past the ring to x_end; returns its level."""
        y = zy + z[net][0]
        box(cell, M3, x_end, y - 0.25, zx - z[net][2] + 0.5, y + 0.25)
        return y

    def driver_track(net, x_end):
        y = dy + d[net][0]
        box(cell, M3, x_end, y - 0.25, dx + d[net][1] + 0.5, y + 0.25)
        return y

    # GP: Metal2 from the stub onto the top of the drivers' GP riser
    box(cell, M2, power_cell.dbbox().right - 0.4, p["gp_y"] - 0.25,
        dx + d["GP"][1] + 0.53, p["gp_y"] + 0.25)

    # GN: up from the stub left of the power stage, across it on Metal4 below its Metal4
    gn_y = driver_track("GN", dx + d["GN"][1] - 2.8)
    x_gn = power_cell.dbbox().left + 0.35
    drop(cell, x_gn, p["gn_y"], M2, M4)
    box(cell, M4, x_gn - 0.25, p["gn_y"], x_gn + 0.25, gn_y + 0.25)
    box(cell, M4, x_gn - 0.25, gn_y - 0.25, dx + d["GN"][1] - 2.2, gn_y + 0.25)
    drop(cell, dx + d["GN"][1] - 2.5, gn_y, M3, M4)

    # VSS: the switch ring's riser to the damping block, the drivers' and the ZCD's VSS tracks
    vss_y = driver_track("VSS", dx - 3.0)
    drop(cell, 2.0, vss_y, M1, M5)
    drop(cell, dx - 2.6, vss_y, M3, M5)
    zcd_vss = zcd_track("VSS", edge - 2.0)
    drop(cell, edge - 1.6, vss_y, M4, M5)
    drop(cell, edge - 1.6, zcd_vss, M3, M4)
    box(cell, M4, edge - 1.85, vss_y, edge - 1.35, zcd_vss)
    box(cell, M5, 1.5, vss_y - 1.0, edge - 1.0, vss_y + 1.0)
    label(cell, M5, "VSS", 3.0, vss_y)

    # VOUT: the rectifier's source riser, the drivers' VDD, the ZCD's VOUT and VDD
    vout_y = driver_track("VDD", dx - 3.0)
    via(cell, V4, p["x_out"], vout_y)
    drop(cell, dx - 2.6, vout_y, M3, M5)
    zcd_vout, zcd_vdd = zcd_track("VOUT", edge - 2.0), zcd_track("VDD", edge - 2.0)
    drop(cell, edge - 1.6, vout_y, M4, M5)
    drop(cell, edge - 1.6, zcd_vout, M3, M4)
    drop(cell, edge - 1.6, zcd_vdd, M3, M4)
    box(cell, M4, edge - 1.85, zcd_vout, edge - 1.35, vout_y)
    box(cell, M5, p["x_out"] - 0.4, vout_y - 1.0, edge - 1.0, vout_y + 1.0)
    label(cell, M5, "VOUT", p["x_out"] + 1.0, vout_y)

    # LX: from the strap over the rectifier to the ZCD's input pair
    lx_y = zcd_track("LX", edge - 4.0)
    for x in range(40, 56, 3):
        drop(cell, x, lx_y, M3, M5)
    box(cell, M4, 39.6, lx_y - 0.6, 55.4, lx_y + 0.6)
    drop(cell, edge - 3.6, lx_y, M3, M5)
    box(cell, M5, 39.6, lx_y - 0.5, edge - 3.3, lx_y + 0.5)
    label(cell, M5, "LX", 60.0, lx_y)

    # ports on the leaves' own tracks; PGND on the power stage's bus
    box(cell, M3, 1.0, -8.0, 3.0, -7.0)
    label(cell, M3, "PGND", 2.0, -7.5)
    for net, text in (("VIN", "VIN"), ("DAMP", "damp"), ("DAMPB", "dampb")):
        port(cell, text, p[net][1], p[net][0])
    for net, text in (("NON", "non"), ("PON", "pon")):
        port(cell, text, dx + d[net][1], dy + d[net][0])
    for net, text in (("EN", "p"), ("FULL", "zfull"), ("ZC", "zc")):
        port(cell, text, zx - z[net][1], zy + z[net][0], -1)
    return cell


def main():
    global layout
    os.makedirs("build/layout", exist_ok=True)
    for make in (power, drivers, zcd):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        cell = make()
        layout.write("build/layout/%s.gds" % cell.name)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    core(power(), drivers(), zcd())
    layout.write("build/layout/core.gds")


main()
