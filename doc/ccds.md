# Cycle-controlled delay stage of the DCO

The CCDS holds a mux, the Schmitt-trigger delay cell dco_stdc and a demux. While the demux selects the inner loop the three form a small ring with a round trip of two passes, and the control unit (`doc/control.md`) counts the round trips and turns both selects. This note fixes the circuits of the mux and the demux from the control unit's contract. The cells are not drawn yet, and every figure of the stage is still open in `signoff/pending` (jacsize:counter, jacsize:counter-xspice and the spec rows).

## Stage ports

| port | dir | function |
|---|---|---|
| ENTRY | in | the outer loop's return, the mux's outer input |
| EXIT | out | the demux's outer output, which drives the outer loop |
| RT | out | the STDC output, to the demux and to the control unit |
| MUX_SEL, DEMUX_SEL | in | from the control unit, high selects the inner loop |
| EN | in | low holds EXIT, ENTRY and RT low |
| VDD, VSS | supply | |

The inner loop returns from the demux's inner output to the mux's inner input through an inner return of the stage's own cells with an even number of inversions, which is not drawn yet. The control unit also takes LEAD, the outer loop at the input of FTS1, which the core routes to it beside ENTRY. It turns the demux inner for the next half from LEAD, while the last exit edge travels the fine stages, so the demux's outer output must hold that edge's level while the demux is inner (below).

## Mux

The mux is two tri-state inverters on one output, which drives the STDC input, and an inverter that makes the complement of MUX_SEL. The inner tri-state inverter is enabled while MUX_SEL is high and the outer one while it is low. The signal device of each stack sits at the rail and the enable device at the output. The mux and the STDC each invert once, so RT follows ENTRY between half periods, as the control unit requires.

At an entry both tri-state inverters may conduct for a moment while the select turns. They then drive the same level, because the inner input already carries the entry level (see the demux below), so the overlap adds no edge.

## Demux

The contract leaves the demux no choice of gate type.

- The inner output must follow ENTRY while it is deselected. A NAND2 or any gate that forces the deselected output to a fixed level adds a pulse at every other entry, because MUX_SEL and DEMUX_SEL turn together and the mux reads the inner output while the demux is still turning it. The inner output is therefore an inverter of RT that is never gated. Between half periods it carries the complement of RT, and when ENTRY toggles at the next entry that complement is the new ENTRY level, which is exactly what the mux needs. It toggles on every bypass pass as well, which costs one small node per pass.
- The outer output must hold its level while the inner ring runs and follow RT otherwise. That is a latch: a tri-state inverter of RT that is enabled while DEMUX_SEL is low, and a keeper (an inverter of the output and a tri-state inverter back onto it) that is enabled while DEMUX_SEL is high. The keeper is needed because a half period at C1 = 1023 holds 512 round trips, about 0.49 us at the aimed t_rt of 0.95 ns at tt (a hand calculation, not a run), too long for a floating node at ss and 125 C.
- EN low must hold ENTRY and RT low. The outer path is non-inverting, so ENTRY and RT can only rest low together if the demux's outer output is forced low. A pull-down on that output, gated by the complement of EN, and a third series device in the pull-up of the outer tri-state inverter, gated by the same signal, do this. With EN low the control unit holds DEMUX_SEL low, so the keeper is off and does not fight the pull-down.

The outer pull-up is a stack of three devices, so it is to be sized wider than the pull-down to keep the bypass pass short (row 1 counts one bypass pass in f_max).

## Hand-over

A half period with load k holds 2k + 1 passes. The first enters through the mux's outer input and leaves through the inner output, the last enters through the inner input and leaves through the outer output, and the bypass pass of a half with load zero uses the outer input and the outer output. The half therefore exceeds the bypass half by exactly 2k inner passes, k round trips, as far as the delays of the passes go. What the period model calls the hand-over h is left to what the passes do not share: the input ramps at the first and last pass, and the charge that the select edges couple into the mux output and the RT node while an edge is inside the STDC. The ccds bench measures h, and the model's equation for it is written against that measurement.

## XSPICE counter

The control unit runs in the benches through d_cosim with the Icarus back end. Scratch runs in this project (not kept) showed three things that the generator of the XSPICE model must respect.

- adc_bridge outputs an unknown state between in_low and in_high. Icarus sees a 0 to X and an X to 1 transition as two positive edges, so a clock through a bridge with a gap between the two thresholds counts twice. Both thresholds are set to vdd/2.
- A small toggle module without a timescale printed nothing through d_cosim, and with a timescale of 1 ns / 1 ps it toggled at every clock edge. The cause was not traced further. The kit's cell models carry their own timescale (1 ns / 10 ps), and the wrapper gets one as well.
- signoff's decks define `.param vdd` per corner (1.2, 1.08 and 1.32 V). In a deck run by `signoff sim` at ss and at ff, an `.if (vdd < 1.14)` / `.elseif (vdd > 1.26)` / `.else` block of element lines took the ss and the ff branch, and `$ROOT` in a d_cosim `sim_args` path reached a compiled .vvp file. A helper's run of the draft generator (branch wip-xspice, e526333, not on main and not rerun here) reported each of the three branches taken, and that a `.param` line inside such a block does not follow the branch (the last one wins), while `.model` and element lines do. The corner's .vvp file (with the corner's SDF) is chosen by `.model` lines in the block.
