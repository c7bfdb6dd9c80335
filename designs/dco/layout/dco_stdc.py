from jacsize.layout import TwoRowCell, run_script

CELL = "dco_stdc"


def draw(sizes):
    cell = TwoRowCell(CELL, sizes)
    for name, kind, d, g, s in [
        ("MN1", "nmos", "nmid", "A", "VSS"),
        ("MN2", "nmos", "Y", "A", "nmid"),
        ("MN3", "nmos", "nmid", "Y", "VDD"),
        ("MP1", "pmos", "pmid", "A", "VDD"),
        ("MP2", "pmos", "Y", "A", "pmid"),
        ("MP3", "pmos", "pmid", "Y", "VSS"),
    ]:
        cell.add(name, kind, d, g, s)

    # the feedback pair takes its source from the far supply through a track
    tracks = ["nmid", "VDD", "A", "Y", "VSS", "pmid"]
    return cell.build(tracks, ports=["A", "Y", "VDD", "VSS"])


if __name__ == "__main__":
    run_script(CELL, draw)
