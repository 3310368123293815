import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev PCells

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "ThickGateOx": (44, 0), "MIM": (36, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA = 0.19
PAD = 0.39


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, name, x1, y1, x2, y2, width):
        # straight horizontal or vertical wire, ends padded by half its width
        half = width / 2
        self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, lower, x, y, pad=PAD):
        # one cut from metal level lower to lower + 1 with square pads on both
        half = VIA / 2
        self.box("Via%d" % lower, x - half, y - half, x + half, y + half)
        for metal in METALS[lower - 1:lower + 1]:
            self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def stack(self, lower, upper, x, y):
        for level in range(lower, upper):
            self.via(level, x, y)

    def device(self, pcell, x, y, rotation=0, **parameters):
        cell = self.layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in parameters.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
        return cell

    def port(self, metal, text, x, y, size=0.8):
        number, _ = LAYERS[metal]
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, x, y))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


def resistor_links(drawing, chains, heads, buses):
    """Series chains of rsil units side by side, joined head to head by Metal2 tracks.

    chains: name -> (units, side of the first head, net at the start, net at the end).
    heads: unit -> (x, y of its bottom head, y of its top head).
    """
    links = {"top": [], "bottom": []}
    bottom = min(low for _, low, _ in heads.values())
    top = max(high for _, _, high in heads.values())
    reach = [bottom, top]
    for units, first_side, start_net, end_net in chains.values():
        side = first_side
        links[side].append((start_net, [units[0]]))
        for here, there in zip(units, units[1:]):
            side = "top" if side == "bottom" else "bottom"
            links[side].append((None, [here, there]))
        links["top" if side == "bottom" else "bottom"].append((end_net, [units[-1]]))
    for side, rows in links.items():
        edge = top + 0.2 if side == "top" else bottom - 0.2
        direction = 1 if side == "top" else -1
        tracks = []
        for net, ends in sorted(rows, key=lambda row: min([heads[unit][0] for unit in row[1]] +
                                                           ([buses[row[0]]] if row[0] else []))):
            columns = [heads[unit][0] for unit in ends] + ([buses[net]] if net else [])
            low, high = min(columns), max(columns)
            slot = next((k for k, used in enumerate(tracks) if used + 1.0 < low), len(tracks))
            if slot == len(tracks):
                tracks.append(high)
            tracks[slot] = high
            y = edge + direction * (1.2 + 0.9 * slot)
            drawing.wire("Metal2", low, y, high, y, 0.4)
            # each strap starts at its own unit's head, which sits lower on the shorter units
            for unit in ends:
                x, unit_bottom, unit_top = heads[unit]
                head_y = unit_top + 0.2 if side == "top" else unit_bottom - 0.2
                drawing.box("Metal1", x - 0.23, head_y, x + 0.23, y + direction * 0.25)
                drawing.via(1, x, y)
            if net:
                drawing.stack(2, 4, buses[net], y)
            reach = [min(reach[0], y), max(reach[1], y)]
    return reach


