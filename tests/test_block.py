from pathlib import Path

import klayout.db as db
import pytest

from jacsize import block

CASES = Path(__file__).parent / "cases" / "netlist"
RULES = {"Metal2": ("VERTICAL", 0.144, 0.21)}


def island_layout(*boxes):
    """A top cell with Metal2 boxes given in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = layout.layer(10, 0)
    for box in boxes:
        top.shapes(metal).insert(db.Box(*box))
    return layout, top, metal


def metal2(top, metal):
    return sorted((box.left, box.bottom, box.right, box.top) for box in
                  (polygon.bbox() for polygon in db.Region(top.shapes(metal)).merged().each()))


# MERGING

def test_block_takes_cells_from_the_kit_gds_and_labels_ports():
    layout = block.merge(CASES / "tiny.def")
    assert layout.top_cell().name == "tiny"
    inverter = layout.cell("sg13g2_inv_1")
    assert not inverter.shapes(layout.find_layer(1, 0)).is_empty()
    assert block.labels(layout) == {"A": ["Metal3"], "Y[0]": ["Metal3"]}


def test_written_gds_has_the_one_top_cell(tmp_path):
    out = tmp_path / "tiny.gds"
    found, grown = block.write(CASES / "tiny.def", out, ["A", "Y[0]"])
    assert sorted(found) == ["A", "Y[0]"]
    assert set(grown.values()) == {0}
    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == ["tiny"]


def test_port_without_label_fails(tmp_path):
    with pytest.raises(block.BlockError, match="without a label on metal in the top cell: VDD"):
        block.write(CASES / "tiny.def", tmp_path / "tiny.gds", ["A", "Y[0]", "VDD"])
    assert not (tmp_path / "tiny.gds").exists()


@pytest.mark.parametrize("name, message", [
    ("tiny_unknown_master.def", "no kit layout for sg13g2_inv_7"),
    ("tiny_truncated.def", "not a whole DEF"),
    ("missing.def", "no such DEF"),
])
def test_unusable_def_fails(name, message):
    with pytest.raises(block.BlockError, match=message):
        block.merge(CASES / name)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(block.BlockError, match="PDK_ROOT is not set"):
        block.kit_files()
    with pytest.raises(block.BlockError, match="the kit has no"):
        block.kit_files(tmp_path)


# LAYER RULES

def test_rules_come_from_the_kit_lef():
    rules = block.layer_rules(block.kit_files()["lef"][0])
    assert rules["Metal2"] == ("VERTICAL", 0.144, 0.21)
    assert rules["Metal3"] == ("HORIZONTAL", 0.144, 0.21)


def test_lef_without_an_area_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal2\n  DIRECTION VERTICAL ;\n  SPACING 0.21 ;\nEND Metal2\n")
    with pytest.raises(block.BlockError, match="Metal2 lacks"):
        block.layer_rules(path, ["Metal2"])


# MINIMUM AREA

def test_via_pad_grows_on_both_ends():
    layout, top, metal = island_layout((0, 0, 210, 290))
    assert block.grow_small_islands(layout, RULES) == {"Metal2": 1}
    assert metal2(top, metal) == [(0, -200, 210, 490)]


def test_island_just_at_the_area_is_left_alone_and_just_under_it_grows():
    layout, top, metal = island_layout((0, 0, 200, 720), (5000, 0, 5200, 715))
    assert block.grow_small_islands(layout, RULES) == {"Metal2": 1}
    assert metal2(top, metal) == [(0, 0, 200, 720), (5000, 0, 5200, 720)]


def test_pad_with_a_neighbour_above_grows_down():
    layout, top, metal = island_layout((0, 0, 210, 290), (0, 600, 210, 2000))
    block.grow_small_islands(layout, RULES)
    assert metal2(top, metal) == [(0, -400, 210, 290), (0, 600, 210, 2000)]


def test_pads_close_on_one_track_grow_apart():
    layout, top, metal = island_layout((0, 0, 210, 290), (0, 840, 210, 1130))
    assert block.grow_small_islands(layout, RULES) == {"Metal2": 2}
    assert metal2(top, metal) == [(0, -200, 210, 490), (0, 840, 210, 1530)]


def test_pad_boxed_in_on_its_track_grows_across_it():
    layout, top, metal = island_layout((0, 0, 210, 290), (0, 600, 210, 2000), (0, -2000, 210, -300))
    assert block.grow_small_islands(layout, RULES) == {"Metal2": 1}
    assert (0, 600, 210, 2000) in metal2(top, metal) and (0, -2000, 210, -300) in metal2(top, metal)
    grown = [box for box in metal2(top, metal) if box[1] < 300 < box[3]]
    assert len(grown) == 1
    left, bottom, right, top_edge = grown[0]
    assert bottom >= -300 + 210 and top_edge <= 600 - 210
    assert (right - left) * (top_edge - bottom) >= 144000


def test_pad_boxed_in_on_every_side_fails():
    layout, _, _ = island_layout((0, 0, 210, 290), (0, 600, 210, 2000), (0, -2000, 210, -300),
                                 (440, -2000, 650, 2000), (-440, -2000, -230, 2000))
    with pytest.raises(block.BlockError, match=r"Metal2 island at \(0.105, 0.145\)"):
        block.grow_small_islands(layout, RULES)


def test_kit_cell_metal_is_never_patched():
    layout, top, metal = island_layout()
    cell = layout.create_cell("sg13g2_kit")
    cell.shapes(metal).insert(db.Box(0, 0, 210, 290))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    assert block.grow_small_islands(layout, RULES, ["sg13g2_kit"]) == {"Metal2": 0}


def test_l_shaped_island_under_the_area_grows_past_its_box():
    # 90000 nm2 of metal in a 200 x 800 nm box, which alone would meet the 144000 nm2
    layout, top, metal = island_layout((0, 0, 100, 800), (0, 0, 200, 100))
    assert block.grow_small_islands(layout, RULES) == {"Metal2": 1}
    assert metal2(top, metal) == [(0, 0, 200, 805)]
    assert block.short_islands(db.Region(top.shapes(metal)).merged(), 144000) == []


def test_islands_are_measured_by_their_own_area():
    l_shape = db.Region(db.Box(0, 0, 100, 800)) + db.Region(db.Box(0, 0, 200, 100))
    at_the_area = db.Region(db.Box(5000, 0, 5200, 720))
    short = block.short_islands((l_shape + at_the_area).merged(), 144000)
    assert [island.area() for island in short] == [90000]
    assert block.short_islands(db.Region(db.Box(5000, 0, 5200, 715)), 144000) != []


def test_patched_island_still_short_fails(monkeypatch):
    monkeypatch.setattr(block, "short_islands", lambda region, needed: list(region.each()))
    layout, _, _ = island_layout((0, 0, 210, 290))
    with pytest.raises(block.BlockError, match=r"Metal2 island at \(0.105, 0.145\) is still under 0.144 um2"):
        block.grow_small_islands(layout, RULES)


def test_pad_grows_past_a_neighbour_at_the_rule_distance_on_a_diagonal():
    # the neighbour's corner lies 150 nm across and 180 nm along from the pad's corner, 234 nm apart
    layout, top, metal = island_layout((0, 0, 210, 290), (0, 600, 210, 2000), (0, -2000, 210, -300),
                                       (360, 470, 570, 2000))
    assert block.grow_small_islands(layout, RULES) == {"Metal2": 1}
    shapes = db.Region(top.begin_shapes_rec(metal)).merged()
    grown = [polygon for polygon in shapes.each() if polygon.bbox().contains(db.Point(105, 145))]
    assert len(grown) == 1 and grown[0].area() >= 144000
    assert db.Region(grown[0]).separation_check(shapes - db.Region(grown[0]), 210).is_empty()
