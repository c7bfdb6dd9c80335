from jacsize.layout import TwoRowCell, run_script

CELL = "dco_dcv"


def draw(sizes):
    cell = TwoRowCell(CELL, sizes)
    for name, kind, d, g, s in [
        ("MN1", "nmos", "fb", "F", "VSS"),
        ("MN2", "nmos", "fb", "N", "fb"),
        ("MP1", "pmos", "fb", "F", "VDD"),
        ("MP2", "pmos", "F", "N", "F"),
    ]:
        cell.add(name, kind, d, g, s)

    tracks = ["fb", "N", "F"]
    return cell.build(tracks, ports=["N", "F", "VDD", "VSS"])


if __name__ == "__main__":
    run_script(CELL, draw)