def bgr_core():
    drawing = Drawing("bgr_core")

    # npn13G2 array, common centroid: every group is symmetric about the centre under mirror in both
    # axes, Q1 in the middle, dummies at the corners and at both ends of the fourth row from each edge
    grid = ["D  Q2 Q3 Q2 Q2 Q3 Q3 Q2 Q2 Q3 Q2 D",
            "Q2 Q4 Q2 Q3 Q2 Q2 Q2 Q2 Q3 Q2 Q4 Q2",
            "Q3 Q2 Q2 Q4 Q3 Q2 Q2 Q3 Q4 Q2 Q2 Q3",
            "D  Q2 Q3 Q1 Q1 Q1 Q1 Q1 Q1 Q3 Q2 D",
            "Q2 Q3 Q1 Q2 Q1 Q1 Q1 Q1 Q2 Q1 Q3 Q2",
            "Q2 Q3 Q2 Q1 Q2 Q1 Q1 Q2 Q1 Q2 Q3 Q2",
            "Q2 Q3 Q2 Q1 Q2 Q1 Q1 Q2 Q1 Q2 Q3 Q2",
            "Q2 Q3 Q1 Q2 Q1 Q1 Q1 Q1 Q2 Q1 Q3 Q2",
            "D  Q2 Q3 Q1 Q1 Q1 Q1 Q1 Q1 Q3 Q2 D",
            "Q3 Q2 Q2 Q4 Q3 Q2 Q2 Q3 Q4 Q2 Q2 Q3",
            "Q2 Q4 Q2 Q3 Q2 Q2 Q2 Q2 Q3 Q2 Q4 Q2",
            "D  Q2 Q3 Q2 Q2 Q3 Q3 Q2 Q2 Q3 Q2 D"]
    nets = {"Q1": "VA", "Q2": "Q2C", "Q3": "Q3C", "Q4": "VBE", "D": "VSS"}
    # rings of neighbours overlap, which the kit's rules allow: the array pitch is the ring's outer size
    pitch_x, pitch_y = 6.3, 6.71
    slots = [2.0, -2.0, 2.9]
    buses = {net: 74.0 + 2.0 * k for k, net in enumerate(["VSS", "VA", "VBE", "Q2C", "Q3C", "VB", "VBG"])}
    for row, text in enumerate(grid):
        y = row * pitch_y
        devices = text.split()
        row_nets = [nets[d] for d in devices if nets[d] != "VSS"]
        order = list(dict.fromkeys(row_nets))
        track = {net: y + slots[k] for k, net in enumerate(order)}
        track["VSS"] = y
        for column, name in enumerate(devices):
            x = column * pitch_x
            drawing.device("npn13G2", x, y)
            # collector to base on Metal1 beside the emitter
            drawing.box("Metal1", 0.8 + x, 1.01 + y, 1.6 + x, 1.25 + y)
            drawing.box("Metal1", 0.8 + x, -1.26 + y, 1.6 + x, -1.02 + y)
            drawing.box("Metal1", 1.2 + x, -1.26 + y, 1.6 + x, 1.25 + y)
            # base up to its row track, emitter to the ground track
            net = nets[name]
            rise = max(-1.0, min(1.0, track[net] - y))
            drawing.via(1, 1.4 + x, y + rise)
            drawing.wire("Metal2", 1.4 + x, y + rise, 1.4 + x, track[net], PAD)
            drawing.via(2, 1.4 + x, track[net])
            for dx in (-0.41, 0.0, 0.41):
                drawing.via(2, x + dx, y)
        # substrate tie at the row's start
        drawing.device("ptap1", -5.2, y - 0.39)
        drawing.stack(1, 3, -4.81, y)
        for net, ty in track.items():
            width = 0.6 if net == "VSS" else 0.4
            start = -4.81 if net == "VSS" else -1.0
            drawing.wire("Metal3", start, ty, buses[net], ty, width)
            drawing.via(3, buses[net], ty)

    # rsil units: R1 (A) and R2 (B) interdigitated about the middle, a shorted dummy at each end
    pattern = "DBBABBABBABABABBABBABBD"
    # dummies take R2's length, as their neighbours do
    lengths = {"A": 110.0, "B": 109.0, "D": 109.0}
    r_pitch = 1.5
    r_left = 90.0
    r_bottom = -6.0
    heads = {}
    units = {"A": [], "B": [], "D": []}
    for k, kind in enumerate(pattern):
        x = r_left + k * r_pitch
        length = lengths[kind]
        drawing.device("rsil", x - 0.25, r_bottom, w="0.5u", l="%gu" % length)
        unit = (kind, len(units[kind]))
        heads[unit] = (x, r_bottom, r_bottom + length)
        units[kind].append(unit)
    chains = {
        "R1": (units["A"], "top", "VB", "Q2C"),
        "R2": (units["B"], "bottom", "VBG", "Q3C"),
        "dummy left": ([units["D"][0]], "top", "VSS", "VSS"),
        "dummy right": ([units["D"][1]], "top", "VSS", "VSS"),
    }
    low, high = resistor_links(drawing, chains, heads, buses)

    # buses and ports
    low, high = low - 1.0, high + 2.0
    for net, x in buses.items():
        drawing.wire("Metal4", x, low, x, high, 0.8)
        if net not in ("Q2C", "Q3C"):
            drawing.port("Metal4", net, x, high - 0.5)
    return drawing


