import math
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python/pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# Every cell is one band: an NMOS row at the bottom, a channel of Metal3 tracks (one a net) and a
# PMOS row mirrored above it. Each device takes its own columns, so its Metal2 straps (source,
# gate, drain) run straight to their tracks without meeting another device's.

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}

GAP = 0.6
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
TRACK_GAP = 0.6
STRAP = 0.2
VIA = 0.19
UNIT_WIDTH = 16.0


def um(value):
    return float(value.rstrip("u"))


class Band:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.columns = []
        self.x = 0.0
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.pcells[key]

    # the m cells of a device are drawn as few wide pieces, because every extracted piece is one
    # more PSP instance in every bench that simulates the extraction
    def device(self, kind, drain, gate, source, w, l, m=1):
        width, length = um(w) * m, um(l)
        pieces = math.ceil(width / UNIT_WIDTH - 1e-9)
        for _ in range(pieces):
            self.columns.append(("mos", kind, drain, gate, source, width / pieces, length, self.x))
            self.x += length + 0.68 + GAP

    def dummy(self, kind, w, l, m=1):
        rail = "vss" if kind == "n" else "vdd"
        self.device(kind, rail, rail, rail, w, l, m)

    def tap(self, kind):
        self.columns.append(("tap", kind, self.x))
        self.x += 0.6 + GAP

    def taps(self):
        self.tap("n")
        self.tap("p")

    # drawing
    def build(self, ports, packed=False):
        height_n = max([c[5] for c in self.columns if c[0] == "mos" and c[1] == "n"] + [1.0])
        height_p = max([c[5] for c in self.columns if c[0] == "mos" and c[1] == "p"] + [1.0])
        nets = []
        upper = {}
        for column in self.columns:
            names = column[2:5] if column[0] == "mos" else ("vss" if column[1] == "n" else "vdd",)
            for net in names:
                if net not in nets:
                    nets.append(net)
                upper.setdefault(net, []).append(column[1] == "p")

        # vss lowest and vdd highest, the rest ordered by their share of PMOS terminals and the
        # busiest nets nearest their own row, so most straps stay short
        nets.remove("vss")
        nets.remove("vdd")

        def rank(net):
            share = sum(upper[net]) / len(upper[net])
            return (share, len(upper[net]) if share >= 0.5 else -len(upper[net]))

        nets.sort(key=rank)
        if packed:
            rows = self.pack(nets, upper)
        else:
            rows = {net: i + 1 for i, net in enumerate(nets)}
        rows["vss"], rows["vdd"] = 0, max(rows.values()) + 1
        self.track_base = height_n + 1.2
        self.track_y = {net: self.track_base + row * TRACK_PITCH for net, row in rows.items()}
        channel_top = self.track_base + rows["vdd"] * TRACK_PITCH + 1.2
        nets = ["vss"] + nets + ["vdd"]
        self.pmos_edge = channel_top + height_p
        self.spans = {net: [] for net in nets}

        for column in self.columns:
            if column[0] == "mos":
                self.draw_mos(*column[1:])
            else:
                self.draw_tap_strap(*column[1:])

        right = self.x
        self.rails(right, height_n, height_p)
        self.tracks = {}
        for net, xs in self.spans.items():
            if xs:
                left_end, right_end = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.45)
                y = self.track_y[net]
                self.tracks[net] = (left_end, right_end)
                self.box("Metal3", left_end, y - TRACK_WIDTH / 2, right_end, y + TRACK_WIDTH / 2)
        for net in ports:
            self.label(net)

    def terminals(self, column):
        if column[0] == "tap":
            return [("vss" if column[1] == "n" else "vdd", column[2] + 0.3)]
        _, _, drain, gate, source, _, length, x = column
        return [(gate, x + 0.34 + length / 2), (drain, x + 0.15), (source, x + length + 0.68 - 0.15)]

    # Nets whose tracks don't overlap share a row: NMOS-side nets packed upward from vss, PMOS-side
    # nets downward from vdd. A short channel keeps the straps short, and with them the coupling
    # where a strap crosses the other nets' tracks.
    def pack(self, nets, upper):
        xs = {}
        for column in self.columns:
            for net, x in self.terminals(column):
                xs.setdefault(net, []).append(x)
        extent = {net: (min(xs[net]) - 0.15, max(max(xs[net]) + 0.15, min(xs[net]) + 0.45)) for net in nets}
        lower = [n for n in nets if sum(upper[n]) / len(upper[n]) < 0.5]
        higher = [n for n in nets if n not in lower]
        rows = {}
        for group, sign in ((lower, 1), (higher, -1)):
            ends = []
            for net in sorted(group, key=lambda n: extent[n][0]):
                left, right = extent[net]
                row = next((i for i, end in enumerate(ends) if end + TRACK_GAP <= left), len(ends))
                if row == len(ends):
                    ends.append(right)
                ends[row] = right
                rows[net] = sign * (row + 1)
            if sign == 1:
                low_rows = len(ends)
            else:
                high_rows = len(ends)
        for net in higher:
            rows[net] = low_rows + high_rows + 1 + rows[net]
        return rows

    def flip(self, kind, y):
        return y if kind == "n" else self.pmos_edge - y

    def strap(self, kind, net, x, y_from):
        y_to = self.track_y[net]
        low, high = sorted((self.flip(kind, y_from), y_to))
        self.box("Metal2", x - STRAP / 2, low - 0.145, x + STRAP / 2, high + 0.15)
        self.box("Via2", x - VIA / 2, y_to - VIA / 2, x + VIA / 2, y_to + VIA / 2)
        self.spans[net].append(x)

    def via1(self, kind, x, y):
        y = self.flip(kind, y)
        self.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def draw_mos(self, kind, drain, gate, source, width, length, x):
        name = "nmosHV" if kind == "n" else "pmosHV"
        device = self.pcell(name, w=f"{width:.3f}u", l=f"{length:.3f}u", ng=1)
        if kind == "n":
            transform = db.DCplxTrans(1, 0, False, x, 0)
        else:
            transform = db.DCplxTrans(1, 0, True, x, self.pmos_edge)
        self.cell.insert(db.DCellInstArray(device.cell_index(), transform))

        diffusion = length + 0.68
        centre = 0.34 + length / 2
        pad = max(length, 0.3)

        # gate contact below the channel, clear of the diffusion
        poly_low, poly_high = sorted((self.flip(kind, -0.57), self.flip(kind, -0.18)))
        self.box("GatPoly", x + centre - pad / 2, poly_low, x + centre + pad / 2, poly_high)
        contact = self.flip(kind, -0.42)
        self.box("Cont", x + centre - 0.08, contact - 0.08, x + centre + 0.08, contact + 0.08)
        metal_low, metal_high = sorted((self.flip(kind, -1.0), self.flip(kind, -0.29)))
        self.box("Metal1", x + centre - 0.145, metal_low, x + centre + 0.145, metal_high)
        self.via1(kind, x + centre, -0.855)
        self.strap(kind, gate, x + centre, -0.855)

        # source and drain from the diffusion's far end
        self.via1(kind, x + 0.15, width - 0.145)
        self.strap(kind, drain, x + 0.15, width - 0.145)
        self.via1(kind, x + diffusion - 0.15, width - 0.145)
        self.strap(kind, source, x + diffusion - 0.15, width - 0.145)

    def draw_tap_strap(self, kind, x):
        rail = "vss" if kind == "n" else "vdd"
        self.via1(kind, x + 0.3, -1.9)
        self.strap(kind, rail, x + 0.3, -1.9)

    def rails(self, right, height_n, height_p):
        left = -1.0
        length = right - left

        # substrate ties under the NMOS row, well ties over the PMOS row
        ptap = self.pcell("ptap1", w=f"{length:.2f}u", l="0.78u")
        self.cell.insert(db.DCellInstArray(ptap.cell_index(), db.DCplxTrans(1, 0, False, left, -2.29)))
        self.box("Metal1", left, -2.2, right, -1.6)
        ntap = self.pcell("ntap1", w=f"{length:.2f}u", l="1.0u")
        self.cell.insert(db.DCellInstArray(ntap.cell_index(), db.DCplxTrans(1, 0, False, left, self.flip("p", -1.4))))
        self.box("Metal1", left, self.flip("p", -2.2), right, self.flip("p", -1.6))

        # one well, one implant and one thick-oxide region, so no gaps between devices
        self.box("NWell", left - 0.8, self.flip("p", -3.2), right + 0.8, self.flip("p", height_p + 0.62))
        self.box("pSD", left + 0.5, self.flip("p", -1.0), right - 0.5, self.flip("p", height_p + 0.4))
        self.box("ThickGateOx", left - 1.2, -3.0, right + 1.2, self.flip("p", -3.6))

    def label(self, net):
        left_end, right_end = self.tracks[net]
        y = self.track_y[net]
        x = left_end + 0.15
        self.box("Metal3.pin", left_end, y - TRACK_WIDTH / 2, min(right_end, left_end + 1.0), y + TRACK_WIDTH / 2)
        for layer in ("Metal3.pin", "Metal3.text"):
            index = self.layout.layer(*LAYERS[layer])
            self.cell.shapes(index).insert(db.DText(net, db.DTrans(x, y)))


