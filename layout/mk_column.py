"""Draws mk_column (16 cells, precharge, write and skew driver, sense amplifier) into build/gds/mk_column.gds."""

import sys
from pathlib import Path

import gdstk

# layer map of the kit (sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# column pitch and cell height
HALF_WIDTH = 1.70
CELL_HEIGHT = 2.52
ROWS = 16
BITLINE_X = 1.40

# metal3 columns of the periphery, each shared by nets that never meet along y, and the foot of the write latch
SPINES = {"dl": -0.98, "wenb": -0.49, "wen": 0.0, "dx": 0.0, "wend": 0.49, "d_n": 0.98,
          "vss": -0.98, "out_bl": -0.49, "sae": 0.0, "out_blb": 0.49, "vdd": 0.98, "hold": -0.98, "hold_n": 0.0}
LATCH_BOTTOM = 22.20


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), layer=layer[0], datatype=layer[1]))


def pair(cell, layer, x0, y0, x1, y1):
    """A shape right of the axis and its mirror image."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, layer, -x1, y0, -x0, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def contact(cell, x, y):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via1(cell, x, y):
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strip(cell, x0, yc, items, pmos=False):
    """One diffusion strip from x0 along y = yc: diffusion names and (length, width[, gap]) gates in turn.

    Returns the x of every item. A gate under 0.30 um wide sits in a neck between 0.30 um contact pads, 0.14 um
    from their contacts; a gate next to a wider one needs that gap too.
    """
    places = [x0 + 0.15]
    widths = []
    for length, width, *spaced in items[1::2]:
        gap = spaced[0] if spaced else 0.14 if width < 0.30 else 0.11
        middle = places[-1] + 0.08 + gap + length / 2
        places += [middle, middle + length / 2 + gap + 0.08]
        widths.append(width)
        box(cell, ACTIV, places[-3] - 0.15, yc - width / 2, places[-1] + 0.15, yc + width / 2)
        box(cell, GATPOLY, middle - length / 2, yc - width / 2 - 0.18, middle + length / 2, yc + width / 2 + 0.18)
    for index, x in enumerate(places[::2]):
        box(cell, ACTIV, x - 0.15, yc - 0.15, x + 0.15, yc + 0.15)
        rows = contact_rows(min(widths[max(index - 1, 0):index + 1]))
        for y in rows:
            contact(cell, x, yc + y)
        box(cell, METAL1, x - 0.105, yc + rows[0] - 0.13, x + 0.105, yc + rows[-1] + 0.13)
    if pmos:
        reach = max(max(widths) / 2 + 0.30, 0.33)
        box(cell, PSD, x0 - 0.18, yc - reach, places[-1] + 0.33, yc + reach)
    return places


def contact_rows(width):
    """Contact offsets across a diffusion of this width, 0.34 um apart."""
    count = max(1, int((width - 0.14 + 0.18 + 1e-6) / 0.34))
    return [(index - (count - 1) / 2) * 0.34 for index in range(count)]


def gate_reach(width):
    """Distance from the strip's axis to a gate contact beside it."""
    rows = contact_rows(width)
    return max(max(width, 0.30) / 2 + 0.22, rows[-1] + 0.13 + 0.18 + 0.13)