def mos_terminals(drawing, pcell, x, y, w, l, left, gate, right):
    """One sg13_hv MOS with its gate contact above the channel; terminals as (x, y, net, direction)."""
    drawing.device(pcell, x, y, w="%gu" % w, l="%gu" % l)
    gate_x = x + 0.34 + l / 2
    # gate head: the PCell leaves the gate without a contact
    drawing.box("GatPoly", x + 0.34, y + w, x + 0.34 + l, y + w + 0.7)
    count = 1 if l < 1.0 else 3
    for k in range(count):
        cx = gate_x + 0.34 * (k - (count - 1) / 2)
        drawing.box("Cont", cx - 0.08, y + w + 0.37, cx + 0.08, y + w + 0.53)
    half = max(0.195, 0.34 * (count - 1) / 2 + 0.13)
    drawing.box("Metal1", gate_x - half, y + w + 0.3, gate_x + half, y + w + 0.6)
    # source and drain columns get a pad for their via
    ends = []
    for column, net in ((x + 0.15, left), (x + l + 0.53, right)):
        via_y = y + min(0.3, w / 2)
        drawing.box("Metal1", column - 0.145, via_y - 0.195, column + 0.145, via_y + 0.195)
        ends.append((column, via_y, net, "down"))
    return ends + [(gate_x, y + w + 0.45, gate, "up")]


def block_rows(drawing, rows, ports, right_nets, local=None):
    """Rows of devices with a routing channel below each row and one above the top row.

    Sources, drains and ties go down into the channel below their row, gates up into the one above,
    so in every channel the gate tracks lie under the source and drain tracks and no two stubs cross.
    Stubs are Metal2, tracks Metal3, and nets that leave their channel reach Metal4 buses on the right.
    A net named more than once in a row's tracks gets the extra tracks as shields. Nets in local get
    their bus at the given x among the devices instead of on the right.
    """
    local = local or {}
    # nets of each channel: from the row below (gates) first, then from the row above
    channels = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for device in row["devices"]:
            if device[0] == "tap":
                channels[index].append(("above", device[3]))
            else:
                channels[index].append(("above", device[5]))
                channels[index].append(("above", device[7]))
                channels[index + 1].append(("below", device[6]))
    orders = []
    for k, channel in enumerate(channels):
        below = list(dict.fromkeys(net for side, net in channel if side == "below"))
        above = list(dict.fromkeys(net for side, net in channel if side == "above"))
        if k < len(rows) and "tracks" in rows[k]:
            assert set(rows[k]["tracks"]) == set(above), rows[k]["tracks"]
            above = rows[k]["tracks"]
        orders.append(below + above)
    spread = {}
    for k, order in enumerate(orders):
        for net in order:
            spread.setdefault(net, set()).add(k)
    inner = [net for net in spread if len(spread[net]) > 1 and net not in ports and net not in right_nets]
    global_nets = [net for net in ports if net not in right_nets] + inner + right_nets + list(local)

    # place channels and rows from the bottom up
    y = 0.0
    track_y = []
    shields = []
    row_y = []
    for k, order in enumerate(orders):
        start = y + (1.0 if k == 0 else 1.3)
        track_y.append({})
        for n, net in enumerate(order):
            if net in track_y[k]:
                shields.append((k, net, start + 0.9 * n))
            track_y[k].setdefault(net, start + 0.9 * n)
        y = start + 0.9 * max(len(order) - 1, 0) + 1.0
        if k < len(rows):
            row_y.append(y)
            y += max(d[3] if d[0] != "tap" else 1.0 for d in rows[k]["devices"])
    top = y
    right = max(device[2] + (device[4] + 0.68 if device[0] != "tap" else 1.0)
                for row in rows for device in row["devices"])

    # buses: ports in the order given, then inner nets packed into shared columns, then right_nets
    spans = {}
    for net in global_nets:
        ys = [track_y[k][net] for k in spread.get(net, ())]
        spans[net] = (min(ys) - 0.5, max(ys) + 0.5) if ys else (0.0, top)
        if net in ports:
            spans[net] = (0.0, top)
    columns = []
    bus_x = {}
    for net in global_nets:
        low, high = spans[net]
        if net in local:
            bus_x[net] = local[net]
            drawing.wire("Metal4", bus_x[net], low, bus_x[net], high, 0.4)
            continue
        slot = next((c for c, used in enumerate(columns) if net in inner and
                     all(high + 1.0 < a or low - 1.0 > b for a, b in used)), None)
        if slot is None:
            columns.append([])
            slot = len(columns) - 1
        columns[slot].append((low, high))
        bus_x[net] = right + 3.0 + 1.6 * slot
        drawing.wire("Metal4", bus_x[net], low, bus_x[net], high, 0.8)
        if net in ports:
            drawing.port("Metal4", net, bus_x[net], high - 0.6)

    # devices, stubs and tracks
    reach = {}
    for index, row in enumerate(rows):
        ry = row_y[index]
        tall = max(d[3] if d[0] != "tap" else 1.0 for d in row["devices"])
        left = min(d[2] for d in row["devices"])
        width = max(d[2] + (d[4] + 0.68 if d[0] != "tap" else 1.0) for d in row["devices"]) - left
        drawing.box("ThickGateOx", left - 0.7, ry - 0.7, left + width + 0.7, ry + tall + 0.9)
        if row.get("nwell"):
            joined = index + 1 < len(rows) and rows[index + 1].get("nwell")
            drawing.box("NWell", left - 1.0, ry - 1.0, left + width + 1.0,
                        row_y[index + 1] - 1.0 if joined else ry + tall + 1.2)
        for device in row["devices"]:
            if device[0] == "tap":
                _, kind, x, net = device
                size = {"ptap1": "0.78u", "ntap1": "1u"}[kind]
                drawing.device(kind, x, ry, w=size, l=size)
                ends = [(x + (0.39 if kind == "ptap1" else 0.5), ry + 0.39, net, "down")]
            else:
                _, kind, x, w, l, d, g, s = device
                ends = mos_terminals(drawing, kind, x, ry, w, l, d, g, s)
            for ex, ey, net, direction in ends:
                k = index if direction == "down" else index + 1
                ty = track_y[k][net]
                drawing.via(1, ex, ey)
                drawing.wire("Metal2", ex, ey, ex, ty, PAD)
                drawing.via(2, ex, ty)
                reach.setdefault((k, net), []).append(ex)
    for (k, net), xs in reach.items():
        ty = track_y[k][net]
        ends = xs + [bus_x[net]] if net in local else [min(xs), bus_x.get(net, max(xs))]
        drawing.wire("Metal3", min(ends), ty, max(ends), ty, 0.4)
        if net in bus_x:
            drawing.via(3, bus_x[net], ty)
    for k, net, ty in shields:
        drawing.wire("Metal3", min(reach[(k, net)]), ty, bus_x[net], ty, 0.4)
        drawing.via(3, bus_x[net], ty)
    return bus_x, spans, top


