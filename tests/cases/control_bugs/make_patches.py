"""Writes the planted control-unit bugs as patches against designs/dco/rtl/dco_control.v."""

import difflib
from pathlib import Path

HERE = Path(__file__).resolve().parent
RTL = "designs/dco/rtl/dco_control.v"

BUGS = {
    "half1_load_drops_c1_bit0": (
        "The load of half 1 leaves out C1[0], so odd codes lose a round trip per period.",
        "wire [9:0]  load1_next = load1_sum[10:1];",
        "wire [9:0]  load1_next = c1p[10:1] - 10'd1;",
    ),
    "codes_clocked_every_entry": (
        "The fine-code registers are clocked at every entry of half 0, changed codes or not.",
        ".GATE(fine_changed)",
        ".GATE(1'b1)",
    ),
    "load0_clocked_every_entry": (
        "The load of half 0 is clocked at every entry of half 1, whether C1 was updated or not.",
        ".GATE(load0_changed)",
        ".GATE(1'b1)",
    ),
    "selects_ignore_exit0": (
        "The demux select ignores the exit of half 0, so it turns outer only when the live latch has cleared.",
        "u_demux_select (.A1(armed), .A2(ENTRY)",
        "u_demux_select (.A1(1'b0), .A2(ENTRY)",
    ),
    "counter_counts_falling_rt": (
        "The counter counts falling RT edges, so each half counts the passes of the other polarity.",
        "dco_control_counter u_counter (.clock(RT),",
        "dco_control_counter u_counter (.clock(~RT),",
    ),
    "exit_armed_ignoring_bit2": (
        "The exit is armed without count bit 2, so it is armed at a count of six as well as two.",
        "u_upper_low (.A(q[2])",
        "u_upper_low (.A(1'b0)",
    ),
    "codes_kept_with_en_low": (
        "EN low leaves the upper bits of the applied coarse code as they were.",
        "        if (!EN) coarse_held_upper <= 4'd0;",
        "        if (!EN) coarse_held_upper <= coarse_held_upper;",
    ),
    "live0_cleared_by_exit1": (
        "The live latch of half 0 is cleared by the exit of half 1, so half 0 never leaves its count.",
        "u_live0 (.D(flag0), .GATE(turn1), .RESET_B(clear0)",
        "u_live0 (.D(flag0), .GATE(turn1), .RESET_B(clear1)",
    ),
    "demux_select_at_entry": (
        "The demux select turns inner at the entry of a counted half, as the mux select does, so pass 1 can reach\n"
        "the demux before it turns.",
        ".C1(dead),",
        ".C1(mux_dead),",
    ),
    "armed_ignoring_rt": (
        "The armed gate ignores RT, so half 0 leaves at the count to 2, a pass early, and half 1 primes in the\n"
        "high phase of RT and leaves a round trip early.",
        "u_armed (.A(RT),",
        "u_armed (.A(1'b0),",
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
