from jacsize.layout import TwoRowCell, run_script

CELL = "dco_hdc"


def draw(sizes, name=CELL):
    cell = TwoRowCell(name, sizes)
    for name, kind, d, g, s in [
        ("MN1", "nmos", "Y", "A", "VSS"),
        ("MN2", "nmos", "A", "Y", "nmid"),
        ("MN3", "nmos", "nmid", "F", "VSS"),
        ("MP1", "pmos", "Y", "A", "VDD"),
        ("MP2", "pmos", "A", "Y", "pmid"),
        ("MP3", "pmos", "pmid", "FN", "VDD"),
    ]:
        cell.add(name, kind, d, g, s)

    tracks = ["nmid", "F", "A", "Y", "FN", "pmid"]
    return cell.build(tracks, ports=["A", "Y", "F", "FN", "VDD", "VSS"])


if __name__ == "__main__":
    run_script(CELL, draw)
