"""GDS of a placed and routed block: the DEF with the kit's stdcell layouts merged and every port labelled."""

import os
import re
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
STDCELL = "libs.ref/sg13g2_stdcell"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
ROUTED = ("Metal2", "Metal3", "Metal4", "Metal5")
DRAWING, LABEL = 0, 25
GRID = 5                                  # nm


class BlockError(Exception):
    pass


def kit_files(root=None):
    """The kit's LEF, stdcell GDS and LEF/DEF layer map, or stop with the file that is missing."""
    root = root or os.environ.get("PDK_ROOT", "")
    if not root:
        raise BlockError("PDK_ROOT is not set, so the kit's stdcell views cannot be found")
    kit = Path(root) / KIT
    files = {
        "lef": [kit / STDCELL / "lef/sg13g2_tech.lef", kit / STDCELL / "lef/sg13g2_stdcell.lef"],
        "gds": kit / STDCELL / "gds/sg13g2_stdcell.gds",
        "map": kit / LAYER_MAP,
    }
    for path in [*files["lef"], files["gds"], files["map"]]:
        if not path.is_file():
            raise BlockError(f"the kit has no {path}")
    return files


def def_design(path):
    """The design name and component masters of a DEF."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such DEF")
    text = path.read_text(errors="replace")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    components = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not design or not components or not re.search(r"^\s*END DESIGN", text, re.M):
        raise BlockError(f"{path}: not a whole DEF (DESIGN, COMPONENTS or END DESIGN is missing)")
    masters = set(re.findall(r"^\s*-\s+\S+\s+(\S+)", components.group(1), re.M))
    return design.group(1), masters


def layer_rules(tech_lef, names=ROUTED):
    """{layer: (direction, minimum area in um2, minimum spacing in um)} from a technology LEF."""
    text = Path(tech_lef).read_text(errors="replace")
    rules = {}
    for name in names:
        body = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}\s*$", text, re.M | re.S)
        if not body:
            raise BlockError(f"{tech_lef}: no layer {name}")
        direction = re.search(r"^\s*DIRECTION\s+(HORIZONTAL|VERTICAL)\s*;", body.group(1), re.M)
        area = re.search(r"^\s*AREA\s+([\d.]+)\s*;", body.group(1), re.M)
        spacing = re.search(r"^\s*WIDTH 0(?:\.0+)?\s+([\d.]+)", body.group(1), re.M) \
            or re.search(r"^\s*SPACING\s+([\d.]+)\s*;", body.group(1), re.M)
        if not direction or not area or not spacing:
            raise BlockError(f"{tech_lef}: layer {name} lacks a direction, an area or a spacing rule")
        rules[name] = (direction.group(1), float(area.group(1)), float(spacing.group(1)))
    return rules


def grow_small_islands(layout, rules, kit_cells=()):
    """Lengthen every routed island under its layer's minimum area along its track: {layer: patches added}.

    The detailed router leaves the Metal2 and Metal3 pads of stacked vias under the kit's minimum area (M2.d,
    M3.d) without a patch. Each is grown on both ends, or else on one, and an island that cannot grow without
    breaking the spacing stops the build. Metal that touches a kit cell's own metal stays as drawn. The patch
    covers the island's bounding box and reaches at least one grid step past it, and every patched island is
    measured again afterwards.
    """
    top = layout.top_cell()
    dbu = layout.dbu
    added = {}
    for name, (direction, area, spacing) in rules.items():
        index = layout.find_layer(METALS[name], DRAWING)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        shapes = top.begin_shapes_rec(index)
        shapes.unselect_cells([cell.cell_index() for cell in map(layout.cell, kit_cells) if cell is not None])
        routed = db.Region(shapes).merged()
        needed = round(area / dbu**2)
        gap = round(spacing / dbu) - 1
        patches = db.Region()
        for island in routed.each():
            if island.area() >= needed or not db.Region(island).interacting(metal - routed).is_empty():
                continue
            box = island.bbox()
            across = box.width() if direction == "VERTICAL" else box.height()
            along = box.height() if direction == "VERTICAL" else box.width()
            extra = -(-needed // across) - along
            extra = max(-(-extra // GRID) * GRID, GRID)
            others = (metal - db.Region(island).interacting(metal)) + patches
            patch = None
            half = extra // 2 // GRID * GRID
            for before, after in ((half, extra - half), (0, extra), (extra, 0)):
                if direction == "VERTICAL":
                    candidate = db.Box(box.left, box.bottom - before, box.right, box.top + after)
                else:
                    candidate = db.Box(box.left - before, box.bottom, box.right + after, box.top)
                if (db.Region(candidate).sized(gap) & others).is_empty():
                    patch = candidate
                    break
            if patch is None:
                patch = grow_across(box, direction, needed, gap, others)
            if patch is None:
                centre = box.center()
                raise BlockError(f"{name} island at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) is under "
                                 f"{area} um2 and cannot grow along its track or across it without breaking "
                                 f"{spacing} um spacing")
            patches.insert(patch)

        short = short_islands((routed + patches).merged().interacting(patches), needed)
        if short:
            centre = short[0].bbox().center()
            raise BlockError(f"{name} island at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) is still under "
                             f"{area} um2 after its patch")
        top.shapes(index).insert(patches)
        added[name] = patches.count()
    return added


def grow_across(box, direction, needed, gap, others):
    """A patch for an island hemmed in on its track: as long as spacing allows along the track, then as
    wide as it must be, centred or against one side. None where no such box keeps the spacing.

    Spacing is measured here as the rule measures it, corner to corner in a straight line, because a router's
    jog often passes a pad's corner at a diagonal that the square test along the track refuses.
    """

    def clear(candidate):
        region = db.Region(candidate)
        return (region & others).is_empty() and region.separation_check(others, gap + 1).is_empty()

    def shaped(before, after, left, right):
        if direction == "VERTICAL":
            return db.Box(box.left - left, box.bottom - before, box.right + right, box.top + after)
        return db.Box(box.left - before, box.bottom - left, box.right + after, box.top + right)

    # Each end grows in grid steps while the box keeps its spacing, up to the length the area asks for.
    ends = [0, 0]
    across = box.width() if direction == "VERTICAL" else box.height()
    for end in (0, 1):
        while (across * ((box.height() if direction == "VERTICAL" else box.width()) + sum(ends) + GRID) <= needed
               and clear(shaped(ends[0] + GRID * (end == 0), ends[1] + GRID * (end == 1), 0, 0))):
            ends[end] += GRID
    length = (box.height() if direction == "VERTICAL" else box.width()) + sum(ends)
    widen = -(-needed // length) - across
    widen = max(-(-widen // GRID) * GRID, 0)
    half = widen // 2 // GRID * GRID
    for left, right in ((half, widen - half), (0, widen), (widen, 0)):
        candidate = shaped(ends[0], ends[1], left, right)
        if clear(candidate):
            return candidate
    return None


def short_islands(region, needed):
    """The islands of a merged region whose own area, not their bounding box, is under needed (in dbu2)."""
    return [island for island in region.each() if island.area() < needed]


def merge(def_path, root=None):
    """The routed block as a KLayout layout, with the kit's GDS in place of every LEF macro."""
    files = kit_files(root)
    design, masters = def_design(def_path)

    cells = db.Layout()
    cells.read(str(files["gds"]))
    missing = sorted(master for master in masters if cells.cell(master) is None)
    if missing:
        raise BlockError(f"{def_path}: no kit layout for {', '.join(missing)}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(files["map"])
    config.lef_files = [str(path) for path in files["lef"]]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2      # take every macro from the kit's GDS, never from its LEF abstract
    config.macro_layouts = [cells]
    layout = db.Layout()
    layout.read(str(def_path), options)

    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != design:
        raise BlockError(f"{def_path}: expected the one top cell {design}, found {[cell.name for cell in tops]}")
    return layout


def labels(layout):
    """{port: [metal]} for the labels in the top cell that sit on metal of their own layer."""
    top = layout.top_cell()
    found = {}
    for metal, number in METALS.items():
        text_layer = layout.find_layer(number, LABEL)
        metal_layer = layout.find_layer(number, DRAWING)
        if text_layer is None:
            continue
        wires = db.Region(top.begin_shapes_rec(metal_layer)) if metal_layer is not None else db.Region()
        for shape in top.shapes(text_layer).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (spot & wires).is_empty():
                found.setdefault(shape.text_string, []).append(metal)
    return found


def write(def_path, out, ports, root=None):
    """Write the block's GDS, after checking that every port has a label on metal in the top cell."""
    layout = merge(def_path, root)
    _, masters = def_design(def_path)
    grown = grow_small_islands(layout, layer_rules(kit_files(root)["lef"][0]), masters)
    found = labels(layout)
    unlabelled = [port for port in ports if port not in found]
    if unlabelled:
        raise BlockError(f"{def_path}: ports without a label on metal in the top cell: {', '.join(unlabelled)}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_timestamp = False
    layout.write(str(out), options)
    return found, grown
