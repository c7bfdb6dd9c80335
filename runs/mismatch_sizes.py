"""Write runs/mismatch_sizes.toml: the committed sizes with the fine cells' devices twice as wide."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WIDER = {"dco_hdc": ("MP1", "MP2", "MP3", "MN1", "MN2", "MN3"), "dco_dcv": ("MP2", "MN2")}
HEADER = """# The committed sizes of designs/dco/sizes.toml with every device of the hysteresis cell and both varactors of
# the varactor cell twice as wide, for the second mismatch run of runs/mismatch.md. Written by
# runs/mismatch_sizes.py; run it again after the sizes change.
"""


def wider(text):
    # the cell tables and the choices, from the note above the first cell on, without the predictions
    tables = text.split("[prediction.")[0]
    lines = tables.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("[dco_"))
    tables = "\n".join(lines[first - 1:])
    out = []
    cell = None
    for line in tables.splitlines():
        header = re.fullmatch(r"\[(\w+)\]", line)
        if header:
            cell = header.group(1)
        entry = re.fullmatch(r"(M[NP]\d) = \{ w = ([\d.]+), l = ([\d.]+) \}", line)
        if entry and entry.group(1) in WIDER.get(cell, ()):
            line = f"{entry.group(1)} = {{ w = {2 * float(entry.group(2)):g}, l = {entry.group(3)} }}"
        out.append(line)
    return HEADER + "\n" + "\n".join(out).strip() + "\n"


if __name__ == "__main__":
    source = ROOT / "designs" / "dco" / "sizes.toml"
    (ROOT / "runs" / "mismatch_sizes.toml").write_text(wider(source.read_text()))
    sys.exit(0)