def inverter(band, output, data, wn, wp, l="0.45u"):
    band.device("n", output, data, "vss", wn, l)
    band.device("p", output, data, "vdd", wp, l)


def nand(band, output, inputs, wn, prefix):
    node = output
    for i, data in enumerate(inputs):
        below = "vss" if i == len(inputs) - 1 else f"{prefix}x{i + 1}"
        band.device("n", node, data, below, wn, "0.45u")
        node = below
    for data in inputs:
        band.device("p", output, data, "vdd", "8u", "0.45u")


def flip_flop(band, prefix, clock, clear, q, qb):
    n1, n2, n3, n4 = (f"{prefix}{i}" for i in range(1, 5))
    nand(band, n1, [n4, n2], "4u", prefix + "a")
    nand(band, n2, [n1, clock, clear], "6u", prefix + "b")
    nand(band, n3, [n2, clock, n4], "6u", prefix + "c")
    nand(band, n4, [n3, clear], "4u", prefix + "d")
    nand(band, q, [n2, qb], "4u", prefix + "e")
    nand(band, qb, [q, n3, clear], "6u", prefix + "f")


def pump(layout):
    band = Band(layout, "cp")
    band.taps()

    # reference and cascode gate lines
    band.device("n", "ib", "nbc", "ibs", "4u", "0.5u", 4)
    band.device("n", "ibs", "ib", "vss", "4u", "2u", 4)
    band.device("n", "pb1", "ib", "vss", "4u", "2u", 2)
    band.device("p", "pb1", "pb1", "vdd", "8u", "1u", 2)
    band.device("p", "nbc", "pb1", "vdd", "8u", "1u", 2)
    band.device("n", "nbc", "nbc", "vss", "1u", "3u")
    band.device("n", "pbc", "ib", "vss", "4u", "2u", 2)
    band.device("p", "pbc", "pbc", "vdd", "2u", "2u")
    band.tap("n")

    # DAC: the fixed and coded cells share one interdigitated row from the same ib line, with a
    # dummy at each end, so the code steps follow the fixed part across the gradient (units of
    # four cells, the two lowest bits as one unit each)
    units = {"0": (3, 4, "vdd"), "1": (1, 1, "c0"), "2": (1, 2, "c1"), "3": (1, 4, "c2"), "4": (2, 4, "c3")}
    band.dummy("n", "4u", "2u", 4)
    for code in interleave({k: v[0] for k, v in units.items()}):
        cells, switch = units[code][1:]
        band.device("n", f"d{code}s", "ib", "vss", "4u", "2u", cells)
        band.device("n", f"d{code}c", "nbc", f"d{code}s", "4u", "0.5u", cells)
        band.device("n", "pb", switch, f"d{code}c", "2u", "0.45u", cells)
    band.dummy("n", "4u", "2u", 4)
    band.tap("n")

    # PMOS mirror: the diode, the copy into nd and the up source in units of two cells, in one
    # mirror-symmetric row with a dummy at each end, because up against down rests on the copy
    # matching the up source
    band.tap("p")
    band.dummy("p", "8u", "1u", 2)
    pmos_units = {"pd": 10, "pb": 6, "up": 6}
    drains = {"pd": "pb", "pb": "nd", "up": "nup"}
    for group in mirrored(pmos_units):
        band.device("p", f"{group}s", "pb", "vdd", "8u", "1u", 2)
        band.device("p", drains[group], "pbc", f"{group}s", "8u", "0.5u", 2)
    band.dummy("p", "8u", "1u", 2)
    band.tap("p")

    # enable buffer and switch drives
    inverter(band, "enbi", "en", "1u", "2u")
    inverter(band, "eni", "enbi", "1u", "2u")
    band.device("n", "gpo", "up", "gpox", "2u", "0.45u")
    band.device("n", "gpox", "eni", "vss", "2u", "0.45u")
    band.device("p", "gpo", "up", "vdd", "2u", "0.45u")
    band.device("p", "gpo", "eni", "vdd", "2u", "0.45u")
    band.device("n", "gpd", "upb", "vss", "1u", "0.45u")
    band.device("n", "gpd", "enbi", "vss", "1u", "0.45u")
    band.device("p", "gpdx", "upb", "vdd", "4u", "0.45u")
    band.device("p", "gpd", "enbi", "gpdx", "4u", "0.45u")
    band.device("n", "gno", "dnb", "vss", "1u", "0.45u")
    band.device("n", "gno", "enbi", "vss", "1u", "0.45u")
    band.device("p", "gnox", "dnb", "vdd", "4u", "0.45u")
    band.device("p", "gno", "enbi", "gnox", "4u", "0.45u")
    band.device("n", "gnm", "dn", "gndx", "2u", "0.45u")
    band.device("n", "gndx", "eni", "vss", "2u", "0.45u")
    band.device("p", "gnm", "dn", "vdd", "2u", "0.45u")
    band.device("p", "gnm", "eni", "vdd", "2u", "0.45u")
    band.taps()

    # steering switches between the two mirror groups, which keeps nup, ndn and nof short
    band.device("p", "out", "gpo", "nup", "6u", "0.45u")
    band.device("p", "dum", "gpd", "nup", "6u", "0.45u")
    band.device("n", "out", "gno", "ndn", "3u", "0.45u")
    band.device("n", "dum", "gnm", "ndn", "3u", "0.45u")
    band.device("n", "out", "eni", "nof", "3u", "0.45u")
    band.device("n", "dum", "enbi", "nof", "3u", "0.45u")

    # NMOS mirror: the nd diode, the down sink and the offset sink on a common centroid with
    # dummies, because the offset ratio and the down current both follow the diode
    band.tap("n")
    band.dummy("n", "4u", "2u", 3)
    # units of three cells, the offset unit in the middle and the diode's and the down sink's
    # centroids on it
    drains = {"nb": "nd", "dn": "ndn", "of": "nof"}
    for group in ("nb", "dn", "dn", "nb", "nb", "of", "dn", "dn", "nb", "dn", "nb"):
        band.device("n", f"{group}s", "nd", "vss", "4u", "2u", 3)
        band.device("n", drains[group], "nbc", f"{group}s", "4u", "0.5u", 3)
    band.dummy("n", "4u", "2u", 3)
    band.tap("n")

    # dummy buffer: the input pair in 10 um pieces and its loads in two-cell units, each on a
    # common centroid with a dummy at each end, because their offset sets dum against out
    band.device("n", "tail", "ib", "vss", "4u", "2u", 16)
    band.dummy("n", "10u", "1u")
    for side in ("o1", "dum", "dum", "o1", "dum", "o1", "o1", "dum"):
        band.device("n", side, "out" if side == "o1" else "dum", "tail", "10u", "1u")
    band.dummy("n", "10u", "1u")
    band.dummy("p", "8u", "1u", 2)
    for side in ("o1", "dum", "dum", "o1"):
        band.device("p", side, "o1", "vdd", "8u", "1u", 2)
    band.dummy("p", "8u", "1u", 2)
    band.taps()

    ports = ["up", "upb", "dn", "dnb", "en", "out", "c0", "c1", "c2", "c3", "ib", "vdd", "vss"]
    band.build(ports)
    hold_capacitor(band)
    return band


