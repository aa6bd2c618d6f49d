import os
import sys

import gdstk

OUT = "build/gds/vco_core.gds"
DEVICES = "build/gds/vco_core_devices.gds"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
KEEP = {ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, (36, 0), (129, 0), (67, 0), (126, 0),
        (28, 0), (111, 0), (128, 0), (51, 0), (52, 0)}

# KIT DEVICES
# Each device is the kit's PCell, drawn by KLayout once and read back here
# with its text, pin and substrate marker shapes dropped.


def kit_devices(variants):
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (kind, params) in variants.items():
        pcell = layout.create_cell(kind, "SG13_dev", params)
        cell = layout.create_cell(name)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) in KEEP:
                for shape in pcell.shapes(index).each():
                    if not shape.is_text():
                        cell.shapes(index).insert(shape)
    keep = [layout.cell(name).cell_index() for name in variants]
    for cell in list(layout.each_cell()):
        if cell.cell_index() not in keep:
            layout.delete_cell(cell.cell_index())
    layout.write(DEVICES)
    library = gdstk.read_gds(DEVICES)
    return {cell.name: cell for cell in library.cells}


def mos(kind, w, l, ng):
    return (f"{kind}_w{w}_l{l}_ng{ng}".replace(".", "p"),
            (kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}))


class Mos:
    """A placed kit transistor: strips and fingers in block coordinates."""

    def __init__(self, top, cells, kind, w, l, ng, x, y):
        name, _ = mos(kind, w, l, ng)
        top.add(gdstk.Reference(cells[name], (x, y)))
        self.x, self.y, self.l, self.ng = x, y, l, ng
        self.h = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3

    def strip(self, j):
        return self.x + j * self.pitch + 0.15

    def finger(self, j):
        x0 = self.x + j * self.pitch + 0.34
        return x0, x0 + self.l

    @property
    def top(self):
        return self.y + self.h