def gate(cell, x, length, yc, width, side, to, via=True):
    """Poly from a gate to a contact beside the strip, and a metal1 stub from there to y = to."""
    y = yc + side * gate_reach(width)
    box(cell, GATPOLY, x - length / 2, min(yc, y), x + length / 2, max(yc, y))
    box(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    contact(cell, x, y)
    stub(cell, x, y - side * 0.05, to, via)
    return y


def stub(cell, x, start, to, via=True):
    """A metal1 stub along x from start to a via1 at y = to."""
    low, high = sorted((start, to))
    low, high = low - (0.145 if to == low else 0.08), high + (0.145 if to == high else 0.08)
    if high - low < 0.44:
        low, high = (low, low + 0.44) if to > start else (high - 0.44, high)
    box(cell, METAL1, x - 0.105, low, x + 0.105, high)
    if via:
        via1(cell, x, to)


def track(cell, y, x0, x1):
    """A metal2 track, at least 0.74 um long for the minimum area."""
    low, high = min(x0, x1) - 0.15, max(x0, x1) + 0.15
    extra = max(0, 0.74 - (high - low)) / 2
    box(cell, METAL2, low - extra, y - 0.10, high + extra, y + 0.10)


def rail(cell, y, well=False):
    """A metal1 supply rail over a tie: n+ in the well, p+ with pSD in the substrate.

    Below the skew switches vss runs down the left edge and vdd down the right, so each rail stops short of
    the other edge.
    """
    box(cell, METAL1, -1.22 if well else -HALF_WIDTH, y - 0.20, HALF_WIDTH if well else 1.22, y + 0.20)
    box(cell, ACTIV, -1.20, y - 0.15, 1.20, y + 0.15)
    if not well:
        box(cell, PSD, -1.23, y - 0.18, 1.23, y + 0.18)
    for x in (-1.0, -0.5, 0.0, 0.5, 1.0):
        contact(cell, x, y)


def rail_tap(cell, x, y):
    """A metal3 spine at x onto the rail at y: via1 beside it, so the two vias do not stack."""
    box(cell, METAL2, x - 0.45, y - 0.10, x + 0.30, y + 0.10)
    via1(cell, x - 0.25, y)
    via2(cell, x, y)


def spine(cell, x, y0, y1):
    """A metal3 line along x that meets the metal2 tracks at y0 and y1 through via2."""
    low, high = sorted((y0, y1))
    box(cell, METAL3, x - 0.10, low - 0.145, x + 0.10, high + 0.145)
    via2(cell, x, y0)
    via2(cell, x, y1)


def bitcell():
    """The 6T cell, vss rail on y = 0 and vdda rail on y = CELL_HEIGHT, mirror-symmetric about x = 0.

    The two inverters, their contacts and the access devices are mirror images, so the pull-up pair and the
    pull-down pair see the same surroundings. Only the cross-coupling must cross the axis: q goes over on the
    upper bar and qb on the lower one, two bars of equal length, which is the cell's one asymmetry and is in
    metal alone. The upper bar lies beside the pull-ups' vdda contact and the n-well and the lower one beside
    the pull-downs' vss contact, so the bars alone give q 0.073 fF more to vdda than qb and qb 0.070 fF more
    to vss (the kit's extraction), which moved every cell toward 1 as VDDA ramps. Two metal1 fingers beside the
    storage nodes over the well, a vdda finger by qb and a vss finger by q, give the opposite coupling, so each
    node has the same capacitance to each rail (0.220 fF to vdda, 0.268 and 0.267 fF to vss).
    """
    cell = gdstk.Cell("mk_bitcell")
    top = CELL_HEIGHT

    # substrate tie under the vss rail, shared with the cell below
    box(cell, ACTIV, -1.20, -0.15, 1.20, 0.15)
    box(cell, PSD, -1.23, -0.18, 1.23, 0.18)
    for x in (-1.0, -0.5, 0.0, 0.5, 1.0):
        contact(cell, x, 0)
    box(cell, METAL1, -HALF_WIDTH, -0.20, HALF_WIDTH, 0.20)

    # well tie under the vdda rail, shared with the cell above
    box(cell, ACTIV, -1.20, top - 0.15, 1.20, top + 0.15)
    for x in (-1.0, -0.5, 0.0, 0.5, 1.0):
        contact(cell, x, top)
    box(cell, METAL1, -HALF_WIDTH, top - 0.20, HALF_WIDTH, top + 0.20)
    box(cell, NWELL, -HALF_WIDTH, 1.45, HALF_WIDTH, 2 * top - 1.45)

    # nmos row: bl, access, q, pull-down, vss, pull-down, qb, access, blb
    box(cell, ACTIV, -0.72, 0.48, 0.72, 0.78)
    pair(cell, ACTIV, 0.72, 0.48, 0.99, 0.63)
    pair(cell, ACTIV, 0.99, 0.48, 1.29, 0.78)
    contact(cell, 0, 0.63)
    box(cell, METAL1, -0.08, 0.20, 0.08, 0.76)
    for x in (0.57, -0.57, 1.14, -1.14):
        contact(cell, x, 0.63)

    # pmos row: q, pull-up, vdda, pull-up, qb; pull-ups 0.15 wide between 0.30 contact pads
    box(cell, ACTIV, -0.42, 1.84, 0.42, 1.99)
    box(cell, ACTIV, -0.15, 1.84, 0.15, 2.14)
    pair(cell, ACTIV, 0.42, 1.84, 0.72, 2.14)
    box(cell, PSD, -0.90, 1.50, 0.90, top - 0.20)
    contact(cell, 0, 1.99)
    box(cell, METAL1, -0.08, 1.86, 0.08, top - 0.20)
    for x in (0.57, -0.57):
        contact(cell, x, 1.99)

    # inverter gates, each through both rows
    pair(cell, GATPOLY, 0.22, 0.30, 0.35, 2.17)

    # storage nodes, q left and qb right
    pair(cell, METAL1, 0.49, 0.50, 0.65, 2.12)

    # cross-coupling, lower bar qb to the left gate, upper bar q to the right gate
    box(cell, GATPOLY, -0.35, 0.92, -0.05, 1.22)
    contact(cell, -0.20, 1.07)
    box(cell, METAL1, -0.28, 0.94, 0.65, 1.20)
    box(cell, GATPOLY, 0.05, 1.40, 0.35, 1.70)
    contact(cell, 0.20, 1.55)
    box(cell, METAL1, -0.65, 1.42, 0.28, 1.68)

    # access gates, each to the wordline through its own stack
    pair(cell, GATPOLY, 0.79, 0.30, 0.92, 1.25)
    pair(cell, GATPOLY, 0.79, 0.95, 1.09, 1.25)
    for x in (0.94, -0.94):
        contact(cell, x, 1.10)
        via1(cell, x, 1.10)
        via2(cell, x, 1.10)
    pair(cell, METAL1, 0.835, 0.94, 1.055, 1.38)
    pair(cell, METAL2, 0.80, 0.85, 1.09, 1.35)
    box(cell, METAL3, -HALF_WIDTH, 0.95, HALF_WIDTH, 1.25)

    # rail balance of the storage nodes: a vdda finger down from the rail beside qb and a vss finger beside q,
    # each 0.18 um from its node, 0.33 and 0.32 um long, lengths set by the extracted capacitances
    box(cell, METAL1, 0.83, 2.12 - 0.33, 0.99, top)
    box(cell, METAL1, -1.16, 2.12 - 0.32, -0.83, 2.12)  # 0.33 um wide for the metal1 minimum area
    via1(cell, -0.975, 1.975)
    # vss reaches the finger on a metal2 jog from the left vss strap; the right strap has the same jog, so that
    # BL and BLB keep the same neighbours
    pair(cell, METAL2, 0.36, 1.825, 1.075, 2.125)

    # bitlines
    pair(cell, METAL1, 1.06, 0.50, 1.55, 0.76)
    for x in (BITLINE_X, -BITLINE_X):
        via1(cell, x, 0.63)
    pair(cell, METAL2, BITLINE_X - 0.10, 0, BITLINE_X + 0.10, top)

    # supply straps through the column, vdda on the axis and vss as a mirrored pair
    box(cell, METAL2, -0.15, -0.15, 0.15, top + 0.15)
    via1(cell, 0, top)
    pair(cell, METAL2, 0.36, -0.15, 0.56, top + 0.15)
    for x in (0.46, -0.46):
        via1(cell, x, 0)
    return cell


def array(top):
    """Sixteen cells; each odd row is mirrored about its lower edge, so neighbours share their rails and ties."""
    cell = bitcell()
    for row in range(ROWS):
        if row % 2:
            top.add(gdstk.Reference(cell, (0, (row + 1) * CELL_HEIGHT), x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (0, row * CELL_HEIGHT)))
        label(top, METAL3, f"wl{row}", -HALF_WIDTH + 0.15, row * CELL_HEIGHT + (CELL_HEIGHT - 1.10 if row % 2 else 1.10))
    return cell


def precharge(cell):
    """mk_precharge under the array, from the array's bottom vss rail (y = 0) down."""
    # bitlines leave metal2 for metal3 here, both the same way
    pair(cell, METAL2, BITLINE_X - 0.10, -0.70, BITLINE_X + 0.10, 0)
    for x in (BITLINE_X, -BITLINE_X):
        via2(cell, x, -0.60)
    pair(cell, METAL2, 0.68, -0.70, BITLINE_X + 0.15, -0.50)

    # the array's vss straps reach the vss spine
    box(cell, METAL2, -0.56, -0.30, -0.36, 0)
    via2(cell, -0.46, -0.15)

    # skew switches: two identical strips in the same orientation, so both bitlines get the same injected
    # charge; on each, the vz and vsk switches are mirror images about the bitline contact
    box(cell, METAL2, -HALF_WIDTH, -1.11, HALF_WIDTH, -0.91)
    box(cell, METAL2, -HALF_WIDTH, -1.52, HALF_WIDTH, -1.32)
    label(cell, METAL2, "vz", -HALF_WIDTH + 0.15, -1.01)
    label(cell, METAL2, "vsk", -HALF_WIDTH + 0.15, -1.42)
    switch = [(0.13, 0.15)]
    controls = [("bl_z", "bl_s"), ("blb_z", "blb_s")]
    tracks = {"bl_z": -2.85, "blb_z": -3.26, "bl_s": -3.67, "blb_s": -4.08}
    for x0, (zero, skew) in zip((-1.55, 0.11), controls):
        vz, gz, line, gs, vsk = strip(cell, x0, -1.95, ["vz", *switch, "bitline", *switch, "vsk"])
        stub(cell, vz, -1.95, -1.01)
        stub(cell, vsk, -1.95, -1.42)
        stub(cell, line, -1.95, -0.60)
        gate(cell, gz, 0.13, -1.95, 0.15, -1, tracks[zero])
        gate(cell, gs, 0.13, -1.95, 0.15, -1, tracks[skew])
    for name, y in tracks.items():
        box(cell, METAL2, -HALF_WIDTH, y - 0.10, HALF_WIDTH, y + 0.10)
        label(cell, METAL2, name, -HALF_WIDTH + 0.15, y)

    # write pull-downs, one strip mirrored about the shared vss contact, wen on the bitline side of each stack
    box(cell, METAL2, -HALF_WIDTH, -4.65, HALF_WIDTH, -4.45)
    label(cell, METAL2, "wen", -HALF_WIDTH + 0.15, -4.55)
    pull = (0.13, 0.80)
    places = strip(cell, -1.17, -6.07, ["bl", pull, "wbl", pull, "vss", pull, "wblb", pull, "blb"])
    for x, to in zip(places[1::2], (-4.55, -4.96, -5.37, -4.55)):
        gate(cell, x, 0.13, -6.07, 0.80, 1, to)
    track(cell, -4.96, -0.255, SPINES["d_n"])
    track(cell, -5.37, 0.255, SPINES["dl"])
    for x in (places[0], places[-1]):
        stub(cell, x, -6.07, -6.80)
        track(cell, -6.80, x, BITLINE_X if x > 0 else -BITLINE_X)
        via2(cell, BITLINE_X if x > 0 else -BITLINE_X, -6.80)
    box(cell, METAL1, -0.105, -7.35, 0.105, -6.07)
    rail(cell, -7.35)
    rail_tap(cell, -0.46, -7.35)
    spine(cell, -0.46, -0.15, -7.35)
    label(cell, METAL1, "vss", 0, -7.35)

    # precharge and equaliser in the vdd well, each mirror-symmetric about the axis
    box(cell, NWELL, -HALF_WIDTH, -11.70, HALF_WIDTH, -7.85)
    bl, middle, blb = strip(cell, -0.405, -8.40, ["bl", (0.13, 0.30), "blb"], pmos=True)
    for x in (bl, blb):
        stub(cell, x, -8.40, -7.90)
        track(cell, -7.90, x, BITLINE_X if x > 0 else -BITLINE_X)
        via2(cell, BITLINE_X if x > 0 else -BITLINE_X, -7.90)
    gate(cell, middle, 0.13, -8.40, 0.30, -1, -9.30)
    box(cell, METAL2, -HALF_WIDTH, -9.40, HALF_WIDTH, -9.20)
    label(cell, METAL2, "pre_n", -HALF_WIDTH + 0.15, -9.30)
    places = strip(cell, -0.66, -10.22, ["bl", (0.13, 0.60), "vdd", (0.13, 0.60), "blb"], pmos=True)
    for x in places[1::2]:
        gate(cell, x, 0.13, -10.22, 0.60, 1, -9.30, via=False)
    box(cell, METAL1, -0.36, -9.445, 0.36, -9.155)
    for x in (places[0], places[-1]):
        stub(cell, x, -10.22, -10.80)
        track(cell, -10.80, x, BITLINE_X if x > 0 else -BITLINE_X)
        via2(cell, BITLINE_X if x > 0 else -BITLINE_X, -10.80)
    box(cell, METAL1, -0.105, -11.35, 0.105, -10.22)
    rail(cell, -11.35, well=True)
    label(cell, METAL1, "vdd", 0, -11.35)

    # supply edges down the rest of the column
    box(cell, METAL1, -HALF_WIDTH, -LATCH_BOTTOM, -1.40, -7.35)
    box(cell, METAL1, 1.40, -LATCH_BOTTOM, HALF_WIDTH, -11.35)
    write_latch(cell)


def write_latch(cell):
    """Write data latch: the wen inverters, then the input and feedback gates with the latch inverters."""
    # wen inverters, pmos over nmos on shared gates
    box(cell, NWELL, -HALF_WIDTH, -12.85, HALF_WIDTH, -11.0)
    inverter = ["wenb", (0.13, 0.30, 0.14), "vdd", (0.13, 0.30, 0.14), "wend"]
    wenb, wen, vdd, wenb_gate, wend = strip(cell, -0.72, -12.35, inverter, pmos=True)
    strip(cell, -0.72, -14.30, ["wenb", (0.13, 0.15), "vss", (0.13, 0.15), "wend"])
    box(cell, METAL1, vdd - 0.105, -12.35, vdd + 0.105, -11.35)
    box(cell, METAL1, vdd - 0.105, -15.40, vdd + 0.105, -14.30)
    for x, spine_x in ((wenb, SPINES["wenb"]), (wend, SPINES["wend"])):
        stub(cell, x, -12.35, -11.90)
        track(cell, -11.90, x, spine_x)
        stub(cell, x, -14.30, -14.85)
        track(cell, -14.85, x, spine_x)
    for x, y, spine_x in ((wen, -13.40, SPINES["wen"]), (wenb_gate, -13.81, SPINES["wenb"])):
        box(cell, GATPOLY, x - 0.065, -14.30, x + 0.065, -12.35)
        box(cell, GATPOLY, x - 0.15, -13.10, x + 0.15, -12.80)
        contact(cell, x, -12.95)
        stub(cell, x, -12.90, y)
        track(cell, y, x, spine_x)
    rail(cell, -15.40)

    # input and feedback gates and latch inverters: nmos and pmos diffusions face each other, so d, dx, dl
    # and d_n run straight between them
    nmos = ["d", (0.13, 0.30), "dx", (0.13, 0.15), "dl", (0.13, 0.15), "vss", (0.13, 0.15), "d_n"]
    pmos = ["d", (0.13, 0.30), "dx", (0.13, 0.15), "dl", (0.13, 0.30, 0.14), "vdd", (0.13, 0.30, 0.14), "d_n"]
    places = strip(cell, -1.26, -17.64, nmos)
    strip(cell, -1.26, -19.50, pmos, pmos=True)
    box(cell, NWELL, -HALF_WIDTH, -22.65, HALF_WIDTH, -18.10)
    for x in places[0:9:2]:
        if x != places[6]:
            box(cell, METAL1, x - 0.105, -19.50, x + 0.105, -17.64)
    label(cell, METAL1, "d", places[0], -18.60)
    stub(cell, places[6], -17.64, -18.20)
    track(cell, -18.20, places[6], -1.55)
    via1(cell, -1.55, -18.20)
    stub(cell, places[6], -19.50, -19.02)
    track(cell, -19.02, places[6], 1.55)
    via1(cell, 1.55, -19.02)
    for y, x, net in ((-18.61, places[4], "dl"), (-18.61, places[8], "d_n"), (-19.02, places[2], "dx")):
        via1(cell, x, y)
        track(cell, y, x, SPINES[net])

    # gates of the nmos side up, of the pmos side down
    for x, net, y in zip(places[1::2], ("wenb", "wend", "d_n", "dx"), (-15.95, -16.36, -15.95, -16.77)):
        gate(cell, x, 0.13, -17.64, 0.30 if net == "wenb" else 0.15, 1, y)
        track(cell, y, x, SPINES[net])
    for x, net, y in zip(places[1::2], ("wend", "wenb", "d_n", "dx"), (-20.40, -20.81, -21.22, -21.63)):
        gate(cell, x, 0.13, -19.50, 0.15 if net == "wenb" else 0.30, -1, y)
        track(cell, y, x, SPINES[net])
    rail(cell, -22.20, well=True)

    # vertical nets of the latch
    spine(cell, SPINES["wen"], -4.55, -13.40)
    spine(cell, SPINES["wenb"], -11.90, -20.81)
    spine(cell, SPINES["wend"], -11.90, -20.40)
    spine(cell, SPINES["d_n"], -4.96, -21.22)
    spine(cell, SPINES["dl"], -5.37, -18.61)
    spine(cell, SPINES["dx"], -16.77, -21.63)
    for net, ys in (("wenb", (-14.85, -13.81, -15.95)), ("wend", (-14.85, -16.36)), ("d_n", (-15.95, -18.61)), ("dx", (-19.02,))):
        for y in ys:
            via2(cell, SPINES[net], y)


def sense(cell):
    """mk_sense below the write latch: StrongARM latch, then the set-reset latch and the output driver."""
    top = -LATCH_BOTTOM

    # the vss edge reaches the sense amplifier's vss column
    box(cell, METAL2, -1.70, top + 0.10, -0.83, top + 0.30)
    via1(cell, -1.55, top + 0.20)
    rail_tap(cell, SPINES["vdd"], top)

    # reset and pmos latch, one strip mirrored about the axis, so out_bl and out_blb load alike
    box(cell, NWELL, -HALF_WIDTH, -26.60, HALF_WIDTH, top)
    reset, latch = (0.13, 0.30, 0.14), (0.20, 0.40)
    places = strip(cell, -1.30, -23.20, ["vdd", reset, "out_bl", latch, "vdd", latch, "out_blb", reset, "vdd"], pmos=True)
    for x in places[0:9:4]:
        box(cell, METAL1, x - 0.105, -23.20, x + 0.105, top - 0.20)
    stub(cell, places[2], -23.20, -22.75)
    stub(cell, places[6], -23.20, -22.75)
    box(cell, METAL2, -0.88, -22.85, -0.14, -22.65)
    box(cell, METAL2, 0.14, -22.85, 0.88, -22.65)
    for x, to in zip(places[1::2], (-25.00, -24.10, -24.51, -25.00)):
        gate(cell, x, 0.20 if abs(x) < 0.5 else 0.13, -23.20, 0.40 if abs(x) < 0.5 else 0.30, -1, to)
    box(cell, METAL2, -0.44, -24.20, 0.64, -24.00)
    box(cell, METAL2, -0.64, -24.61, 0.44, -24.41)
    box(cell, METAL2, -HALF_WIDTH, -25.10, HALF_WIDTH, -24.90)

    # x1 and x2 resets
    places = strip(cell, -0.72, -25.89, ["x1", reset, "vdd", reset, "x2"], pmos=True)
    for x in places[1::2]:
        gate(cell, x, 0.13, -25.89, 0.30, 1, -25.00)
    stub(cell, places[2], -25.89, -26.30)
    track(cell, -26.30, places[2], SPINES["vdd"])

    # nmos latch, two strips mirrored about the axis; x1 and x2 go down the sides to the input pair
    left = strip(cell, -1.10, -27.80, ["x1", (0.20, 0.60), "out_bl"])
    right = strip(cell, 0.22, -27.80, ["out_blb", (0.20, 0.60), "x2"])
    for side, outer, inner, gate_x, to in ((-1, left[0], left[2], left[1], -28.78), (1, right[2], right[0], right[1], -29.19)):
        stub(cell, inner, -27.80, -27.24)
        box(cell, METAL1, min(side * 1.305, side * 0.405), -26.90, max(side * 1.305, side * 0.405), -26.64)
        box(cell, METAL1, min(side * 1.305, outer), -27.93, max(side * 1.305, outer), -26.64)
        box(cell, METAL1, side * 0.57 - 0.105, -26.77, side * 0.57 + 0.105, -25.89)
        gate(cell, gate_x, 0.20, -27.80, 0.60, -1, to)
    box(cell, METAL2, -0.86, -27.34, -0.12, -27.14)
    box(cell, METAL2, 0.12, -27.34, 0.86, -27.14)
    box(cell, METAL2, -0.81, -28.88, 0.64, -28.68)
    box(cell, METAL2, -0.64, -29.29, 0.81, -29.09)
    box(cell, METAL1, -1.305, -32.095, -1.095, -26.64)
    box(cell, METAL1, 1.095, -32.505, 1.305, -26.64)

    # input pair, a cross-quad of 0.8 um fingers: bl drives the upper left and lower right fingers, blb the
    # others, so both share one centroid. Dummy gates on field oxide at the row ends give the outer fingers
    # the same poly neighbours as the inner ones; they are left unconnected because a dummy device there
    # would need its own contacted diffusion, which the pitch has no room for.
    finger = (0.30, 0.80, 0.17)
    upper = strip(cell, -0.95, -30.72, ["x1", finger, "tail", finger, "x2"])
    lower = strip(cell, -0.95, -33.00, ["x2", finger, "tail", finger, "x1"])
    for yc in (-30.72, -33.00):
        pair(cell, GATPOLY, 1.02, yc - 0.58, 1.32, yc + 0.58)
    gate(cell, upper[1], 0.30, -30.72, 0.80, 1, -29.66)
    gate(cell, upper[3], 0.30, -30.72, 0.80, 1, -29.66)
    pair(cell, METAL2, 0.25, -29.76, BITLINE_X + 0.15, -29.56)
    for x in (BITLINE_X, -BITLINE_X):
        via2(cell, x, -29.66)
    box(cell, METAL1, -1.305, -31.58, -0.695, -31.32)
    box(cell, METAL1, 0.695, -31.58, 1.305, -31.32)
    box(cell, METAL1, upper[0] - 0.105, -31.58, upper[0] + 0.105, -30.72)
    box(cell, METAL1, upper[4] - 0.105, -31.58, upper[4] + 0.105, -30.72)
    stub(cell, lower[4], -33.00, -31.95)
    box(cell, METAL2, -1.35, -32.05, 0.95, -31.85)
    via1(cell, -1.20, -31.95)
    stub(cell, lower[0], -33.00, -32.36)
    box(cell, METAL2, -0.95, -32.46, 1.35, -32.26)
    via1(cell, 1.20, -32.36)
    gate(cell, lower[1], 0.30, -33.00, 0.80, -1, -34.08)
    gate(cell, lower[3], 0.30, -33.00, 0.80, -1, -34.49)
    box(cell, METAL2, -0.55, -34.18, BITLINE_X + 0.15, -33.98)
    box(cell, METAL2, -BITLINE_X - 0.15, -34.59, 0.55, -34.39)
    via2(cell, BITLINE_X, -34.08)
    via2(cell, -BITLINE_X, -34.49)

    # tail, two halves about the axis
    box(cell, METAL1, -0.105, -35.50, 0.105, -30.72)
    places = strip(cell, -0.66, -35.50, ["vss", (0.13, 0.50), "tail", (0.13, 0.50), "vss"])
    for x in places[1::2]:
        gate(cell, x, 0.13, -35.50, 0.50, -1, -36.40)
    stub(cell, places[0], -35.50, -34.96)
    stub(cell, places[4], -35.50, -34.96)
    box(cell, METAL2, -1.13, -35.06, 0.66, -34.86)
    box(cell, METAL2, -HALF_WIDTH, -36.50, HALF_WIDTH, -36.30)
    label(cell, METAL2, "sae", -HALF_WIDTH + 0.15, -36.40)
    rail(cell, -36.95)
    rail_tap(cell, SPINES["vss"], -36.95)
    box(cell, METAL1, -HALF_WIDTH, -45.30, -1.40, -36.95)

    # set-reset latch: nmos over pmos on shared gates
    nand = (0.13, 0.40)
    places = strip(cell, -1.17, -38.00, ["hold", nand, "ns1", nand, "vss", nand, "nr1", nand, "hold_n"])
    for x in (places[2], places[6]):
        box(cell, METAL1, x - 0.105, -38.13, x + 0.105, -37.69)
    box(cell, METAL1, -0.105, -38.00, 0.105, -36.95)
    stub(cell, places[0], -38.00, -37.50)
    box(cell, METAL2, -1.37, -37.60, -0.63, -37.40)
    stub(cell, places[8], -38.00, -37.50)
    box(cell, METAL2, -0.15, -37.60, 1.17, -37.40)
    box(cell, NWELL, -HALF_WIDTH, -43.40, HALF_WIDTH, -38.60)
    pull = (0.13, 0.30)
    lower = strip(cell, -1.17, -40.30, ["vdd", pull, "hold", pull, "vdd", pull, "hold_n", pull, "vdd"], pmos=True)
    for x, to, net in zip(places[1::2], (-38.95, -39.36, -39.77, -38.95), ("out_bl", "hold_n", "hold", "out_blb")):
        box(cell, GATPOLY, x - 0.065, -40.30, x + 0.065, -38.00)
        box(cell, GATPOLY, x - 0.15, -38.65, x + 0.15, -38.35)
        contact(cell, x, -38.50)
        stub(cell, x, -38.45, to)
    box(cell, METAL2, -1.10, -39.05, -0.34, -38.85)
    box(cell, METAL2, 0.34, -39.05, 1.10, -38.85)
    box(cell, METAL2, -0.405, -39.46, 0.35, -39.26)
    box(cell, METAL2, -1.13, -39.87, 0.405, -39.67)
    for x in lower[0:9:4]:
        box(cell, METAL1, x - 0.105, -41.45, x + 0.105, -40.30)
    stub(cell, lower[2], -40.30, -40.90)
    box(cell, METAL2, -1.13, -41.00, -0.36, -40.80)
    stub(cell, lower[6], -40.30, -40.90)
    box(cell, METAL2, -0.15, -41.00, 0.66, -40.80)
    rail(cell, -41.45, well=True)
    rail_tap(cell, SPINES["vdd"], -41.45)

    # output driver
    places = strip(cell, 0.005, -42.60, ["vdd", (0.13, 0.80), "q"], pmos=True)
    box(cell, METAL1, places[0] - 0.105, -42.60, places[0] + 0.105, -41.45)
    box(cell, METAL1, places[2] - 0.105, -42.60, places[2] + 0.105, -41.83)
    box(cell, METAL1, places[2] - 0.105, -42.09, 1.205, -41.83)
    strip(cell, 0.005, -44.30, ["vss", (0.13, 0.40), "q"])
    box(cell, METAL1, places[0] - 0.105, -45.30, places[0] + 0.105, -44.30)
    box(cell, METAL1, places[2] - 0.105, -44.88, places[2] + 0.105, -44.30)
    box(cell, METAL1, places[2] - 0.105, -44.88, 1.205, -44.62)
    box(cell, METAL1, 0.995, -44.88, 1.205, -41.83)
    label(cell, METAL1, "q", 1.10, -43.40)
    x = places[1]
    box(cell, GATPOLY, x - 0.065, -44.30, x + 0.065, -42.60)
    box(cell, GATPOLY, x - 0.15, -43.37, x + 0.15, -43.07)
    contact(cell, x, -43.22)
    stub(cell, x, -43.17, -43.70)
    track(cell, -43.70, x, SPINES["hold_n"])
    rail(cell, -45.30)

    # vertical nets of the sense amplifier; bl and blb run on metal3 from the array to the same depth, with
    # mirrored neighbours, and cross only at the input pair, where each takes one track of its own
    pair(cell, METAL3, BITLINE_X - 0.10, -34.635, BITLINE_X + 0.10, -0.455)
    spine(cell, SPINES["out_bl"], -22.75, -38.95)
    spine(cell, SPINES["out_blb"], -22.75, -38.95)
    for y in (-24.51, -27.24, -29.19):
        via2(cell, SPINES["out_bl"], y)
    for y in (-24.10, -27.24, -28.78):
        via2(cell, SPINES["out_blb"], y)
    spine(cell, SPINES["sae"], -25.00, -36.40)
    spine(cell, SPINES["vdd"], top, -41.45)
    via2(cell, SPINES["vdd"], -26.30)
    spine(cell, SPINES["vss"], top + 0.20, -36.95)
    via2(cell, SPINES["vss"], -34.96)
    spine(cell, SPINES["hold"], -37.50, -40.90)
    via2(cell, SPINES["hold"], -39.77)
    spine(cell, SPINES["hold_n"], -37.50, -43.70)
    for y in (-39.36, -40.90):
        via2(cell, SPINES["hold_n"], y)


def main(path):
    library = gdstk.Library("modest_key", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("mk_column")
    cell = array(top)
    precharge(top)
    sense(top)
    library.add(cell, top)
    label(top, METAL1, "vdda", 0, CELL_HEIGHT)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mk_column.gds")