def hold_capacitor(band):
    # the 52 um plate sits right of the band; its top plate meets the dum track through a stack
    # to TopMetal1 and its bottom plate meets the vss track through Via3 and Via4
    left = band.x + 12.0
    bottom = band.track_y["vss"] - 4.0
    capacitor = band.pcell("cmim", w="52u", l="52u")
    band.cell.insert(db.DCellInstArray(capacitor.cell_index(), db.DCplxTrans(1, 0, False, left, bottom)))

    dum_y = band.track_y["dum"]
    vss_y = band.track_y["vss"]
    stack_x = band.x + 4.0
    stack = band.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                       vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    band.cell.insert(db.DCellInstArray(stack.cell_index(), db.DCplxTrans(1, 0, False, stack_x, dum_y)))
    band.box("Metal3", band.tracks["dum"][1] - 0.2, dum_y - TRACK_WIDTH / 2, stack_x, dum_y + TRACK_WIDTH / 2)
    band.box("TopMetal1", stack_x - 1.0, dum_y - 1.0, left + 5.0, dum_y + 1.0)

    tie_x = band.x + 8.5
    band.box("Metal3", band.tracks["vss"][1] - 0.2, vss_y - TRACK_WIDTH / 2, tie_x + 0.3, vss_y + TRACK_WIDTH / 2)
    for layer in ("Via3", "Via4"):
        band.box(layer, tie_x - VIA / 2, vss_y - VIA / 2, tie_x + VIA / 2, vss_y + VIA / 2)
    band.box("Metal4", tie_x - 0.3, vss_y - 0.3, tie_x + 0.3, vss_y + 0.3)
    band.box("Metal5", tie_x - 0.3, vss_y - 0.3, left, vss_y + 0.3)


