"""Placement, straight routing, vias, taps and labels for cells drawn with the kit's PCells."""

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass, field

import klayout.db as db

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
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
M1_WIDTH = 0.16
M1_SPACE = 0.18
M1_ENDCAP = 0.05
VIA1 = 0.19
VIA1_IN_M1 = 0.01
VIA1_IN_M2 = 0.005
M2_WIDTH = 0.20
M2_AREA = 0.144
NWELL_AROUND_PACTIV = 0.31
NWELL_AROUND_NTAP = 0.24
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
    column: int = 0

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

    def pcell(self, kind, w, l, ng=1):
        """The PCell variant of a transistor and its active area at the variant's origin."""
        if kind not in ("nmos", "pmos"):
            raise LayoutError(f"device kind '{kind}' is neither nmos nor pmos")
        params = {"w": f"{w}u", "l": f"{l}u", "ng": ng}
        if kind == "pmos":
            params["model"] = "sg13_lv_pmos"
        cell = self.layout.create_cell(kind, PCELL_LIBRARY, params)
        if cell is None:
            raise LayoutError(f"the PCell {kind} could not be made")
        activ = self._boxes(cell, "Activ")
        if len(activ) != 1:
            raise LayoutError(f"the PCell {kind} drew {len(activ)} active areas")
        return cell, activ[0]

    def mos(self, name, kind, w, l, nets, x, y, ng=1, align="left"):
        """Place a transistor with the lower left (or lower right) corner of its active area at (x, y)."""
        if name in self.devices:
            raise LayoutError(f"device {name} is placed twice")
        pcell, origin = self.pcell(kind, w, l, ng)
        anchor = origin.left if align == "left" else origin.right
        shift = db.DTrans(snap(x - anchor), snap(y - origin.bottom))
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

    def gate_pad(self, device, y, finger=0, side=None, reach=True):
        """Contact a gate at height y, up to Metal2, running its poly out to the pad.

        With side "s" or "d" the pad moves towards that strip, far enough to keep Metal1 clear
        of a line drawn over the other strip.
        """
        gate = device.gates[finger]
        if gate.bottom <= y <= gate.top:
            raise LayoutError(f"{device.name}: a gate pad at y={y:.3f} would sit on the gate")
        clearance = abs(y - (device.activ.top if y > gate.top else device.activ.bottom))
        if clearance < POLY_PAD / 2 + POLY_CONT_TO_ACTIV:
            raise LayoutError(f"{device.name}: gate pad {clearance:.3f} um from its active area")
        x = gate.center().x
        if side == "s":
            x = device.drain.left - M1_SPACE - GATE_M1_PAD[0] / 2
        elif side == "d":
            x = device.source.right + M1_SPACE + GATE_M1_PAD[0] / 2
        elif side is not None:
            raise LayoutError(f"{device.name}: unknown pad side '{side}'")
        if not (x - POLY_PAD / 2 < gate.right and x + POLY_PAD / 2 > gate.left):
            raise LayoutError(f"{device.name}: the moved pad no longer meets its gate")
        x = snap(x)
        if reach:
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
        # The first contact is put on the grid and the rest follow at the pitch, which is a whole number of grid
        # steps. Snapping each one on its own could round two neighbours towards each other, past the spacing.
        # A grid step is kept free at either end for the rounding of the first.
        count = max(1, int((activ.width() - 2 * CONT_IN_ACTIV - 2 * GRID + CONT_SPACE) // (CONT + CONT_SPACE)))
        span = count * CONT + (count - 1) * CONT_SPACE
        start = snap(activ.center().x - span / 2 + CONT / 2)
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


# TWO-ROW CELLS

TRACK_PITCH = 0.55
ACTIV_GAP = 0.5          # between neighbouring columns
STRAP_PITCH = 0.6
RAIL_WIDTH = 0.5
ROW_BASE = 1.0           # lower edge of the nmos row above the cell's lower edge
CHANNEL_MARGIN = 0.45    # from a row's active areas to the nearest track
SUPPLIES = ("VDD", "VSS")


def track_net(track):
    return track.split("#", 1)[0]


@dataclass
class Column:
    nmos: Device = None
    pmos: Device = None
    through: dict = field(default_factory=dict)   # terminal (d or s) to net joined straight across
    shared_gate: bool = False

    def devices(self):
        return [d for d in (self.nmos, self.pmos) if d is not None]

    def offset_side(self):
        """The side of the gate that its pads move to, away from a line drawn straight across."""
        if len(self.through) > 1:
            raise LayoutError(f"column of {self.nmos.name} and {self.pmos.name} joins both "
                              "source and drain straight across, which leaves no room for a gate pad")
        if "d" in self.through:
            return "s"
        if "s" in self.through:
            return "d"
        return None


def pair_columns(devices):
    """Group devices into columns and find what each column can join without a track."""
    columns = {}
    for device in devices:
        column = columns.setdefault(device.column, Column())
        if getattr(column, device.kind) is not None:
            raise LayoutError(f"column {device.column} holds two {device.kind} devices")
        setattr(column, device.kind, device)
    for column in columns.values():
        if column.nmos and column.pmos:
            for t in ("d", "s"):
                net = column.nmos.nets[t]
                if net == column.pmos.nets[t] and net not in SUPPLIES:
                    column.through[t] = net
            column.shared_gate = (column.nmos.nets["g"] == column.pmos.nets["g"]
                                  and column.nmos.l == column.pmos.l)
            column.offset_side()
    return [columns[k] for k in sorted(columns)]


def assign_tracks(devices, tracks):
    """Pick a track for every terminal that needs one, so that no stub crosses a gate pad.

    In every column the nmos source and drain tracks lie below its gate track, the pmos ones
    above, and an nmos gate that is not shared lies below the pmos gate of its column. A
    terminal joined straight across its column needs no track. Returns
    {(device, terminal): track index}, or raises LayoutError.
    """
    if len(set(tracks)) != len(tracks):
        raise LayoutError("a track is listed twice")
    index = {}
    for i, name in enumerate(tracks):
        index.setdefault(track_net(name), []).append(i)

    choice = {}
    for column in pair_columns(devices):
        wanted = []
        for device in column.devices():
            rail = "VSS" if device.kind == "nmos" else "VDD"
            for t in ("s", "d"):
                if device.nets[t] != rail and t not in column.through:
                    wanted.append((device, t))
            if not (column.shared_gate and device.kind == "pmos"):
                wanted.append((device, "g"))
        for device, t in wanted:
            if device.nets[t] not in index:
                raise LayoutError(f"{device.name}: net {device.nets[t]} has no track")

        best = None
        for combo in _combinations([index[d.nets[t]] for d, t in wanted]):
            picked = dict(zip(((d.name, t) for d, t in wanted), combo))
            if not _feasible(column, picked):
                continue
            reach = sum(i if d.kind == "nmos" else -i for (d, t), i in zip(wanted, combo))
            if best is None or reach < best[0]:
                best = (reach, picked)
        if best is None:
            names = " and ".join(d.name for d in column.devices())
            raise LayoutError(f"{names}: no order of the tracks {tracks} keeps every source and drain "
                              "between its row and its gate")
        choice.update(best[1])
        if column.shared_gate:
            choice[(column.pmos.name, "g")] = choice[(column.nmos.name, "g")]
    return choice


def _feasible(column, picked):
    gates = {}
    for device in column.devices():
        gate = picked.get((device.name, "g"), picked.get((column.nmos.name, "g")) if column.nmos else None)
        gates[device.kind] = gate
        for t in ("s", "d"):
            i = picked.get((device.name, t))
            if i is None:
                continue
            if device.kind == "nmos" and i >= gate:
                return False
            if device.kind == "pmos" and i <= gate:
                return False
    if column.nmos and column.pmos and not column.shared_gate and gates["nmos"] >= gates["pmos"]:
        return False
    return True


def _combinations(options):
    if not options:
        yield ()
        return
    for first in options[0]:
        for rest in _combinations(options[1:]):
            yield (first,) + rest


class TwoRowCell(CellLayout):
    """nmos devices in a lower row, pmos in an upper row, Metal2 tracks in the channel between.

    Devices stand in columns, an nmos below a pmos. A pair with one gate net shares a straight
    poly, and a pair with one drain (or source) net is joined by a straight Metal1 line, whose
    gate pads move to the other side. Every other terminal reaches its net's track straight up
    or down. A net with several tracks and no line across, or a supply with a track, is joined
    by a Metal1 strap at the right-hand edge.
    """

    def __init__(self, name, sizes, kit=KIT):
        super().__init__(name, kit)
        self.sizes = dict(sizes)
        self.planned = []
        self.rail_strips = {"VDD": [], "VSS": []}

    def add(self, name, kind, d, g, s, column=None):
        if name not in self.sizes:
            raise LayoutError(f"{self.name}: the sizes give no w and l for {name}")
        w, l = self.sizes[name]
        device = Device(name, kind, w, l, {"d": d, "g": g, "s": s})
        device.column = len([p for p in self.planned if p.kind == kind]) if column is None else column
        self.planned.append(device)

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
        columns = pair_columns(self.planned)

        # ROWS
        nmos_top = ROW_BASE + max((d.w for d in self.planned if d.kind == "nmos"), default=0.0)
        track_y = [snap(nmos_top + CHANNEL_MARGIN + i * TRACK_PITCH) for i in range(len(tracks))]
        y_p = snap(track_y[-1] + CHANNEL_MARGIN)
        x = 0.6
        for column in columns:
            # right-align the pair, so drains and gates of equal length line up
            right = snap(x + max(self.pcell(d.kind, d.w, d.l)[1].width() for d in column.devices()))
            for device in column.devices():
                y = ROW_BASE if device.kind == "nmos" else y_p
                self.mos(device.name, device.kind, device.w, device.l, device.nets, right, y, align="right")
            x = snap(right + ACTIV_GAP)
        pmos_top = y_p + max((d.w for d in self.planned if d.kind == "pmos"), default=0.0)

        # CHANNEL
        landings = {i: [] for i in range(len(tracks))}
        lines = {}
        for column in columns:
            side = column.offset_side()
            for t, net in column.through.items():
                bottom = self.devices[column.nmos.name].terminal(t)
                top = self.devices[column.pmos.name].terminal(t)
                self.rect("Metal1", box(bottom.left, bottom.center().y, bottom.right, top.center().y))
                lines.setdefault(net, []).append(bottom.center().x)
            for device in column.devices():
                placed = self.devices[device.name]
                for t in ("s", "d"):
                    key = (device.name, t)
                    if key in choice:
                        landings[choice[key]].append(self.stub(placed.terminal(t), track_y[choice[key]]))
                    elif t not in column.through:
                        self.rail_strips["VSS" if device.kind == "nmos" else "VDD"].append(placed.terminal(t))
            if column.shared_gate:
                i = choice[(column.nmos.name, "g")]
                landings[i].append(self.shared_gate_pad(self.devices[column.nmos.name],
                                                        self.devices[column.pmos.name], track_y[i], side))
            else:
                for device in column.devices():
                    i = choice[(device.name, "g")]
                    landings[i].append(self.gate_pad(self.devices[device.name], track_y[i], side=side))

        nets = {}
        for i, name in enumerate(tracks):
            nets.setdefault(track_net(name), []).append(i)
        for net, xs in lines.items():
            for i in nets.get(net, []):
                if landings[i]:
                    for line_x in xs:
                        self.via1(line_x, track_y[i])
                        landings[i].append(line_x)

        right = max(d.activ.right for d in self.devices.values())
        strap_x = snap(right + STRAP_PITCH + 0.1)
        strapped = []
        for net, members in nets.items():
            used = [i for i in members if landings[i]]
            if net in SUPPLIES or (len(used) > 1 and net not in lines):
                strapped.append((net, used, strap_x))
                for i in used:
                    landings[i].append(strap_x)
                strap_x = snap(strap_x + STRAP_PITCH)
        width = snap(max(strap_x, right + 0.6) + 0.1) if strapped else snap(right + 0.6)

        for i, xs in landings.items():
            if xs:
                self.track(track_y[i], *span(xs))

        # SUPPLIES
        tap_height = 0.3
        self.vss_y = vss_y = snap(RAIL_WIDTH / 2 + 0.1)
        self.vdd_y = vdd_y = snap(pmos_top + 0.45 + tap_height / 2)
        top = snap(vdd_y + tap_height / 2 + NWELL_AROUND_NTAP)
        self.rail(0, width, vss_y, RAIL_WIDTH)
        self.rail(0, width, vdd_y, RAIL_WIDTH)
        self.tap("ptap", 0.3, width - 0.3, vss_y, tap_height)
        self.tap("ntap", 0.3, width - 0.3, vdd_y, tap_height)
        self.nwell(box(0, y_p - NWELL_AROUND_PACTIV, width, top))
        pmos = [self.devices[d.name].activ for d in self.planned if d.kind == "pmos"]
        if pmos:
            # one implant over the whole row, so neighbouring devices leave no pSD notch
            self.rect("pSD", box(min(b.left for b in pmos) - PSD_AROUND_ACTIV, y_p - PSD_TO_NGATE,
                                 max(b.right for b in pmos) + PSD_AROUND_ACTIV, pmos_top + PSD_TO_NGATE))
        for net, strips in self.rail_strips.items():
            for strip in strips:
                self.stub(strip, vss_y if net == "VSS" else vdd_y, via=False)
        for net, used, strap in strapped:
            heights = [track_y[i] for i in used]
            ends = heights + ([vss_y] if net == "VSS" else [vdd_y] if net == "VDD" else [])
            self.strap(strap, *span(ends), vias=heights)

        self.width, self.height = width, top
        self.track_y = dict(zip(tracks, track_y))

        # PORTS
        for net in ports:
            if net in SUPPLIES:
                self.label(net, "Metal1", width / 2, vss_y if net == "VSS" else vdd_y)
                continue
            used = [i for i in nets.get(net, []) if landings[i]]
            if used:
                self.label(net, "Metal2", landings[used[0]][0], track_y[used[0]])
            elif net in lines:
                self.label(net, "Metal1", lines[net][0], (track_y[0] + track_y[-1]) / 2)
            else:
                raise LayoutError(f"port {net} has no track or line in {self.name}")
        return self

    def shared_gate_pad(self, nmos, pmos, y, side):
        """One straight poly from the nmos gate to the pmos gate, contacted at height y."""
        lower, upper = nmos.gates[0], pmos.gates[0]
        if abs(lower.center().x - upper.center().x) > 1e-6:
            raise LayoutError(f"{nmos.name} and {pmos.name}: the gates do not line up")
        self.rect("GatPoly", box(lower.left, lower.center().y, lower.right, upper.center().y))
        return self.gate_pad(nmos, y, side=side, reach=False)


# SIZES AND SCRIPTS

def read_sizes(path, cell):
    """The {device: (w, l)} table of one cell from a sizes file."""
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
