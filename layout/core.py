# ---------------------------------------------------------------------------
# core.py  Drawn Pierce core, amplifier, DAC and drivers
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON,
                os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal2pin": (10, 2),
    "Metal2txt": (10, 25),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
}

VIA          = 0.19     # Via1 and Via2 side
WIRE         = 0.21     # Metal2 stubs and Metal3 tracks
PAD          = 0.31     # via landing along a wire, 0.05 endcap each way
END          = 0.16     # wire end beyond a via centre
TRACK_PITCH  = 0.50
SPINE_PITCH  = 0.50
SD_VIA_Y     = -0.45    # source/drain via centre below the active
GAP_N        = 0.60     # active to active in NMOS rows
GAP_P        = 0.70     # PMOS rows, keeps pSD pieces 0.34 apart
TAP_W        = 0.42     # tie active width
CONT         = 0.16
CONT_PITCH   = 0.36
RING_CLEAR   = 1.00     # guard ring inside edge to the resistor's own layers
ROW_GAP      = 0.60     # channel edge to the next row's first track
TIE_EVERY    = 8        # devices between substrate or well ties in logic rows


def um(value):
    """Database units on the kit's 5 nm drawing grid."""
    return 5 * int(round(value / 0.005))


def grid(value):
    return round(value / 0.005) * 0.005


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.index = {name: self.layout.layer(*gds) for name, gds in LAYERS.items()}
        self.pcells = {}
        self.channels = []      # dict(nets={net: y}, stubs=[(x, net)])
        self.jumpers = []       # (net, y, x of its stack)
        self.spines = {}
        self.rows = []          # (y0, height, x_end, kinds)
        self.y = 0.0
        self.x0 = 0.0

    # -----------------------------------------------------------------------
    # Shapes
    # -----------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, side):
        x, y = grid(x), grid(y)
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} failed")
            self.pcells[key] = cell
        return self.pcells[key]

    def pcell(self, name, params, x, y):
        cell = self.variant(name, params)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
        if abs(grid(x) - x) > 1e-6 or abs(grid(y) - y) > 1e-6:
            raise RuntimeError(f"{name} placed off the 5 nm grid at {x}, {y}")
        return cell

    def layer_boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return [polygon.bbox().to_dtype(0.001) for polygon in region.each()]

    def via1(self, x, y):
        self.square("Via1", x, y, VIA)
        self.box("Metal1", x - WIRE / 2, y - PAD / 2, x + WIRE / 2, y + PAD / 2)
        self.box("Metal2", x - WIRE / 2, y - PAD / 2, x + WIRE / 2, y + PAD / 2)

    def via2(self, x, y):
        self.square("Via2", x, y, VIA)

    def stub(self, x, y_from, channel, net):
        y_to = channel["nets"][net]
        low, high = sorted((y_from, y_to))
        self.box("Metal2", x - WIRE / 2, low - END, x + WIRE / 2, high + END)
        self.via2(x, y_to)
        channel["stubs"].append((x, net))

    def contacts(self, x0, y0, x1, y1):
        """Fill an active rectangle with contacts, 0.07 um inside its edges."""
        inset = 0.07
        columns = max(1, int((x1 - x0 - 2 * inset - CONT) / CONT_PITCH + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 2 * inset - CONT) / CONT_PITCH + 1e-6) + 1)
        start_x = grid((x0 + x1) / 2 - (columns - 1) * CONT_PITCH / 2)
        start_y = grid((y0 + y1) / 2 - (rows - 1) * CONT_PITCH / 2)
        for i in range(columns):
            for j in range(rows):
                self.square("Cont", start_x + i * CONT_PITCH, start_y + j * CONT_PITCH, CONT)

    # -----------------------------------------------------------------------
    # Channels
    # -----------------------------------------------------------------------
    def channel(self, nets):
        """Open a routing channel above the current y, one Metal3 track per net."""
        tracks = {}
        self.y += ROW_GAP
        for net in nets:
            if net not in tracks:
                tracks[net] = self.y
                self.y += TRACK_PITCH
        self.y += ROW_GAP
        channel = {"nets": tracks, "stubs": []}
        self.channels.append(channel)
        return channel

    # -----------------------------------------------------------------------
    # Rows
    # -----------------------------------------------------------------------
    def row(self, items, well=False):
        """Place devices and ties bottom-aligned, sources and drains routed
        down, gates routed up."""
        sd_nets = []
        gate_nets = []
        for item in items:
            sd_nets += item["strips"]
            gate_nets += [item["gate"]] if item.get("gate") else []
        sd_channel = self.channel(sd_nets)
        self.y += -SD_VIA_Y + PAD
        y0 = self.y
        x = self.x0
        gap = GAP_P if well else GAP_N
        for item in items:
            x = self.place(item, x, y0, sd_channel) + gap
        x_end = x - gap
        height = max(item["w"] for item in items)
        self.y = y0 + height + 0.55
        gate_channel = self.channel(gate_nets)
        for item in items:
            if item.get("gate"):
                gx, gy = item["gate_via"]
                self.stub(gx, gy, gate_channel, item["gate"])
        if well:
            self.box("NWell", self.x0 - 0.6, y0 - 0.6, x_end + 0.6, y0 + height + 0.6)
        self.rows.append((y0, height, x_end, {item["kind"] for item in items}))
        return y0, x_end

    def place(self, item, x, y0, sd_channel):
        kind = item["kind"]
        if kind in ("ptap", "ntap"):
            return self.tie(item, x, y0, sd_channel)
        if kind == "res":
            return self.resistor(item, x, y0, sd_channel)
        params = {"w": item["wtot"], "l": item["l"], "ng": item["ng"]}
        cell = self.pcell(kind, params, x, y0)
        w = item["w"]
        active = self.layer_boxes(cell, "Activ")[0]
        strips = sorted(box for box in self.layer_boxes(cell, "Metal1")
                        if box.bottom >= -0.001 and box.top <= w + 0.001)
        if len(strips) != len(item["strips"]):
            raise RuntimeError(f"{item['name']}: {len(strips)} strips drawn")
        for box, net in zip(strips, item["strips"]):
            xc = x + (box.left + box.right) / 2
            self.box("Metal1", xc - 0.08, y0 + SD_VIA_Y, xc + 0.08, y0)
            self.via1(xc, y0 + SD_VIA_Y)
            self.stub(xc, y0 + SD_VIA_Y, sd_channel, net)
        fingers = sorted(self.layer_boxes(cell, "GatPoly"))
        centres = [x + (box.left + box.right) / 2 for box in fingers]
        cont_y = y0 + w + 0.38
        self.box("GatPoly", centres[0] - 0.15, y0 + w + 0.10,
                 centres[-1] + 0.15, y0 + w + 0.55)
        for xc in centres:
            self.square("Cont", xc, cont_y, CONT)
        self.box("Metal1", centres[0] - PAD / 2, cont_y - PAD / 2,
                 centres[-1] + PAD / 2, cont_y + PAD / 2)
        via_x = centres[len(centres) // 2]
        self.square("Via1", via_x, cont_y, VIA)
        self.square("Metal2", via_x, cont_y, PAD)
        item["gate_via"] = (via_x, cont_y)
        return x + active.right

    def tie(self, item, x, y0, sd_channel):
        w = item["w"]
        self.box("Activ", x, y0, x + TAP_W, y0 + w)
        if item["kind"] == "ptap":
            self.box("pSD", x - 0.03, y0 - 0.03, x + TAP_W + 0.03, y0 + w + 0.03)
        self.contacts(x, y0, x + TAP_W, y0 + w)
        xc = x + TAP_W / 2
        self.box("Metal1", xc - 0.13, y0 + 0.02, xc + 0.13, y0 + w - 0.02)
        self.box("Metal1", xc - 0.08, y0 + SD_VIA_Y, xc + 0.08, y0 + 0.1)
        self.via1(xc, y0 + SD_VIA_Y)
        self.stub(xc, y0 + SD_VIA_Y, sd_channel, item["strips"][0])
        return x + TAP_W

    def ring(self, x0, y0, x1, y1):
        """Substrate guard ring, outer edge at the given box."""
        sides = [(x0, y0, x1, y0 + TAP_W), (x0, y1 - TAP_W, x1, y1),
                 (x0, y0 + TAP_W, x0 + TAP_W, y1 - TAP_W),
                 (x1 - TAP_W, y0 + TAP_W, x1, y1 - TAP_W)]
        for sx0, sy0, sx1, sy1 in sides:
            self.box("Activ", sx0, sy0, sx1, sy1)
        self.box("Metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y0 + TAP_W - 0.02)
        self.box("Metal1", x0 + 0.02, y1 - TAP_W + 0.02, x1 - 0.02, y1 - 0.02)
        self.box("Metal1", x0 + 0.02, y0 + 0.02, x0 + TAP_W - 0.02, y1 - 0.02)
        self.box("Metal1", x1 - TAP_W + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
        self.box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y0 + TAP_W + 0.03)
        self.box("pSD", x0 - 0.03, y1 - TAP_W - 0.03, x1 + 0.03, y1 + 0.03)
        self.box("pSD", x0 - 0.03, y0, x0 + TAP_W + 0.03, y1)
        self.box("pSD", x1 - TAP_W - 0.03, y0, x1 + 0.03, y1)
        self.contacts(x0, y0, x1, y0 + TAP_W)
        self.contacts(x0, y1 - TAP_W, x1, y1)
        self.contacts(x0, y0 + TAP_W + 0.2, x0 + TAP_W, y1 - TAP_W - 0.2)
        self.contacts(x1 - TAP_W, y0 + TAP_W + 0.2, x1, y1 - TAP_W - 0.2)

    def resistor(self, item, x, y0, sd_channel):
        """Resistor in its own guard ring, terminals taken down through the
        ring on Metal2, the ring itself tied to VSS."""
        params = item["params"]
        extent = self.variant(item["pcell"], params).bbox().to_dtype(0.001)
        inner = RING_CLEAR + TAP_W
        rx = x + inner - extent.left
        ry = y0 + inner - extent.bottom + 1.0
        cell = self.pcell(item["pcell"], params, rx, ry)
        x1 = rx + extent.right + inner
        y1 = ry + extent.top + inner
        self.ring(x, y0, x1, y1)
        pads = sorted(self.layer_boxes(cell, "Metal1"), key=lambda box: (box.bottom, box.left))
        nets = list(item["terms"])
        for box in pads:
            net = nets.pop(0)
            xc = rx + (box.left + box.right) / 2
            if box.top < 0.5:
                yc = ry + box.bottom - 0.4
                self.box("Metal1", xc - 0.13, yc, xc + 0.13, ry + box.top)
                self.via1(xc, yc)
                self.stub(xc, yc, sd_channel, net)
            else:
                yc = ry + box.top + 0.4
                self.box("Metal1", xc - 0.13, ry + box.bottom, xc + 0.13, yc)
                self.via1(xc, yc)
                item["gate_via"] = (xc, yc)
                item["gate"] = net
        tie_x = x + TAP_W / 2
        self.box("Metal1", tie_x - 0.08, y0 + SD_VIA_Y, tie_x + 0.08, y0 + 0.1)
        self.via1(tie_x, y0 + SD_VIA_Y)
        self.stub(tie_x, y0 + SD_VIA_Y, sd_channel, "VSS")
        item["w"] = y1 - y0
        return x1

    # -----------------------------------------------------------------------
    # Spines and ports
    # -----------------------------------------------------------------------
    def finish(self, port_nets, spine_nets):
        seen = {}
        for number, channel in enumerate(self.channels):
            for net in channel["nets"]:
                seen.setdefault(net, set()).add(number)
        wanted = [net for net in seen if len(seen[net]) > 1 or net in spine_nets
                  or net in port_nets]
        wanted += [net for net, _, _ in self.jumpers if net not in wanted]
        for i, net in enumerate(sorted(wanted, key=lambda name: (name not in port_nets, name))):
            self.spines[net] = self.x0 - 1.5 - i * SPINE_PITCH
        for channel in self.channels:
            for net, y in channel["nets"].items():
                xs = [x for x, name in channel["stubs"] if name == net]
                if net in self.spines:
                    xs.append(self.spines[net])
                    self.via2(self.spines[net], y)
                self.box("Metal3", min(xs) - END, y - WIRE / 2, max(xs) + END, y + WIRE / 2)
        for net, y, x_stack in self.jumpers:
            x = self.spines[net]
            self.via2(x, y)
            self.box("Metal3", x - END, y - WIRE / 2, x_stack, y + WIRE / 2)
        for net, x in self.spines.items():
            ys = [channel["nets"][net] for channel in self.channels if net in channel["nets"]]
            ys += [y for name, y, _ in self.jumpers if name == net]
            middle = (min(ys) + max(ys)) / 2
            low = min(min(ys) - END, middle - 0.7)
            high = max(max(ys) + END, middle + 0.7)
            self.box("Metal2", x - WIRE / 2, low, x + WIRE / 2, high)
        for net in port_nets:
            x = self.spines[net]
            ys = [channel["nets"][net] for channel in self.channels if net in channel["nets"]]
            y = (min(ys) + max(ys)) / 2
            self.box("Metal2pin", x - WIRE / 2, y - 0.5, x + WIRE / 2, y + 0.5)
            self.top.shapes(self.index["Metal2txt"]).insert(db.Text(net, db.Trans(um(x), um(y))))
            self.top.shapes(self.index["Metal2pin"]).insert(db.Text(net, db.Trans(um(x), um(y))))


# ---------------------------------------------------------------------------
# Device lists
# ---------------------------------------------------------------------------
def mos(kind, name, d, g, s, w, l, ng=1):
    strips = [s if i % 2 == 0 else d for i in range(ng + 1)]
    return {"kind": kind, "name": name, "gate": g, "strips": strips,
            "w": w / ng, "wtot": f"{w:g}u", "l": f"{l:g}u", "ng": ng}


def nmos(*args, **kwargs):
    return mos("nmos", *args, **kwargs)


def pmos(*args, **kwargs):
    return mos("pmos", *args, **kwargs)


def nmos_hv(*args, **kwargs):
    return mos("nmosHV", *args, **kwargs)


def tie(kind, w):
    return {"kind": kind, "strips": ["VSS" if kind == "ptap" else "VDD"], "w": w}


def with_ties(devices, kind):
    """Insert a tie every few devices and at both ends."""
    height = max(device["w"] for device in devices)
    items = [tie(kind, height)]
    for i, device in enumerate(devices):
        items.append(device)
        if (i + 1) % TIE_EVERY == 0:
            items.append(tie(kind, height))
    if items[-1]["kind"] != kind:
        items.append(tie(kind, height))
    return items


def rhigh(length, a, b):
    return {"kind": "res", "pcell": "rhigh", "params": {"w": "1u", "l": f"{length:g}u", "b": 3},
            "terms": [a, b], "strips": [a, b, "VSS"], "w": 0}


def logic_devices():
    """XIN sink, its switch and the clamp at the left end, next to the XIN
    spine, then the bit drivers, bit 5 first, so that they lie under the
    array, then enable, switch and bias."""
    nmos_list = [
        nmos("sink", "XIN", "lift", "sw", 1.5, 1),
        nmos("sw", "sw", "CODE5", "VSS", 2, 0.13),
        # The clamp's ThickGateOx reaches 0.27 um past its active, which leaves
        # 0.33 um to its neighbours at GAP_N, over the 0.27 um of TGO.b.
        nmos_hv("clamp", "XIN", "PD", "VSS", 0.5, 0.45),
    ]
    pmos_list = []
    for bit in range(5, -1, -1):
        code, codeb, gate = f"CODE{bit}", f"codeb{bit}", f"gate{bit}"
        nmos_list += [
            nmos(f"inv{bit}", codeb, code, "VSS", 0.5, 0.13),
            nmos(f"tn{bit}", gate, code, "mirror", 1, 0.13),
        ]
        pmos_list += [
            pmos(f"inv{bit}", codeb, code, "VDD", 1, 0.13),
            pmos(f"tp{bit}", gate, codeb, "mirror", 2, 0.13),
            pmos(f"off{bit}", gate, code, "VDD", 1, 0.13),
        ]
    nmos_list += [
        nmos("nor_a", "en", "PD", "VSS", 0.5, 0.13),
        nmos("nor_b", "en", "BYPASS", "VSS", 0.5, 0.13),
        nmos("iref", "mirror", "en", "IREF", 4, 0.13),
        nmos("nlift", "lift", "lift", "VSS", 4, 1),
        nmos("rcas", "vcas", "vcas", "rsrc", 10, 0.13),
    ]
    pmos_list += [
        pmos("nor_a", "nor_mid", "PD", "VDD", 2, 0.13),
        pmos("nor_b", "en", "BYPASS", "nor_mid", 2, 0.13),
        pmos("mrpu", "mirror", "en", "VDD", 1, 0.13),
        pmos("plift", "lift", "mirror", "VDD", 8, 1),
        pmos("pcas", "vcas", "mirror", "VDD", 8, 1),
    ]
    return nmos_list, pmos_list


def servo_devices():
    """XOUT level servo. The error amplifier's pair and its mirror are each
    drawn as two halves of every device, placed A B B A."""
    nmos_list = [
        nmos("ms", "XIN", "gs", "mss", 12, 0.5, ng=2),
        nmos("mssw", "mss", "code5b", "VSS", 4, 0.13),
        nmos("invc5", "code5b", "CODE5", "VSS", 0.5, 0.13),
        nmos("hold", "vb", "CODE5", "VSS", 1, 0.13),
        nmos("vboff", "vb", "enb", "VSS", 1, 0.13),
        nmos("inven", "enb", "en", "VSS", 0.5, 0.13),
        nmos("tsw", "tb", "en", "VSS", 2, 0.13),
    ]
    pmos_list = [
        pmos("tail", "tail", "mirror", "VDD", 1, 8),
        pmos("invc5", "code5b", "CODE5", "VDD", 1, 0.13),
        pmos("inven", "enb", "en", "VDD", 1, 0.13),
    ]
    for side in (1, 2, 2, 1):
        drain = "o1" if side == 1 else "vb"
        nmos_list.append(nmos(f"n{side}", drain, "o1", "VSS", 1, 2))
        pmos_list.append(pmos(f"p{side}", drain, "vt" if side == 1 else "xlp", "tail", 2, 2))
    return nmos_list, pmos_list


# ---------------------------------------------------------------------------
# Common-centroid DAC array
# ---------------------------------------------------------------------------
# Point symmetry about the array centre: every unit at (r, c) has its
# partner of the same bit at (7 - r, 7 - c). Bit 0 and the IREF diode take
# the two centre units.
def dac_map():
    owner = {}
    for r in range(8):
        for c in range(8):
            if (r + c) % 2 == 1:
                owner[(r, c)] = 5
            elif r % 2 == 0 and r < 4:
                owner[(r, c)] = 4
            elif r % 2 == 1 and r >= 4:
                owner[(r, c)] = 4
    pairs = {3: [(1, 3), (1, 7), (3, 1), (3, 5)], 2: [(1, 1), (1, 5)], 1: [(3, 7)]}
    for bit, cells in pairs.items():
        for r, c in cells:
            owner[(r, c)] = bit
            owner[(7 - r, 7 - c)] = bit
    owner[(3, 3)] = 0
    owner[(4, 4)] = "diode"
    return owner


def dac_unit(owner, name):
    if owner is None:
        return pmos(name, "VDD", "VDD", "VDD", 8, 1)
    if owner == "diode":
        return pmos(name, "mirror", "mirror", "VDD", 8, 1)
    return pmos(name, "XOUT", f"gate{owner}", "VDD", 8, 1)


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
AMP_ROWS = 3
PORTS = ["XIN", "XOUT", "IREF", "PD", "BYPASS", "CODE5", "CODE4", "CODE3",
         "CODE2", "CODE1", "CODE0", "VDD", "VSS"]


def build(path):
    core = Core()

    # feedback resistor, gate stopper, cascode bias resistor and servo loop zero
    core.row([
        {"kind": "res", "pcell": "rppd", "params": {"w": "4u", "l": "2u", "b": 0},
         "terms": ["XIN", "gate"], "strips": ["XIN", "VSS"], "gate": "gate", "w": 0},
        rhigh(10, "XOUT", "XIN"),
        {"kind": "res", "pcell": "rppd", "params": {"w": "1u", "l": "20u", "b": 3},
         "terms": ["rsrc", "VSS"], "strips": ["rsrc", "VSS"], "w": 0},
        rhigh(25, "vz", "vb"),
    ])

    # servo resistors: sink gate bias, XOUT divider and target divider
    core.row([rhigh(20, "gs", "vb"), rhigh(30, "XOUT", "xlp"), rhigh(30, "xlp", "VSS"),
              rhigh(37, "VDD", "vt"), rhigh(13, "vt", "tb")])

    # amplifier, three rows of four main and two cascode groups
    # Each cascode group sits between the two main groups that feed it, so
    # the drain track of a row reaches only its own six groups.
    for row in range(AMP_ROWS):
        amp = [tie("ptap", 10)]
        for half in range(2):
            group = 2 * row + half
            amp += [
                nmos(f"amp{2 * group}", "drain", "gate", "VSS", 80, 0.3, ng=8),
                nmos(f"cas{group}", "XOUT", "vcas", "drain", 80, 0.13, ng=8),
                nmos(f"amp{2 * group + 1}", "drain", "gate", "VSS", 80, 0.3, ng=8),
                tie("ptap", 10),
            ]
        core.row(amp)

    nmos_list, pmos_list = logic_devices()
    servo_nmos, servo_pmos = servo_devices()
    core.row(with_ties(nmos_list, "ptap"))
    core.row(with_ties(servo_nmos, "ptap"))
    core.row(with_ties(pmos_list, "ntap"), well=True)
    core.row(with_ties(servo_pmos, "ntap"), well=True)

    # Servo loop capacitor, five 10 um fingers over two rows. A row of four
    # would put its middle finger over 20 um from the well ties (LU.a).
    for fingers in (3, 2):
        core.row(with_ties([pmos("cc", "VDD", "vz", "VDD", 10 * fingers, 10, ng=fingers)],
                           "ntap"), well=True)

    owner = dac_map()
    array_rows = []
    for r in range(-1, 9):
        units = [tie("ntap", 8)]
        for c in range(-1, 9):
            units.append(dac_unit(owner.get((r, c)), f"dac_{r}_{c}"))
        units.append(tie("ntap", 8))
        array_rows.append(core.row(units, well=True))

    caps(core, array_rows)
    core.finish(PORTS, ["mirror", "gate5", "gate4", "vcas", "VDD"])

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    core.layout.write(path)
    box = core.top.bbox().to_dtype(0.001)
    print(f"core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


# ---------------------------------------------------------------------------
# Capacitor column
# ---------------------------------------------------------------------------
# The cmim sit in a column at the right, the first four under the DAC array
# and the rest over it. Each top plate leaves on TopMetal1 to a stack beside
# the column. The Metal5 bottom plates on VDD are joined by one strip, and the
# servo's coupling cap, whose bottom plate is XIN, has its own strip at the foot
# of the column. The Metal3 jumpers from the stacks to the spines cross the
# rows at mid-device height, where no track lies. The coupling cap's plate is
# all antenna on the sink's gate, so it stays under about 1,100 um2.
CAPS = [                # top plate, bottom plate, side
    ("gs",     "XIN", 32),
    ("vb",     "VDD", 26),
    ("xlp",    "VDD", 36),
    ("vcas",   "VDD", 40),
    ("mirror", "VDD", 36),
    ("gate5",  "VDD", 36),
    ("gate4",  "VDD", 26),
]
UNDER_ARRAY = 4
CAP_GAP     = 3.0


def caps(core, array_rows):
    right = max(x_end for _, _, x_end, _ in core.rows) + 5.0
    bands = sorted(y0 + height / 2 for y0, height, _, kinds in core.rows if "res" not in kinds)
    y = array_rows[0][0] + 2.0 - sum(side + CAP_GAP for _, _, side in CAPS[:UNDER_ARRAY])

    # The column is moved until the nearest band runs through the middle of
    # the coupling cap, whose top plate takes that band.
    half = CAPS[0][2] / 2
    y = grid(min(bands, key=lambda band: abs(band - y - half)) - half)
    plates = []
    for _, _, side in CAPS:
        core.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, right - side, y)
        plates.append((right - side, y, right, y + side))
        y += side + CAP_GAP

    # top plates
    stack_x = right + 3.5
    used = []
    for (net, _, _), plate in zip(CAPS, plates):
        band = next(b for b in bands if plate[1] + 3 < b < plate[3] - 3 and b not in used)
        used.append(band)
        core.box("TopMetal1", plate[2] - 4.0, band - 1.0, stack_x + 0.82, band + 1.0)
        core.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1",
                                 "vn_columns": 2, "vn_rows": 2,
                                 "vt1_columns": 1, "vt1_rows": 1}, stack_x, grid(band))
        core.jumpers.append((net, grid(band), stack_x))

    # bottom plates
    for net in ("XIN", "VDD"):
        joined = [plate for (_, bottom, _), plate in zip(CAPS, plates) if bottom == net]
        low, high = joined[0][1], joined[-1][3]
        band = max(b for b in bands if b < high - 1.0 and b not in used)
        used.append(band)
        core.box("Metal5", right - 1.0, min(low, band) - 0.6, right + 0.6, high + 0.6)
        core.box("Metal5", right - 1.0, band - 0.5, right + 1.6, band + 0.5)
        core.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5",
                                 "vn_columns": 2, "vn_rows": 2}, right + 1.4, grid(band))
        core.jumpers.append((net, grid(band), right + 1.4))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