def detector(layout):
    band = Band(layout, "pfd")

    # The UP side (outputs, flip-flop, ref inputs) and the DN side mirror each other about the
    # reset, so refi and divi, qu and qd and the clear line to each flip-flop have equal lengths.
    # The enable flip-flop sits beside the ref inputs that clock it, and the div line's copy of its
    # clock load beside the div inputs, so neither refb nor divb runs the length of the cell
    # beside the other.
    band.taps()
    outputs(band, "qu", "qui", "up", "qup", "upb")
    band.taps()
    flip_flop(band, "u", "refi", "clr", "qu", "qub")
    band.taps()
    inverter(band, "refi", "refb", "6u", "12u")
    inverter(band, "refb", "ref", "2u", "4u")
    band.taps()
    flip_flop(band, "e", "refb", "en", "ens", "ensb")
    band.taps()

    # reset with its delay
    nand(band, "rb0", ["qu", "qd"], "4u", "ra")
    inverter(band, "rd1", "rb0", "2u", "4u", "0.6u")
    inverter(band, "rbd", "rd1", "2u", "4u", "0.6u")
    nand(band, "clrb", ["rbd", "ens"], "4u", "rb")
    inverter(band, "clr", "clrb", "6u", "12u")
    band.taps()

    for _ in range(2):
        band.device("n", "vss", "divb", "vss", "6u", "0.45u")
        band.device("p", "vdd", "divb", "vdd", "8u", "0.45u")
    band.taps()
    inverter(band, "divb", "div", "2u", "4u")
    inverter(band, "divi", "divb", "6u", "12u")
    band.taps()
    flip_flop(band, "d", "divi", "clr", "qd", "qdb")
    band.taps()
    outputs(band, "qd", "qdi", "dn", "qdp", "dnb")
    band.taps()

    band.build(["ref", "div", "en", "up", "upb", "dn", "dnb", "vdd", "vss"], packed=True)
    return band


def outputs(band, q, inner, true, passed, complement):
    inverter(band, inner, q, "2u", "4u")
    inverter(band, true, inner, "4u", "8u")
    band.device("n", passed, "vdd", q, "2u", "0.45u")
    band.device("p", passed, "vss", q, "4u", "0.45u")
    inverter(band, complement, passed, "4u", "8u")


def interleave(counts):
    # spread each group along the row in proportion to its count
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for i in range(total):
        name = max(counts, key=lambda n: (counts[n] * (i + 1) / total - placed[n], counts[n]))
        placed[name] += 1
        order.append(name)
    return order


def mirrored(counts):
    half = interleave({name: count // 2 for name, count in counts.items()})
    return half + half[::-1]


def main():
    folder = os.environ.get("LAYOUT_DIR", "build/gds")
    os.makedirs(folder, exist_ok=True)
    for build in (pump, detector):
        layout = db.Layout()
        layout.dbu = 0.001
        band = build(layout)
        layout.write(os.path.join(folder, band.cell.name + ".gds"))


main()