def chop_ota():
    drawing = Drawing("chop_ota")
    p, n = "pmosHV", "nmosHV"
    rows = [
        # switches, power-down clamps and the Miller stage; the output switches sit under the drain buses
        # and NG runs between two VSS shields
        {"tracks": ["O1", "OUT", "VSS", "NG", "VSS", "INP", "G1", "G2", "INN", "D1", "D2"],
         "devices": [("mos", n, 29.0, 1.0, 8.0, "OUT", "O1", "VSS"),
                     ("mos", n, 39.0, 1.0, 8.0, "OUT", "O1", "VSS"),
                     ("mos", n, 25.0, 0.5, 0.5, "VSS", "PD_H", "NG"),
                     ("mos", n, 27.0, 0.5, 0.5, "O1", "PD_H", "VSS"),
                     ("tap", "ptap1", 0.0, "VSS"),
                     ("mos", n, 9.0, 0.5, 0.5, "O1", "PH2", "D1"),
                     ("mos", n, 11.0, 0.5, 0.5, "NG", "PH1", "D1"),
                     ("mos", n, 13.0, 0.5, 0.5, "D2", "PH2", "NG"),
                     ("mos", n, 15.0, 0.5, 0.5, "D2", "PH1", "O1"),
                     ("mos", n, 17.0, 0.5, 0.5, "INP", "PH1", "G2"),
                     ("mos", n, 19.0, 0.5, 0.5, "INN", "PH1", "G1"),
                     ("mos", n, 21.0, 0.5, 0.5, "INP", "PH2", "G1"),
                     ("mos", n, 23.0, 0.5, 0.5, "INN", "PH2", "G2"),
                     ("tap", "ptap1", 49.5, "VSS")]},
        # chopped load, common centroid: M4C M3C M3D M4D under M3A M4A M4B M3B
        {"tracks": ["VSS", "M4S2", "M4S3", "M3S2", "M3S3"],
         "devices": [("tap", "ptap1", 0.0, "VSS"),
                     ("mos", n, 2.0, 4.0, 8.0, "M4S2", "NG", "M4S3"),
                     ("mos", n, 12.0, 4.0, 8.0, "M3S2", "NG", "M3S3"),
                     ("tap", "ptap1", 22.0, "VSS"),
                     ("mos", n, 24.0, 4.0, 8.0, "M3S3", "NG", "VSS"),
                     ("mos", n, 34.0, 4.0, 8.0, "M4S3", "NG", "VSS"),
                     ("tap", "ptap1", 44.5, "VSS")]},
        {"devices": [("tap", "ptap1", 0.0, "VSS"),
                     ("mos", n, 2.0, 4.0, 8.0, "M3S1", "NG", "D1"),
                     ("mos", n, 12.0, 4.0, 8.0, "D2", "NG", "M4S1"),
                     ("tap", "ptap1", 22.0, "VSS"),
                     ("mos", n, 24.0, 4.0, 8.0, "M4S1", "NG", "M4S2"),
                     ("mos", n, 34.0, 4.0, 8.0, "M3S1", "NG", "M3S2"),
                     ("tap", "ptap1", 44.5, "VSS")]},
        # input pair, common centroid: M2C M1C M1D M2D under M1A M2A M2B M1B
        {"nwell": True,
         "devices": [("tap", "ntap1", 0.0, "VDD"),
                     ("mos", p, 2.0, 4.0, 10.0, "M2S2", "G2", "M2S3"),
                     ("mos", p, 14.5, 4.0, 10.0, "M1S2", "G1", "M1S3"),
                     ("tap", "ntap1", 27.0, "VDD"),
                     ("mos", p, 29.5, 4.0, 10.0, "M1S3", "G1", "TAIL"),
                     ("mos", p, 42.0, 4.0, 10.0, "M2S3", "G2", "TAIL"),
                     ("tap", "ntap1", 54.5, "VDD")]},
        {"nwell": True,
         "devices": [("tap", "ntap1", 0.0, "VDD"),
                     ("mos", p, 2.0, 4.0, 10.0, "M1S1", "G1", "D1"),
                     ("mos", p, 14.5, 4.0, 10.0, "D2", "G2", "M2S1"),
                     ("tap", "ntap1", 27.0, "VDD"),
                     ("mos", p, 29.5, 4.0, 10.0, "M2S1", "G2", "M2S2"),
                     ("mos", p, 42.0, 4.0, 10.0, "M1S1", "G1", "M1S2"),
                     ("tap", "ntap1", 54.5, "VDD")]},
        # bias mirror with its diodes at the ends, then the power-down pull-ups
        {"nwell": True,
         "devices": [("tap", "ntap1", 0.0, "VDD"),
                     ("mos", p, 2.0, 2.0, 8.0, "IB", "IB", "VDD"),
                     ("mos", p, 12.0, 2.0, 8.0, "TAIL", "IB", "VDD"),
                     ("mos", p, 22.0, 2.0, 8.0, "OUT", "IB", "VDD"),
                     ("mos", p, 32.0, 2.0, 8.0, "IB", "IB", "VDD"),
                     ("mos", p, 42.5, 0.5, 0.5, "IB", "PDB_H", "VDD"),
                     ("mos", p, 44.5, 0.5, 0.5, "OUT", "PDB_H", "VDD"),
                     ("tap", "ntap1", 46.5, "VDD")]},
    ]
    # clock and power-down buses apart from the inputs, each input between two quiet buses
    ports = ["PH1B", "PH2B", "PH1", "PH2", "PD_H", "PDB_H", "VDD", "INP", "VSS", "INN", "IB", "OUT"]
    # Stand the drain buses among the devices, over the drain columns: the chopper recharges all of D1 and D2
    # from NG to O1 at every edge, so their capacitance, not its balance, sets the loop's chopped offset.
    bus_x, spans, top = block_rows(drawing, rows, ports, ["OUT", "O1"], {"D1": 10.53, "D2": 14.65})

    # Miller capacitor beside the buses: Metal5 plate on O1, TopMetal1 plate on OUT
    cap_x = bus_x["O1"] + 3.0
    drawing.device("cmim", cap_x, 0.0, w="60u", l="60u")
    o1_y = (spans["O1"][0] + spans["O1"][1]) / 2
    drawing.via(4, bus_x["O1"], o1_y, pad=0.6)
    drawing.wire("Metal5", bus_x["O1"], o1_y, cap_x, o1_y, 1.0)
    out_y = 50.0
    drawing.via(4, bus_x["OUT"], out_y, pad=1.0)
    drawing.box("TopVia1", bus_x["OUT"] - 0.21, out_y - 0.21, bus_x["OUT"] + 0.21, out_y + 0.21)
    drawing.wire("TopMetal1", bus_x["OUT"], out_y, cap_x + 1.0, out_y, 2.0)
    return drawing


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    for build in (bgr_core, chop_ota):
        drawing = build()
        drawing.write(os.path.join(out, drawing.top.name + ".gds"))


if __name__ == "__main__":
    main()
