import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from jacsize import layout
from jacsize.layout import CellLayout, Device, LayoutError, TwoRowCell, assign_tracks, read_sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def boxes(cell, name):
    region = cell.region(name).merged()
    return [db.DBox(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
            for b in (p.bbox() for p in region.each())]


def enclosure(outer, inner):
    return (inner.left - outer.left, outer.right - inner.right,
            inner.bottom - outer.bottom, outer.top - inner.top)


# KIT

def test_wrong_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        CellLayout("x", kit="nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(db.Library, "library_by_name", staticmethod(lambda name: None))
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        layout.load_kit()


# PRIMITIVES

def test_via1_landings_meet_the_enclosure_rules():
    cell = CellLayout("via")
    cell.via1(1.0, 1.0)
    via, = boxes(cell, "Via1")
    m1, = boxes(cell, "Metal1")
    m2, = boxes(cell, "Metal2")
    assert via.width() == pytest.approx(layout.VIA1)
    left, right, bottom, top = enclosure(m1, via)
    assert min(left, right) >= layout.VIA1_IN_M1 - 1e-9
    assert min(bottom, top) >= layout.M1_ENDCAP - 1e-9
    left, right, bottom, top = enclosure(m2, via)
    assert min(left, right) >= layout.M1_ENDCAP - 1e-9
    assert min(bottom, top) >= layout.VIA1_IN_M2 - 1e-9


def test_short_track_is_stretched_to_the_area_rule():
    cell = CellLayout("track")
    cell.track(1.0, 2.0, 2.0)
    metal, = boxes(cell, "Metal2")
    assert metal.width() * metal.height() >= layout.M2_AREA - 1e-6
    assert metal.height() == pytest.approx(layout.M2_WIDTH)


def test_long_track_is_not_stretched():
    cell = CellLayout("track")
    cell.track(1.0, 5.0, 1.0)
    metal, = boxes(cell, "Metal2")
    assert metal.left == pytest.approx(1.0 - layout.M2_LANDING[0] / 2)
    assert metal.right == pytest.approx(5.0 + layout.M2_LANDING[0] / 2)


def test_tap_contacts_lie_inside_the_active_area():
    cell = CellLayout("tap")
    activ = cell.tap("ptap", 0.3, 4.3, 0.5)
    contacts = boxes(cell, "Cont")
    assert len(contacts) == int((4.0 - 2 * 0.07 + 0.18) // 0.34)
    for contact in contacts:
        assert min(enclosure(activ, contact)) >= layout.CONT_IN_ACTIV - 1e-9
    psd, = boxes(cell, "pSD")
    assert min(enclosure(psd, activ)) == pytest.approx(layout.PSD_AROUND_ACTIV)


@pytest.mark.parametrize("x0", [0.0, 0.005, 0.0125, 0.0275])
@pytest.mark.parametrize("width", [3.915, 3.92, 3.925, 4.005])
def test_tap_contacts_keep_their_spacing_on_the_grid(x0, width):
    cell = CellLayout("tap")
    activ = cell.tap("ntap", x0, x0 + width, 0.35)
    contacts = sorted(boxes(cell, "Cont"), key=lambda contact: contact.left)
    assert len(contacts) >= 10
    for left, right in zip(contacts, contacts[1:]):
        assert right.left - left.right >= layout.CONT_SPACE - 1e-9
    for contact in contacts:
        assert min(enclosure(activ, contact)) >= layout.CONT_IN_ACTIV - 1e-9
        assert round(contact.left / layout.GRID, 6).is_integer()


def test_unknown_tap_kind_is_refused():
    with pytest.raises(LayoutError, match="tap kind"):
        CellLayout("tap").tap("ztap", 0, 1, 0)


def test_gate_pad_too_near_the_device_is_refused():
    cell = CellLayout("pad")
    device = cell.mos("M1", "nmos", 0.5, 0.13, {"d": "Y", "g": "A", "s": "VSS"}, 0, 0)
    just_too_near = device.activ.top + layout.POLY_PAD / 2 + layout.POLY_CONT_TO_ACTIV - 0.005
    with pytest.raises(LayoutError, match="from its active area"):
        cell.gate_pad(device, just_too_near)
    cell.gate_pad(device, just_too_near + 0.005)


def test_label_off_metal_is_refused():
    cell = CellLayout("label")
    cell.rail(0, 2, 1.0, 0.5)
    cell.label("VSS", "Metal1", 1.0, 1.0)
    with pytest.raises(LayoutError, match="not on Metal1"):
        cell.label("VDD", "Metal1", 1.0, 2.0)


def test_pcell_terminals_are_read_from_its_shapes():
    cell = CellLayout("mos")
    device = cell.mos("M1", "pmos", 1.0, 0.2, {"d": "Y", "g": "A", "s": "VDD"}, 1.0, 2.0)
    assert device.activ.left == pytest.approx(1.0)
    assert device.activ.bottom == pytest.approx(2.0)
    assert device.activ.height() == pytest.approx(1.0)
    assert device.source.right < device.gates[0].left < device.gates[0].right < device.drain.left
    assert device.gates[0].width() == pytest.approx(0.2)


# TRACK ORDER

def mos(name, kind, d, g, s, column, l=0.13):
    device = Device(name, kind, 0.5, l, {"d": d, "g": g, "s": s})
    device.column = column
    return device


def test_inverter_pair_shares_its_gate_and_joins_its_drains_without_a_track():
    pair = [mos("MN", "nmos", "Y", "A", "VSS", 0), mos("MP", "pmos", "Y", "A", "VDD", 0)]
    choice = assign_tracks(pair, ["A"])
    assert choice == {("MN", "g"): 0, ("MP", "g"): 0}
    column, = layout.pair_columns(pair)
    assert column.shared_gate and column.through == {"d": "Y"} and column.offset_side() == "s"


def test_pair_of_unequal_length_does_not_share_its_gate():
    pair = [mos("MN", "nmos", "Y", "A", "VSS", 0), mos("MP", "pmos", "Y", "A", "VDD", 0, l=0.2)]
    column, = layout.pair_columns(pair)
    assert not column.shared_gate
    with pytest.raises(LayoutError, match="MN and MP"):
        assign_tracks(pair, ["A"])
    choice = assign_tracks(pair, ["A", "A#2"])
    assert choice[("MN", "g")] == 0 and choice[("MP", "g")] == 1


def test_apart_devices_need_their_output_on_both_sides_of_the_input():
    apart = [mos("MN", "nmos", "Y", "A", "VSS", 0), mos("MP", "pmos", "Y", "A", "VDD", 1)]
    with pytest.raises(LayoutError, match="MP"):
        assign_tracks(apart, ["Y", "A"])
    with pytest.raises(LayoutError, match="MN"):
        assign_tracks(apart, ["A", "Y"])
    choice = assign_tracks(apart, ["Y", "A", "Y#2"])
    assert choice[("MN", "d")] == 0 and choice[("MP", "d")] == 2


def test_stacked_gates_of_one_column_keep_the_nmos_pad_below():
    column = [mos("MN", "nmos", "n", "F", "VSS", 0), mos("MP", "pmos", "p", "FN", "VDD", 0)]
    with pytest.raises(LayoutError, match="MN and MP"):
        assign_tracks(column, ["n", "FN", "F", "p"])
    assert assign_tracks(column, ["n", "F", "FN", "p"])[("MP", "g")] == 2


def test_column_joined_straight_across_on_both_sides_is_refused():
    column = [mos("MN", "nmos", "X", "A", "Z", 0), mos("MP", "pmos", "X", "A", "Z", 0)]
    with pytest.raises(LayoutError, match="both source and drain"):
        layout.pair_columns(column)


def test_two_devices_of_one_kind_in_a_column_are_refused():
    with pytest.raises(LayoutError, match="two nmos"):
        layout.pair_columns([mos("M1", "nmos", "Y", "A", "VSS", 0), mos("M2", "nmos", "Y", "A", "VSS", 0)])


def test_nearest_feasible_track_is_chosen_in_either_listing_order():
    nmos = [mos("MN", "nmos", "Y", "A", "VSS", 0)]
    assert assign_tracks(nmos, ["Y", "Y#2", "A"])[("MN", "d")] == 0
    assert assign_tracks(nmos, ["Y#2", "Y", "A"])[("MN", "d")] == 0
    pmos = [mos("MP", "pmos", "Y", "A", "VDD", 0)]
    assert assign_tracks(pmos, ["A", "Y", "Y#2"])[("MP", "d")] == 2
    assert assign_tracks(pmos, ["A", "Y#2", "Y"])[("MP", "d")] == 2


def test_track_listed_twice_or_missing_is_refused():
    apart = [mos("MN", "nmos", "Y", "A", "VSS", 0), mos("MP", "pmos", "Y", "A", "VDD", 1)]
    with pytest.raises(LayoutError, match="twice"):
        assign_tracks(apart, ["Y", "A", "Y"])
    with pytest.raises(LayoutError, match="no track"):
        assign_tracks(apart, ["Y"])


def test_moved_gate_pad_keeps_metal1_clear_of_the_drain_line():
    cell = CellLayout("moved")
    device = cell.mos("M1", "nmos", 0.5, 0.13, {"d": "Y", "g": "A", "s": "VSS"}, 0, 0)
    x = cell.gate_pad(device, device.activ.top + 1.0, side="s")
    pad_right = x + layout.GATE_M1_PAD[0] / 2
    assert device.drain.left - pad_right >= layout.M1_SPACE - 1e-9
    pad_poly = [b for b in boxes(cell, "GatPoly") if b.height() > 0.2 and b.top > device.activ.top + 0.5]
    assert pad_poly and pad_poly[0].left <= device.gates[0].right


def test_span_takes_least_and_greatest_in_either_order():
    assert layout.span([3.0, 1.0, 2.0]) == (1.0, 3.0)
    assert layout.span([1.0, 3.0, 2.0]) == (1.0, 3.0)


# SIZES

def test_sizes_are_read(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[cell]\nM1 = { w = 0.5, l = 0.13 }\n")
    assert read_sizes(path, "cell") == {"M1": (0.5, 0.13)}


@pytest.mark.parametrize("text, message", [
    ("[cell]\nM1 = { w = 0.5, l = 0.13 ", "not TOML"),
    ("[other]\nM1 = { w = 0.5, l = 0.13 }\n", r"no table \[cell\]"),
    ("[cell]\nM1 = { w = 0.5 }\n", "exactly w and l"),
    ("[cell]\nM1 = { w = '0.5', l = 0.13 }\n", "not a number"),
    ("[cell]\nM1 = { w = 0.145, l = 0.13 }\n", "below"),
    ("[cell]\nM1 = { w = 0.5, l = 0.125 }\n", "below"),
    ("[cell]\nM1 = { w = 0.502, l = 0.13 }\n", "grid"),
])
def test_bad_sizes_are_refused(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(LayoutError, match=message):
        read_sizes(path, "cell")


def test_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="no such sizes file"):
        read_sizes(tmp_path / "none.toml", "cell")


def test_kit_minimum_width_and_length_are_accepted(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[cell]\nM1 = { w = 0.15, l = 0.13 }\n")
    assert read_sizes(path, "cell") == {"M1": (0.15, 0.13)}


def test_narrow_device_is_refused_by_the_two_row_cell():
    cell = TwoRowCell("narrow", {"MN": (0.15, 0.13), "MP": (1.0, 0.13)})
    cell.add("MN", "nmos", "Y", "A", "VSS")
    cell.add("MP", "pmos", "Y", "A", "VDD")
    with pytest.raises(LayoutError, match="below the 0.3 um"):
        cell.build(["A"], ports=["A", "Y"])


# CELLS OF THE DCO

def load_script(cell):
    spec = importlib.util.spec_from_file_location(cell, ROOT / "designs" / "dco" / "layout" / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell, ports", [
    ("dco_stdc", {"A", "Y", "VDD", "VSS"}),
    ("dco_hdc", {"A", "Y", "F", "FN", "VDD", "VSS"}),
    ("dco_dcv", {"N", "F", "VDD", "VSS"}),
])
def test_dco_cell_labels_every_port_on_metal(cell, ports):
    sizes = read_sizes(ROOT / "designs" / "dco" / "sizes.toml", cell)
    drawn = load_script(cell).draw(sizes)
    assert {net for net, *_ in drawn.labels} == ports
    assert set(drawn.devices) == set(sizes)
    for name, device in drawn.devices.items():
        assert device.w == sizes[name][0] and device.l == sizes[name][1]
        assert device.gates[0].width() == pytest.approx(sizes[name][1])
    outline = drawn.bbox()
    for net, metal, x, y in drawn.labels:
        assert outline.contains(db.DPoint(x, y))


def test_dco_cell_script_reports_a_missing_device():
    sizes = read_sizes(CASES / "layout_sizes_without_mn3.toml", "dco_stdc")
    with pytest.raises(LayoutError, match="no w and l for MN3"):
        load_script("dco_stdc").draw(sizes)


def test_dco_cell_script_reports_a_device_it_does_not_draw():
    sizes = read_sizes(CASES / "layout_sizes_with_mn4.toml", "dco_stdc")
    with pytest.raises(LayoutError, match="MN4, which the cell does not draw"):
        load_script("dco_stdc").draw(sizes)


@pytest.mark.parametrize("drain_left, meets", [(0.585, True), (0.595, False)])
def test_moved_gate_pad_must_still_meet_its_gate(drain_left, meets):
    cell = CellLayout("moved")
    device = Device("M1", "nmos", 1.0, 0.13, {"d": "Y", "g": "A", "s": "VSS"})
    device.activ = db.DBox(-0.5, 0, drain_left + 0.3, 1.0)
    device.gates = [db.DBox(0.0, -0.18, 0.13, 1.18)]
    device.strips = [db.DBox(-0.43, 0, -0.27, 1.0), db.DBox(drain_left, 0, drain_left + 0.16, 1.0)]
    if meets:
        cell.gate_pad(device, 2.0, side="s")
    else:
        with pytest.raises(LayoutError, match="no longer meets its gate"):
            cell.gate_pad(device, 2.0, side="s")
