from jacsize.layout import TwoRowCell, run_script

CELL = "dco_ret"


def draw(sizes):
    cell = TwoRowCell(CELL, sizes)
    for name, kind, d, g, s in [
        ("MN1", "nmos", "Y", "A", "VSS"),
        ("MP1", "pmos", "Y", "A", "VDD"),
    ]:
        cell.add(name, kind, d, g, s)

    tracks = ["A", "Y"]
    return cell.build(tracks, ports=["A", "Y", "VDD", "VSS"])


if __name__ == "__main__":
    run_script(CELL, draw)
