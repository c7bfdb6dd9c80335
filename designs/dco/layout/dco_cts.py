from dco_hdc import draw
from jacsize.layout import run_script

# the coarse cell is the hysteresis cell's circuit and layout at sizes of its own
CELL = "dco_cts"


if __name__ == "__main__":
    run_script(CELL, lambda sizes: draw(sizes, CELL))
