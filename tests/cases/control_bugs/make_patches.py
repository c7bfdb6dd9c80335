"""Writes the planted control-unit bugs as patches against designs/dco/rtl/dco_control.v."""

import difflib
from pathlib import Path

HERE = Path(__file__).resolve().parent
RTL = "designs/dco/rtl/dco_control.v"

BUGS = {
    "half1_load_drops_c1_bit0": (
        "The load of half 1 leaves out C1[0], so odd codes lose a round trip per period.",
        "wire [9:0] load1_sum = {1'b0, c1q[9:1]} + {9'd0, c1q[0]};",
        "wire [9:0] load1_sum = {1'b0, c1q[9:1]};",
    ),
    "codes_clocked_every_entry": (
        "The fine-code registers are clocked at every entry of half 0, changed codes or not.",
        ".GATE(fine_changed)",
        ".GATE(1'b1)",
    ),
    "load0_clocked_every_entry": (
        "The load of half 0 is clocked at every entry of half 1, changed or not.",
        ".GATE(load0_changed)",
        ".GATE(1'b1)",
    ),
    "demux_exit_reads_counter1": (
        "The demux leaves half 0 on the exit flop of counter 1 instead of counter 0.",
        "u_demux_select (.A1(ENTRY), .A2(exit0)",
        "u_demux_select (.A1(ENTRY), .A2(exit1)",
    ),
    "counter0_counts_rising_rt": (
        "Counter 0 counts rising RT edges, which in half 0 include the entering pass.",
        "sg13g2_nand2_1 u_count0_gate (.A(RT), .B(ENTRY), .Y(count0_clock));",
        "sg13g2_and2_1  u_count0_gate (.A(RT), .B(ENTRY), .X(count0_clock));",
    ),
    "exit_armed_ignoring_bit2": (
        "The exit is armed without count bit 2, so it is armed at a count of five as well as one.",
        "wire upper_zero = ~|count[9:2];",
        "wire upper_zero = ~|count[9:3];",
    ),
    "codes_kept_with_en_low": (
        "EN low leaves the upper bits of the applied coarse code as they were.",
        "        if (!EN) c2q_upper <= 4'd0;",
        "        if (!EN) c2q_upper <= c2q_upper;",
    ),
}


def main():
    root = HERE.parents[2]
    text = (root / RTL).read_text()
    for name, (what, old, new) in BUGS.items():
        if text.count(old) != 1:
            raise SystemExit(f"{name}: the text to replace is not found once in {RTL}")
        changed = text.replace(old, new)
        diff = difflib.unified_diff(text.splitlines(True), changed.splitlines(True), f"a/{RTL}", f"b/{RTL}")
        header = (f"Deliberate test bug, applied to a copy by tests/test_logic.py and written by make_patches.py.\n"
                  f"{what}\n")
        (HERE / f"{name}.patch").write_text(header + "".join(diff))


if __name__ == "__main__":
    main()
