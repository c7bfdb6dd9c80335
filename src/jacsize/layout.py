"""Placement, straight routing, vias, taps and labels for cells drawn with the kit's PCells."""

import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
}

# DESIGN RULES (um)
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_POLY = 0.07
CONT_IN_ACTIV = 0.07
POLY_CONT_TO_ACTIV = 0.14
POLY_WIDTH = 0.13
POLY_SPACE = 0.18
POLY_END = 0.18
M1_WIDTH = 0.16
M1_SPACE = 0.18
M1_ENDCAP = 0.05
M1_AREA = 0.09
VIA1 = 0.19
VIA1_SPACE = 0.22
VIA1_IN_M1 = 0.01
VIA1_IN_M2 = 0.005
M2_WIDTH = 0.20
M2_SPACE = 0.21
M2_AREA = 0.144
ACTIV_SPACE = 0.21
NWELL_AROUND_PACTIV = 0.31
NWELL_AROUND_NTAP = 0.24
NWELL_TO_NACTIV = 0.31
PSD_AROUND_ACTIV = 0.18
PSD_TO_NGATE = 0.30

# DERIVED SHAPES
M1_LANDING = (VIA1 + 2 * VIA1_IN_M1, VIA1 + 2 * M1_ENDCAP)   # 0.21 x 0.29, endcaps along a vertical stub
M2_LANDING = (VIA1 + 2 * M1_ENDCAP, VIA1 + 2 * VIA1_IN_M2)   # 0.29 x 0.20, endcaps along a horizontal track
POLY_PAD = CONT + 2 * CONT_IN_POLY                            # 0.30 square
GATE_M1_PAD = (0.26, 0.36)                                    # holds the contact and a via, and meets M1.d


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def load_kit(kit=KIT):
    """Register the kit's PCell library, or stop with the reason."""
    if kit != KIT:
        raise LayoutError(f"kit '{kit}' is not supported; jacsize draws on {KIT} only")
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the SG13_dev PCells cannot be found")
    python = os.path.join(root, KIT, "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        raise LayoutError(f"no KLayout PCell library for {KIT} under {root}")
    if db.Library.library_by_name(PCELL_LIBRARY) is None:
        for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
            if path not in sys.path:
                sys.path.append(path)
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name(PCELL_LIBRARY) is None:
        raise LayoutError(f"the {PCELL_LIBRARY} library did not register")


def box(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def centred(x, y, width, height):
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


@dataclass
class Device:
    name: str
    kind: str            # nmos or pmos
    w: float
    l: float
    nets: dict           # terminal (d, g, s) to net
    activ: db.DBox = None
    strips: list = field(default_factory=list)   # Metal1 over the diffusions, left to right
    gates: list = field(default_factory=list)    # GatPoly fingers, left to right

    @property
    def source(self):
        return self.strips[0]

    @property
    def drain(self):
        return self.strips[-1]

    def terminal(self, which):
        if which == "s":
            return self.source
        if which == "d":
            return self.drain
        raise LayoutError(f"{self.name}: unknown terminal '{which}'")


class CellLayout:
    """One cell drawn flat in its own top cell, with PCell devices as subcells."""

    def __init__(self, name, kit=KIT):
        load_kit(kit)
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.devices = {}
        self.labels = []

    def layer(self, name):
        if name not in LAYERS:
            raise LayoutError(f"unknown layer '{name}'")
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, shape):
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layer(layer)))

    # DEVICES

    def mos(self, name, kind, w, l, nets, x, y, ng=1):
        """Place a PCell transistor with its active area's lower left corner at (x, y)."""
        if kind not in ("nmos", "pmos"):
            raise LayoutError(f"{name}: device kind '{kind}' is neither nmos nor pmos")
        if name in self.devices:
            raise LayoutError(f"device {name} is placed twice")
        params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}
        if kind == "pmos":
            params["model"] = "sg13_lv_pmos"
        pcell = self.layout.create_cell(kind, PCELL_LIBRARY, params)
        if pcell is None:
            raise LayoutError(f"{name}: the PCell {kind} could not be made")
        activ = self._boxes(pcell, "Activ")
        if len(activ) != 1:
            raise LayoutError(f"{name}: the PCell drew {len(activ)} active areas")
        origin = activ[0]
        shift = db.DTrans(snap(x - origin.left), snap(y - origin.bottom))
        self.top.insert(db.DCellInstArray(pcell.cell_index(), shift))

        device = Device(name, kind, w, l, dict(nets))
        device.activ = origin.transformed(shift)
        strips = [b.transformed(shift) for b in self._boxes(pcell, "Metal1")]
        gates = [b.transformed(shift) for b in self._boxes(pcell, "GatPoly")]
        device.strips = sorted(strips, key=lambda b: b.left)
        device.gates = sorted(gates, key=lambda b: b.left)
        if len(device.strips) != ng + 1 or len(device.gates) != ng:
            raise LayoutError(f"{name}: the PCell drew {len(device.strips)} diffusion strips "
                              f"and {len(device.gates)} gates for ng={ng}")
        self.devices[name] = device
        return device

    def _shapes(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.layer(layer))).merged()

    def _boxes(self, cell, layer):
        dbu = self.layout.dbu
        return [db.DBox(p.bbox().left * dbu, p.bbox().bottom * dbu, p.bbox().right * dbu,
                        p.bbox().top * dbu) for p in self._shapes(cell, layer).each()]

    # WIRING

    def via1(self, x, y):
        """Via1 with a vertical-stub landing on Metal1 and a horizontal-track landing on Metal2."""
        self.rect("Via1", centred(x, y, VIA1, VIA1))
        self.rect("Metal1", centred(x, y, *M1_LANDING))
        self.rect("Metal2", centred(x, y, *M2_LANDING))

    def stub(self, strip, y, via=True):
        """Metal1 from a diffusion strip straight up or down to height y."""
        x = strip.center().x
        if strip.bottom <= y <= strip.top:
            raise LayoutError(f"stub at x={x:.3f} ends inside its own strip")
        self.rect("Metal1", box(strip.left, strip.center().y, strip.right, y))
        if via:
            self.via1(x, y)
        return x

    def gate_pad(self, device, y, finger=0):
        """Run a gate's poly out to height y and contact it there, up to Metal2."""
        gate = device.gates[finger]
        x = gate.center().x
        if gate.bottom <= y <= gate.top:
            raise LayoutError(f"{device.name}: a gate pad at y={y:.3f} would sit on the gate")
        clearance = abs(y - (device.activ.top if y > gate.top else device.activ.bottom))
        if clearance < POLY_PAD / 2 + POLY_CONT_TO_ACTIV:
            raise LayoutError(f"{device.name}: gate pad {clearance:.3f} um from its active area")
        self.rect("GatPoly", box(gate.left, gate.center().y, gate.right, y))
        self.rect("GatPoly", centred(x, y, POLY_PAD, POLY_PAD))
        self.rect("Cont", centred(x, y, CONT, CONT))
        self.rect("Metal1", centred(x, y, *GATE_M1_PAD))
        self.via1(x, y)
        return x

    def track(self, y, x0, x1):
        """Horizontal Metal2 that covers the landings of vias at x0 and x1."""
        left, right = min(x0, x1) - M2_LANDING[0] / 2, max(x0, x1) + M2_LANDING[0] / 2
        short = M2_AREA / M2_WIDTH - (right - left)
        if short > 0:
            left, right = left - short / 2, right + short / 2
        self.rect("Metal2", box(left, y - M2_WIDTH / 2, right, y + M2_WIDTH / 2))

    def strap(self, x, y0, y1, vias=()):
        """Vertical Metal1 from y0 to y1 with a via at each height in vias."""
        self.rect("Metal1", box(x - M1_WIDTH / 2, y0, x + M1_WIDTH / 2, y1))
        for y in vias:
            self.via1(x, y)

    # SUPPLIES

    def rail(self, x0, x1, y, width):
        return self.rect("Metal1", box(x0, y - width / 2, x1, y + width / 2))

    def tap(self, kind, x0, x1, y, height=0.3):
        """A row of substrate (ptap) or well (ntap) contacts centred at height y, with its Metal1."""
        if kind not in ("ptap", "ntap"):
            raise LayoutError(f"unknown tap kind '{kind}'")
        activ = box(x0, y - height / 2, x1, y + height / 2)
        self.rect("Activ", activ)
        if kind == "ptap":
            self.rect("pSD", activ.enlarged(PSD_AROUND_ACTIV, PSD_AROUND_ACTIV))
        count = max(1, int((activ.width() - 2 * CONT_IN_ACTIV + CONT_SPACE) // (CONT + CONT_SPACE)))
        span = count * CONT + (count - 1) * CONT_SPACE
        start = activ.center().x - span / 2 + CONT / 2
        for i in range(count):
            self.rect("Cont", centred(start + i * (CONT + CONT_SPACE), y, CONT, CONT))
        self.rect("Metal1", box(activ.left + CONT_IN_ACTIV - M1_ENDCAP, y - CONT / 2,
                                activ.right - CONT_IN_ACTIV + M1_ENDCAP, y + CONT / 2))
        return activ

    def nwell(self, shape):
        return self.rect("NWell", shape)

    # LABELS

    def label(self, net, layer, x, y):
        """Name a net on metal: a text and a small pin shape at (x, y), which must lie on the metal."""
        if layer not in ("Metal1", "Metal2"):
            raise LayoutError(f"port {net}: labels go on Metal1 or Metal2, not {layer}")
        point = db.DPoint(snap(x), snap(y))
        metal = self.region(layer).merged()
        probe = db.Region(db.Box(round(point.x * 1000) - 1, round(point.y * 1000) - 1,
                                 round(point.x * 1000) + 1, round(point.y * 1000) + 1))
        if (probe & metal).is_empty():
            raise LayoutError(f"port {net}: the label at ({x:.3f}, {y:.3f}) is not on {layer}")
        self.top.shapes(self.layer(layer + ".text")).insert(db.DText(net, db.DTrans(point)))
        self.rect(layer + ".pin", centred(point.x, point.y, 0.1, 0.1))
        self.labels.append((net, layer, point.x, point.y))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        return path

    def bbox(self):
        return self.top.dbbox()


def span(values):
    values = list(values)
    return min(values), max(values)


def ceil_to_grid(value):
    return snap(math.ceil(value / GRID - 1e-9) * GRID)


# TWO-ROW CELLS

TRACK_PITCH = 0.55
ACTIV_GAP = 0.7          # between neighbouring devices of one row
STRAP_PITCH = 0.6
RAIL_WIDTH = 0.5
ROW_BASE = 1.0           # lower edge of the nmos row above the cell's lower edge
CHANNEL_MARGIN = 0.45    # from a row's active areas to the nearest track
SUPPLIES = ("VDD", "VSS")
EDGE_MARGIN = 0.3        # from a cell edge to the end of a track's landing


def track_net(track):
    return track.split("#", 1)[0]


def assign_tracks(devices, tracks):
    """Pick a track for every non-rail terminal so that no stub crosses its own gate pad.

    An nmos device's source and drain tracks must lie below its gate track and a pmos
    device's above it. Returns {(device, terminal): track index}, or raises LayoutError.
    """
    if len(set(tracks)) != len(tracks):
        raise LayoutError("a track is listed twice")
    index = {}
    for i, name in enumerate(tracks):
        index.setdefault(track_net(name), []).append(i)

    choice = {}
    for device in devices:
        rail = "VSS" if device.kind == "nmos" else "VDD"
        wanted = [t for t in ("s", "d", "g") if not (t != "g" and device.nets[t] == rail)]
        for t in wanted:
            if device.nets[t] not in index:
                raise LayoutError(f"{device.name}: net {device.nets[t]} has no track")
        best = None
        for combo in _combinations([index[device.nets[t]] for t in wanted]):
            picked = dict(zip(wanted, combo))
            if "g" in picked:
                gate = picked["g"]
                others = [picked[t] for t in picked if t != "g"]
                if device.kind == "nmos" and any(o >= gate for o in others):
                    continue
                if device.kind == "pmos" and any(o <= gate for o in others):
                    continue
            reach = sum(picked.values()) if device.kind == "nmos" else -sum(picked.values())
            if best is None or reach < best[0]:
                best = (reach, picked)
        if best is None:
            raise LayoutError(f"{device.name}: no order of the tracks {tracks} keeps its source and "
                              f"drain on the {'lower' if device.kind == 'nmos' else 'upper'} side "
                              f"of its gate")
        for t, i in best[1].items():
            choice[(device.name, t)] = i
    return choice


def _combinations(options):
    if not options:
        yield ()
        return
    for first in options[0]:
        for rest in _combinations(options[1:]):
            yield (first,) + rest


class TwoRowCell(CellLayout):
    """nmos devices in a lower row, pmos in an upper row, Metal2 tracks in the channel between.

    Each terminal reaches its net's track straight up or down, on Metal1 for a diffusion
    and on poly for a gate. A net with several tracks, or a supply with a track, is joined
    by a Metal1 strap at the right-hand edge.
    """

    def __init__(self, name, sizes, kit=KIT):
        super().__init__(name, kit)
        self.sizes = dict(sizes)
        self.planned = []
        self.rail_strips = {"VDD": [], "VSS": []}

    def add(self, name, kind, d, g, s):
        if name not in self.sizes:
            raise LayoutError(f"{self.name}: the sizes give no w and l for {name}")
        w, l = self.sizes[name]
        self.planned.append(Device(name, kind, w, l, {"d": d, "g": g, "s": s}))

    def build(self, tracks, ports):
        if not self.planned:
            raise LayoutError(f"{self.name}: no devices")
        unused = sorted(set(self.sizes) - {d.name for d in self.planned})
        if unused:
            raise LayoutError(f"{self.name}: the sizes name {', '.join(unused)}, which the cell does not draw")
        for device in self.planned:
            if device.w < 0.3:
                raise LayoutError(f"{device.name}: width {device.w} um is below the 0.3 um that the "
                                  "straight-strip layout draws")
        choice = assign_tracks(self.planned, tracks)
        nmos = [d for d in self.planned if d.kind == "nmos"]
        pmos = [d for d in self.planned if d.kind == "pmos"]

        # ROWS
        y_n = ROW_BASE
        self._row(nmos, y_n)
        nmos_top = y_n + max((d.w for d in nmos), default=0.0)
        track_y = [snap(nmos_top + CHANNEL_MARGIN + i * TRACK_PITCH) for i in range(len(tracks))]
        y_p = snap(track_y[-1] + CHANNEL_MARGIN)
        self._row(pmos, y_p)
        pmos_top = y_p + max((d.w for d in pmos), default=0.0)

        # CHANNEL
        landings = {i: [] for i in range(len(tracks))}
        for device in self.planned:
            placed = self.devices[device.name]
            for t in ("s", "d"):
                key = (device.name, t)
                strip = placed.terminal(t)
                if key in choice:
                    x = self.stub(strip, track_y[choice[key]])
                    landings[choice[key]].append(x)
                else:
                    self.rail_strips["VSS" if device.kind == "nmos" else "VDD"].append(strip)
            i = choice[(device.name, "g")]
            landings[i].append(self.gate_pad(placed, track_y[i]))

        right = max(d.activ.right for d in self.devices.values())
        strap_x = snap(right + STRAP_PITCH + 0.1)
        strapped = []
        nets = {}
        for i, name in enumerate(tracks):
            nets.setdefault(track_net(name), []).append(i)
        for net, members in nets.items():
            used = [i for i in members if landings[i]]
            if net in SUPPLIES or len(used) > 1:
                strapped.append((net, used, strap_x))
                for i in used:
                    landings[i].append(strap_x)
                strap_x = snap(strap_x + STRAP_PITCH)
        width = snap(strap_x + 0.1)

        # a port's first track runs across the cell, so the level above can reach it anywhere
        port_tracks = {next((i for i in nets.get(net, []) if landings[i]), None)
                       for net in ports if net not in SUPPLIES}
        for i, xs in landings.items():
            if i in port_tracks:
                xs = xs + [EDGE_MARGIN, width - EDGE_MARGIN]
            if xs:
                self.track(track_y[i], *span(xs))

        # SUPPLIES
        tap_height = 0.3
        self.vss_y = snap(RAIL_WIDTH / 2 + 0.1)
        vdd_y = snap(pmos_top + 0.45 + tap_height / 2)
        top = snap(vdd_y + tap_height / 2 + NWELL_AROUND_NTAP)
        self.vdd_y = vdd_y
        self.rail(0, width, self.vss_y, RAIL_WIDTH)
        self.rail(0, width, vdd_y, RAIL_WIDTH)
        self.tap("ptap", 0.3, width - 0.3, self.vss_y, tap_height)
        self.tap("ntap", 0.3, width - 0.3, vdd_y, tap_height)
        self.nwell(box(0, y_p - NWELL_AROUND_PACTIV, width, top))
        for net, strips in self.rail_strips.items():
            rail_y = self.vss_y if net == "VSS" else vdd_y
            for strip in strips:
                self.stub(strip, rail_y, via=False)

        for net, used, x in strapped:
            heights = [track_y[i] for i in used]
            ends = list(heights)
            if net == "VSS":
                ends.append(self.vss_y)
            elif net == "VDD":
                ends.append(vdd_y)
            self.strap(x, *span(ends), vias=heights)

        self.width, self.height = width, top
        self.track_y = dict(zip(tracks, track_y))

        # PORTS
        for net in ports:
            if net == "VSS":
                self.label(net, "Metal1", width / 2, self.vss_y)
            elif net == "VDD":
                self.label(net, "Metal1", width / 2, vdd_y)
            else:
                first = nets.get(net)
                if not first or not any(landings[i] for i in first):
                    raise LayoutError(f"port {net} has no track in {self.name}")
                i = next(i for i in first if landings[i])
                self.label(net, "Metal2", landings[i][0], track_y[i])
        return self

    def _row(self, devices, y):
        x = 0.6
        placed = []
        for device in devices:
            placed.append(self.mos(device.name, device.kind, device.w, device.l, device.nets, x, y))
            x = snap(self.devices[device.name].activ.right + ACTIV_GAP)
        return placed


# SIZES AND SCRIPTS

def read_sizes(path, cell):
    """The {device: (w, l)} table of one cell from a sizes file."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such sizes file") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: not TOML ({error})") from None
    if cell not in table:
        raise LayoutError(f"{path}: no table [{cell}]")
    sizes = {}
    for device, entry in table[cell].items():
        if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
            raise LayoutError(f"{path}: [{cell}] {device} must give exactly w and l")
        w, l = entry["w"], entry["l"]
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (w, l)):
            raise LayoutError(f"{path}: [{cell}] {device} has a size that is not a number")
        if w < 0.15 or l < 0.13:
            raise LayoutError(f"{path}: [{cell}] {device} is below the kit's 0.15 um width or 0.13 um length")
        if abs(snap(w) - w) > 1e-9 or abs(snap(l) - l) > 1e-9:
            raise LayoutError(f"{path}: [{cell}] {device} is off the {GRID} um grid")
        sizes[device] = (float(w), float(l))
    return sizes


def script_arguments(cell, argv=None):
    import argparse

    parser = argparse.ArgumentParser(description=f"Draw {cell} into a GDS file.")
    parser.add_argument("--sizes", default="designs/dco/sizes.toml")
    parser.add_argument("--out", default=f"build/gds/{cell}.gds")
    return parser.parse_args(argv)


def run_script(cell, draw, argv=None):
    arguments = script_arguments(cell, argv)
    try:
        layout = draw(read_sizes(arguments.sizes, cell))
        layout.write(arguments.out)
    except LayoutError as error:
        sys.exit(f"{cell}: {error}")
    print(f"{cell}: {layout.width:.2f} x {layout.height:.2f} um, {arguments.out}")