# DRAWING
class Block:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def wire(self, level, x0, y0, x1, y1, width=None):
        """A straight wire on a metal, centred on the given line."""
        half = (width or (0.16 if level == 1 else 0.2)) / 2
        if x0 == x1:
            self.box(METAL[level], x0 - half, min(y0, y1) - half, x1 + half, max(y0, y1) + half)
        else:
            self.box(METAL[level], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y1 + half)

    def via(self, level, x, y):
        """Via from metal level to level + 1, with end caps on both metals."""
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            # long enough for the 0.144 um2 minimum area, along the metal's direction
            along_x, along_y = {1: (0.145, 0.145), 3: (0.145, 0.25), 5: (0.145, 0.25)}.get(metal, (0.25, 0.145))
            self.box(METAL[metal], x - along_x, y - along_y, x + along_x, y + along_y)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def pad(self, x, y):
        """Via1 on a source or drain strip."""
        self.box(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(METAL[2], x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def poly_contact(self, x, y):
        """Gate contact on a poly pad, with a Metal1 pad large enough for Via1."""
        self.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - 0.18, y - 0.18, x + 0.18, y + 0.18)

    def gate_bar(self, device, side, bus_from=None, bus_to=None):
        """Poly bar joining every finger above or below the channel, contacted
        at each finger, with a Metal1 bus over it. Returns the bus centre."""
        first = sum(device.finger(0)) / 2
        last = sum(device.finger(device.ng - 1)) / 2
        x0 = min(device.finger(0)[0], first - 0.15)
        x1 = max(device.finger(device.ng - 1)[1], last + 0.15)
        if side == "top":
            y0 = device.top + 0.18
        else:
            y0 = device.y - 0.48
        self.box(GATPOLY, x0, y0, x1, y0 + 0.3)
        centre = y0 + 0.15
        for j in range(device.ng):
            a, b = device.finger(j)
            xc = (a + b) / 2
            self.box(CONT, xc - 0.08, centre - 0.08, xc + 0.08, centre + 0.08)
        left = min(x0, bus_from) if bus_from is not None else x0
        right = max(x1, bus_to) if bus_to is not None else x1
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = middle - 0.25, middle + 0.25
        self.box(METAL1, left, centre - 0.13, right, centre + 0.13)
        return centre

    def label(self, level, text, x, y, size=0.2):
        self.box(PIN[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cell.add(gdstk.Label(text, (x, y), layer=LABEL[level][0], texttype=LABEL[level][1]))


# FLOORPLAN
# Ring rows, bottom to top: vss rail with substrate ties, NMOS starving
# devices, ring NMOS, the gap with the en, ring and enb tracks, ring PMOS,
# PMOS starving devices, vdd rail with well ties. The DAC, floor and V-to-I
# sit below the vss rail.
PITCH = 9.0           # ring column pitch
STAGE_COLUMNS = [0, 1, 3, 5, 6]
DIODE_COLUMNS = [2, 4]
MISC_COLUMN = 7
LEFT, RIGHT = -8.0, 8 * PITCH + 1.0
Y_VSS, Y_NS, Y_NI, Y_PI, Y_PS, Y_VDD = 0.0, 1.6, 3.5, 8.4, 13.3, 16.0
# The ring track keeps 0.8 um from the en and enb tracks, which otherwise add
# several fF to every ring node.
Y_ENB, Y_RING, Y_EN = 5.9, 6.9, 7.9
Y_RETURN = 9.0                # r5 back to the first stage, clear of the capacitor plates
Y_NST = Y_NS + 1 + 0.33       # nst bus over the NMOS starving gates
Y_SUM = Y_PS - 0.33           # sum bus under the PMOS starving gates
TOP = Y_VDD + 1.6

# lower section
Y_UNIT = -1.7                 # DAC units, gates below
Y_TRACK = {"d0": -3.1, "d1": -3.6, "d2": -4.1, "d3": -4.6}
Y_SW = -6.5                   # band switches and floor mirror
Y_SUMSW = Y_SW + 0.8
Y_VSS2 = -7.8                 # second vss rail, top at -7.3
Y_EN2, Y_ENB2, Y_VCTRL = -8.3, -8.8, -9.3
Y_LOW = -10.3                 # top of the V-to-I and the pulls, gates above
Y_VI_TRACK, Y_SUM2 = -10.6, -11.1
Y_RES = -15.0                 # degeneration resistor, along x
Y_VSS3 = -17.0
BOTTOM = Y_VSS3 - 0.6
X_EN, X_ENB, X_SUM = -4.0, -4.8, -5.6

# common-centroid order of the DAC units (D is the diode); dummies at both ends
UNIT_ORDER = "3231323D03231323"
UNIT_PITCH = 4.0


def variants():
    kinds = [mos("pmos", 16, 0.5, 8), mos("pmos", 8, 0.5, 4), mos("pmos", 2, 0.5, 1),
             mos("pmos", 8, 0.13, 2), mos("pmos", 0.5, 0.13, 1), mos("pmos", 1, 0.13, 1),
             mos("nmos", 4, 0.13, 2), mos("nmos", 4, 0.5, 4), mos("nmos", 2, 0.5, 2),
             mos("nmos", 1, 0.5, 1), mos("nmos", 0.5, 0.13, 1), mos("nmos", 2, 1, 2),
             mos("nmos", 1, 0.13, 1), mos("nmos", 2, 0.13, 2), mos("nmos", 4, 0.13, 4),
             mos("nmos", 8, 0.13, 8), mos("nmos", 4, 1, 4), mos("nmos", 10, 1, 10),
             mos("nmos", 4, 1, 1), mos("nmos", 2, 0.13, 1)]
    table = dict(kinds)
    table["cap_cmim"] = ("cmim", {"w": "2.5u", "l": "2.5u"})
    table["res_rppd"] = ("rppd", {"w": "0.5u", "l": "68u", "b": 0})
    return table


def rails(b, y, ntap=False):
    """A 0.6 um supply rail on Metal1 and Metal2 over a row of well or substrate ties."""
    b.box(METAL1, LEFT, y, RIGHT, y + 0.6)
    b.box(METAL[2], LEFT, y, RIGHT, y + 0.6)
    b.box(ACTIV, LEFT + 0.3, y + 0.1, RIGHT - 0.3, y + 0.5)
    if not ntap:
        b.box(PSD, LEFT + 0.1, y - 0.1, RIGHT - 0.1, y + 0.7)
    x = LEFT + 0.5
    while x < RIGHT - 0.5:
        b.box(CONT, x - 0.08, y + 0.22, x + 0.08, y + 0.38)
        x += 0.5
    x = LEFT + 1.0
    while x < RIGHT - 1.0:
        b.box(VIA[1], x - 0.095, y + 0.205, x + 0.095, y + 0.395)
        x += 2.0


def to_rail(b, x, y, rail_y):
    """A source strip to a supply rail's Metal2 through Via1, Via2 and a Metal3 line."""
    b.pad(x, y)
    b.via(2, x, y)
    b.wire(3, x, y, x, rail_y + 0.3)
    b.via(2, x, rail_y + 0.3)


def inverter(b, cells, x, pmos_w, nmos_w, y_n):
    """A ring-style inverter: PMOS over the gap, NMOS under it, one poly per finger
    across the gap and the gate contact at the left."""
    ng = 2 if pmos_w > 4 else 1
    p = Mos(b.cell, cells, "pmos", pmos_w, 0.13, ng, x, Y_PI)
    n = Mos(b.cell, cells, "nmos", nmos_w, 0.13, ng, x, y_n)
    for j in range(ng):
        a, c = p.finger(j)
        b.box(GATPOLY, a, n.top, c, Y_PI)
    b.box(GATPOLY, x - 0.62, Y_RING - 0.15, p.finger(ng - 1)[1], Y_RING + 0.15)
    b.poly_contact(x - 0.47, Y_RING)
    out = p.strip(1)
    b.box(METAL1, out - 0.08, n.top, out + 0.08, Y_PI)
    return p, n


def stop_device(b, cells, kind, x, w, gate_y, drain_to):
    """A single-finger pull on a ring node: gate contact at the left on the en or
    enb track, drain strip carried to drain_to, source to its rail."""
    if kind == "pmos":
        d = Mos(b.cell, cells, "pmos", w, 0.13, 1, x, Y_PI + 0.2)
        a, c = d.finger(0)
        b.box(GATPOLY, a, gate_y - 0.15, c, d.y)
        to_rail(b, d.strip(0), d.y + w / 2, Y_VDD)
    else:
        d = Mos(b.cell, cells, "nmos", w, 0.13, 1, x, Y_NI + 1.3)
        a, c = d.finger(0)
        b.box(GATPOLY, a, d.top, c, gate_y + 0.15)
        to_rail(b, d.strip(0), d.y + w / 2, Y_VSS)
    b.box(GATPOLY, x - 0.6, gate_y - 0.15, c, gate_y + 0.15)
    b.poly_contact(x - 0.45, gate_y)
    b.via(1, x - 0.45, gate_y)
    drain = d.strip(1)
    b.box(METAL1, drain - 0.08, min(drain_to, d.y), drain + 0.08, max(drain_to, d.top))
    return d


def ring(b, cells):
    # rails and well
    rails(b, Y_VSS)
    rails(b, Y_VDD, ntap=True)
    b.box(NWELL, LEFT, Y_PI - 0.31, RIGHT, Y_VDD + 0.9)
    b.box(PSD, LEFT + 0.1, Y_PI - 0.3, RIGHT - 0.1, Y_PS + 2.3)

    # tracks across the row
    b.wire(2, LEFT, Y_EN, MISC_COLUMN * PITCH + 2.53, Y_EN)
    b.wire(2, X_ENB, Y_ENB, MISC_COLUMN * PITCH + 3.8, Y_ENB)

    # starving arrays with dummies
    first = -1.6
    last = 7 * PITCH - 1.0
    for x in (first, last):
        dp = Mos(b.cell, cells, "pmos", 2, 0.5, 1, x, Y_PS)
        b.box(METAL1, dp.strip(0) - 0.08, dp.top, dp.strip(1) + 0.08, Y_VDD + 0.1)
        b.box(GATPOLY, dp.finger(0)[0] - 0.1, dp.top + 0.1, dp.finger(0)[1] + 0.1, dp.top + 0.5)
        b.box(CONT, sum(dp.finger(0)) / 2 - 0.08, dp.top + 0.25, sum(dp.finger(0)) / 2 + 0.08, dp.top + 0.41)
        dn = Mos(b.cell, cells, "nmos", 1, 0.5, 1, x, Y_NS)
        b.box(METAL1, dn.strip(0) - 0.08, Y_VSS + 0.5, dn.strip(1) + 0.08, dn.y)
        b.box(GATPOLY, dn.finger(0)[0] - 0.1, dn.y - 0.5, dn.finger(0)[1] + 0.1, dn.y - 0.1)
        b.box(CONT, sum(dn.finger(0)) / 2 - 0.08, dn.y - 0.41, sum(dn.finger(0)) / 2 + 0.08, dn.y - 0.25)

    sum_bus = (0.2, 6 * PITCH + 7.2)
    nst_bus = (0.2, 6 * PITCH + 4.0)
    b.box(METAL1, X_SUM - 0.15, Y_SUM - 0.13, sum_bus[1], Y_SUM + 0.13)
    b.box(METAL1, nst_bus[0], Y_NST - 0.13, nst_bus[1], Y_NST + 0.13)
    b.stack(X_SUM, Y_SUM, 1, 3)

    # stages
    stops = {1: "pmos", 2: "nmos", 3: "pmos", 4: "nmos", 5: "nmos"}
    caps = []
    for k, column in enumerate(STAGE_COLUMNS, start=1):
        x = column * PITCH
        ps = Mos(b.cell, cells, "pmos", 16, 0.5, 8, x, Y_PS)
        b.gate_bar(ps, "bottom")
        for j in range(0, 9, 2):
            s = ps.strip(j)
            b.box(METAL1, s - 0.08, ps.top, s + 0.08, Y_VDD)
        for j in range(1, 9, 2):
            b.pad(ps.strip(j), Y_PS + 0.2)
        b.wire(2, x + 0.05, Y_PS + 0.2, ps.strip(7) + 0.15, Y_PS + 0.2)

        pi, ni = inverter(b, cells, x, 8, 4, Y_NI)
        for j in (0, 2):
            b.pad(pi.strip(j), pi.top - 0.2)
            b.wire(2, pi.strip(j), pi.top - 0.3, pi.strip(j), Y_PS + 0.2)
            b.pad(ni.strip(j), ni.y + 0.2)
            b.wire(2, ni.strip(j), Y_NS + 0.8, ni.strip(j), ni.y + 0.3)

        ns = Mos(b.cell, cells, "nmos", 4, 0.5, 4, x, Y_NS)
        b.gate_bar(ns, "top")
        for j in range(0, 5, 2):
            s = ns.strip(j)
            b.box(METAL1, s - 0.08, Y_VSS + 0.5, s + 0.08, ns.y)
        for j in (1, 3):
            b.pad(ns.strip(j), Y_NS + 0.8)
        b.wire(2, x + 0.05, Y_NS + 0.8, ns.strip(3) + 0.15, Y_NS + 0.8)

        # output: ring track, stop pull and capacitor
        out = pi.strip(1)
        b.pad(out, Y_RING)
        nxt = (STAGE_COLUMNS[k] if k < 5 else MISC_COLUMN) * PITCH
        b.wire(2, out - 0.1, Y_RING, nxt - 0.47, Y_RING)
        if stops[k] == "pmos":
            stop_device(b, cells, "pmos", x + 2.2, 0.5, Y_EN, Y_RING - 0.145)
        else:
            stop_device(b, cells, "nmos", x + 2.2, 0.5, Y_ENB, Y_RING + 0.145)
        b.pad(x + 2.86, Y_RING)
        b.cell.add(gdstk.Label(f"r{k}", (x + 3.6, Y_RING), layer=LABEL[2][0], texttype=LABEL[2][1]))
        b.stack(x + 4.5, Y_RING, 2, 5)
        b.cell.add(gdstk.Reference(cells["cap_cmim"], (x + 4.9, 5.2)))
        caps.append(x + 4.9)
        b.via(1, x - 0.47, Y_RING)

    # r5 back to the first stage on Metal4
    x5 = STAGE_COLUMNS[-1] * PITCH + 4.5
    b.wire(4, x5, Y_RETURN, x5, Y_RING)
    b.wire(4, -0.47, Y_RETURN, x5, Y_RETURN)
    b.wire(4, -0.47, Y_RETURN, -0.47, Y_RING)
    b.stack(-0.47, Y_RING, 2, 4)

    # capacitor top plates to vss on TopMetal1 at the right end
    b.box(TOPMETAL1, caps[0], 5.6, MISC_COLUMN * PITCH + 7.5, 7.3)
    xv = MISC_COLUMN * PITCH + 6.6
    b.box(TOPVIA1, xv - 0.21, 6.24, xv + 0.21, 6.66)
    b.box(METAL[5], xv - 0.4, 6.05, xv + 0.4, 6.85)
    b.stack(xv, 6.45, 2, 5)
    b.wire(3, xv, Y_VSS + 0.3, xv, 6.45)
    b.via(2, xv, Y_VSS + 0.3)

    # diode columns: halves of the summing diode, its NMOS copy and the NMOS diode
    for column, order in ((2, ("sum", "nst")), (4, ("nst", "sum"))):
        x = column * PITCH
        for offset, net in zip((0.0, 4.4), order):
            d = Mos(b.cell, cells, "pmos", 8, 0.5, 4, x + offset, Y_PS)
            b.gate_bar(d, "bottom")
            for j in range(0, 5, 2):
                s = d.strip(j)
                b.box(METAL1, s - 0.08, d.top, s + 0.08, Y_VDD)
            for j in (1, 3):
                b.pad(d.strip(j), Y_PS + 0.2)
            b.wire(2, d.strip(1) - 0.15, Y_PS + 0.2, d.strip(3) + 0.15, Y_PS + 0.2)
            if net == "sum":
                b.wire(2, d.strip(1), Y_SUM - 0.1, d.strip(1), Y_PS + 0.2)
                b.via(1, d.strip(1), Y_SUM)
            else:
                b.via(2, d.strip(1), Y_PS + 0.2)
                b.wire(3, d.strip(1), Y_NST, d.strip(1), Y_PS + 0.2)
                b.stack(d.strip(1), Y_NST, 1, 3)
        nd = Mos(b.cell, cells, "nmos", 2, 0.5, 2, x + (0.0 if column == 2 else 4.4), Y_NS)
        b.gate_bar(nd, "top")
        for j in (0, 2):
            s = nd.strip(j)
            b.box(METAL1, s - 0.08, Y_VSS + 0.5, s + 0.08, nd.y)
        b.box(METAL1, nd.strip(1) - 0.08, nd.top, nd.strip(1) + 0.08, Y_NST)

    # nst pull-down in the first diode column, sum pull-up in the second
    stop_device(b, cells, "nmos", 2 * PITCH + 2.2, 0.5, Y_ENB, Y_NST)
    stop_device(b, cells, "pmos", 4 * PITCH + 2.2, 1, Y_EN, Y_SUM)

    # tap inverter and enable inverter
    x = MISC_COLUMN * PITCH
    tp, tn = inverter(b, cells, x, 1, 0.5, Y_NI + 1.5)
    to_rail(b, tp.strip(0), tp.y + 0.5, Y_VDD)
    to_rail(b, tn.strip(0), tn.y + 0.25, Y_VSS)
    b.via(1, x - 0.47, Y_RING)
    b.pad(tp.strip(1), Y_RING)
    b.via(2, tp.strip(1), Y_RING)
    b.wire(3, tp.strip(1), Y_RING, tp.strip(1), TOP)
    b.label(3, "vco_out", tp.strip(1), TOP - 0.2)

    ep, en = inverter(b, cells, x + 3.0, 1, 0.5, Y_NI + 1.5)
    to_rail(b, ep.strip(0), ep.y + 0.5, Y_VDD)
    to_rail(b, en.strip(0), en.y + 0.25, Y_VSS)
    b.box(METAL1, x + 3.0 - 0.65, Y_RING, x + 3.0 - 0.29, Y_EN + 0.18)
    b.via(1, x + 3.0 - 0.47, Y_EN)
    b.pad(ep.strip(1), Y_ENB)

    # en and enb down to the lower section, sum trunk
    b.via(2, X_EN, Y_EN)
    b.via(2, X_ENB, Y_ENB)

    b.label(2, "en", LEFT + 0.3, Y_EN)
    b.label(2, "vdd", LEFT + 0.3, Y_VDD + 0.3)
    b.label(2, "vss", LEFT + 0.3, Y_VSS + 0.3)


def pull(b, cells, x, drain_net_y=None):
    """A 0.5 um pull-down in the lower section, gate on the enb track."""
    d = Mos(b.cell, cells, "nmos", 0.5, 0.13, 1, x, Y_LOW - 0.5)
    centre = b.gate_bar(d, "top")
    gx = sum(d.finger(0)) / 2
    b.box(METAL1, gx - 0.18, centre, gx + 0.18, Y_ENB2)
    b.via(1, gx, Y_ENB2)
    # the source via sits left of the device, clear of the drain's
    b.box(METAL1, x - 0.45, d.y, d.strip(0) + 0.08, d.top)
    to_rail(b, x - 0.3, d.y + 0.25, Y_VSS2)
    return d


def lower(b, cells):
    rails(b, Y_VSS2)
    rails(b, Y_VSS3)

    # DAC units in common-centroid order, dummies at both ends
    drains = {"D": "vco_unit", "0": "d0", "1": "d1", "2": "d2", "3": "d3"}
    # The diode's drain meets the gate bus directly. A vco_unit track beside
    # the DAC tracks coupled about 10 fF from d0, and every code that turned
    # bit 0 off then pulled the unit gates down for longer than a slot.
    units = []
    for i in range(18):
        x = 1.0 + i * UNIT_PITCH
        u = Mos(b.cell, cells, "nmos", 2, 1, 2, x, Y_UNIT)
        b.gate_bar(u, "bottom")
        for j in (0, 2):
            b.box(METAL1, u.strip(j) - 0.08, u.top, u.strip(j) + 0.08, Y_VSS + 0.1)
        if i in (0, 17):
            b.box(METAL1, u.strip(0) - 0.08, Y_UNIT - 0.46, u.strip(2) + 0.08, Y_UNIT)
            b.box(METAL1, u.strip(1) - 0.08, u.top, u.strip(1) + 0.08, Y_VSS + 0.1)
            continue
        net = drains[UNIT_ORDER[i - 1]]
        d = u.strip(1)
        units.append(u)
        if net == "vco_unit":
            b.box(METAL1, d - 0.08, Y_UNIT - 0.2, d + 0.08, Y_UNIT)
            continue
        b.pad(d, Y_UNIT + 0.5)
        b.via(2, d, Y_UNIT + 0.5)
        b.wire(3, d, Y_TRACK[net], d, Y_UNIT + 0.5)
        b.via(2, d, Y_TRACK[net])
    b.box(METAL1, units[0].finger(0)[0], Y_UNIT - 0.46, units[-1].finger(1)[1], Y_UNIT - 0.2)
    for net, y in Y_TRACK.items():
        b.wire(2, 1.0, y, 69.0, y)

    # band switches, drains on sum, sources on the DAC tracks
    switches = [(1, 1, 1.0), (2, 2, 3.0), (4, 4, 5.5), (8, 8, 9.5)]
    for bit, (w, ng, x) in enumerate(switches):
        sw = Mos(b.cell, cells, "nmos", w, 0.13, ng, x, Y_SW)
        centre = b.gate_bar(sw, "bottom")
        track = Y_TRACK[f"d{bit}"]
        for j in range(0, ng + 1, 2):
            s = sw.strip(j)
            b.box(METAL1, s - 0.08, sw.top, s + 0.08, track)
            b.pad(s, track)
        for j in range(1, ng + 1, 2):
            b.pad(sw.strip(j), Y_SUMSW)
        gx = (sw.finger(0)[0] + sw.finger(ng - 1)[1]) / 2
        b.stack(gx, centre, 1, 3)
        b.wire(3, gx, BOTTOM, gx, centre)
        b.label(3, f"band{bit}", gx, BOTTOM + 0.2)

    # floor mirror, gates above
    floor = Mos(b.cell, cells, "nmos", 10, 1, 10, 16.0, Y_SW)
    diode = Mos(b.cell, cells, "nmos", 4, 1, 4, 31.0, Y_SW)
    centre = b.gate_bar(floor, "top", bus_to=diode.finger(3)[1])
    b.gate_bar(diode, "top")
    for device in (floor, diode):
        for j in range(0, device.ng + 1, 2):
            s = device.strip(j)
            b.box(METAL1, s - 0.08, Y_VSS2 + 0.5, s + 0.08, device.y)
        for j in range(1, device.ng + 1, 2):
            b.pad(device.strip(j), Y_SUMSW)
    b.wire(2, X_SUM, Y_SUMSW, floor.strip(9) + 0.15, Y_SUMSW)
    b.wire(2, diode.strip(1) - 0.15, Y_SUMSW, diode.strip(3) + 0.15, Y_SUMSW)
    b.wire(2, diode.strip(1), Y_SUMSW, diode.strip(1), centre + 0.1)
    b.via(1, diode.strip(1), centre)
    x_floor = 34.16
    b.stack(x_floor, centre, 1, 3)
    b.wire(3, x_floor, BOTTOM, x_floor, centre)
    b.label(3, "vco_floor", x_floor, BOTTOM + 0.2)

    # trunks from the ring: sum, en and enb
    b.wire(3, X_SUM, Y_SUM2, X_SUM, Y_SUM)
    b.via(2, X_SUM, Y_SUMSW)
    b.via(2, X_SUM, Y_SUM2)
    b.wire(3, X_EN, Y_EN2, X_EN, Y_EN)
    b.via(2, X_EN, Y_EN2)
    b.wire(3, X_ENB, Y_ENB2, X_ENB, Y_ENB)
    b.via(2, X_ENB, Y_ENB2)
    b.wire(2, X_EN, Y_EN2, 64.6, Y_EN2)
    b.wire(2, X_ENB, Y_ENB2, 41.3, Y_ENB2)

    # pulls on vco_floor and vco_unit
    foff = pull(b, cells, 33.5)
    b.pad(foff.strip(1), foff.y + 0.25)
    b.via(2, foff.strip(1), foff.y + 0.25)
    uoff = pull(b, cells, 40.5)
    b.pad(uoff.strip(1), uoff.y + 0.25)
    b.via(2, uoff.strip(1), uoff.y + 0.25)
    b.wire(3, uoff.strip(1), BOTTOM, uoff.strip(1), Y_UNIT - 0.33)
    b.stack(uoff.strip(1), Y_UNIT - 0.33, 1, 3)
    b.label(3, "vco_unit", uoff.strip(1), BOTTOM + 0.2)

    # V-to-I: input device, series switch and degeneration
    vi = Mos(b.cell, cells, "nmos", 4, 1, 1, 68.75, Y_LOW - 4)
    centre = b.gate_bar(vi, "top")
    gx = sum(vi.finger(0)) / 2
    b.box(METAL1, gx - 0.18, centre, gx + 0.18, Y_VCTRL + 0.1)
    b.via(1, gx, Y_VCTRL)
    b.wire(2, LEFT, Y_VCTRL, gx + 0.15, Y_VCTRL)
    b.label(2, "vctrl", LEFT + 0.3, Y_VCTRL)
    sw = Mos(b.cell, cells, "nmos", 2, 0.13, 1, 64.0, Y_LOW - 2)
    centre = b.gate_bar(sw, "top")
    gx = sum(sw.finger(0)) / 2
    b.box(METAL1, gx - 0.18, centre, gx + 0.18, Y_EN2 + 0.1)
    b.via(1, gx, Y_EN2)
    b.pad(vi.strip(0), Y_VI_TRACK)
    b.pad(sw.strip(0), Y_VI_TRACK)
    b.wire(2, sw.strip(0), Y_VI_TRACK, vi.strip(0), Y_VI_TRACK)
    b.pad(sw.strip(1), Y_SUM2)
    b.wire(2, X_SUM, Y_SUM2, sw.strip(1) + 0.1, Y_SUM2)
    b.cell.add(gdstk.Reference(cells["res_rppd"], (2.0, Y_RES), rotation=-1.5707963267948966))
    b.box(METAL1, vi.strip(1) - 0.08, Y_RES - 0.2, vi.strip(1) + 0.08, vi.y)
    b.box(METAL1, 1.6, Y_VSS3 + 0.5, 1.84, Y_RES - 0.2)

    # vss rails joined at both sides
    for x in (LEFT + 0.5, RIGHT - 0.5):
        b.wire(3, x, Y_VSS3 + 0.3, x, Y_VSS + 0.3)
        for y in (Y_VSS3, Y_VSS2, Y_VSS):
            b.via(2, x, y + 0.3)


def main():
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    cells = kit_devices(variants())
    library = gdstk.Library("vco_core")
    top = gdstk.Cell("vco_core")
    b = Block(top)
    ring(b, cells)
    lower(b, cells)
    top.flatten()
    library.add(top)
    library.write_gds(OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
