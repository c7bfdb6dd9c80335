# Cycle-controlled delay stage of the DCO

The CCDS holds a mux, a demux, the Schmitt-trigger delay cell dco_stdc and an inner return, and two polarity elements. In its third form the trigger sits in the inner loop only: the loop runs from the mux through the demux's inner output, the trigger (RT at its output) and the return back to the mux's inner input. It inverts five times, so while the mux selects it the loop is a small ring oscillator, and one trip round it is a pass. The control unit counts single passes and keeps the polarity of a half with a parity bit s. The bypass runs the entry element, the mux's outer tri-state, the exit element and the demux's outer latch.

This note fixes the circuits from the control unit's contract. The cells are not drawn yet. The committed design is still the second form (mux, trigger and NAND2 demux shared by the round trip and the bypass), whose control unit is built, until the control unit of the third form lands. Every figure of the stage is still open in `signoff/pending`.

## Stage ports

| port | dir | function |
|---|---|---|
| ENTRY | in | the outer loop's return, the entry element's input |
| EXIT | out | the demux's outer latch, which drives the outer loop |
| RT | out | the trigger's output, to the return and to the control unit |
| MUX_SEL, DEMUX_SEL | in | from the control unit, high selects the inner loop (DEMUX_SEL high holds the latch) |
| S | in | the parity bit, at both polarity elements |
| EN | in | low forces EXIT low |
| VDD, VSS | supply | |

Between half periods RT is the complement of ENTRY while s = 0 and equals ENTRY while s = 1, so ENTRY's level no longer gives the phase, and the control unit tracks the half itself. EN low forces EXIT low through the latch's pull-down and cuts its pull-up, so the ring rests with ENTRY low and RT high at s = 0, and the first entry after EN rises is a rising ENTRY, the entry of half 0.

## Mux

Two tri-state inverters drive the mux output M, the inner one from the return (enabled while MUX_SEL is high) and the outer one from the entry element (enabled while MUX_SEL is low). Every tri-state inverter of the stage has its enable devices at the output and its signal devices at the rail, so that a disabled stage keeps its output apart from the level at its input. A run of the ring bench on provisional sizes with the signal devices at the output (a scratch run before the search, not kept) showed why: the level that the disabled outer stage's input held moved the inner passes by about 5 %, and that level changes with s.

## Demux

- The inner output is an inverter of M that is never gated. It drives the trigger and toggles on every pass, the bypass pass included.
- The outer output is a latch: a tri-state inverter of the exit element's output, enabled while DEMUX_SEL is low, and a keeper (an inverter of EXIT and a tri-state inverter back onto it) enabled while DEMUX_SEL is high. The keeper is needed because a half at C1 = 1023 holds 513 passes, about 0.43 us at the third form's pass of 0.83 ns at tt (a hand calculation from the search's pass, not a run), too long for a floating node at ss and 125 C.
- EN low must force EXIT low. A pull-down on EXIT gated by the complement of EN, and a third series device in the latch's pull-up gated by the same signal, do this. With EN low the control unit holds DEMUX_SEL low, so the keeper is off and does not fight the pull-down.

## Polarity elements

A half with an even number of passes ends with M at the level it had before its entry, so its exit would not toggle EXIT, and the mux's outer input would no longer match M when the mux turns back. The parity bit s flips in every such half, after MUX_SEL has turned inner and before DEMUX_SEL opens the latch, and it is applied at two places only: the latch's data input and the mux's outer input, behind its tri-state, which is disabled while the inner loop runs. No stage of the outer loop takes s, because a flip there would launch an edge while the inner loop runs.

Both places take the same circuit, at sizes of their own (dco_pol_entry and dco_pol_exit):

| device | function |
|---|---|
| MP1, MN1 | inverter of the input A, giving AN |
| MP2, MN2 with enable MP3, MN3 | direct tri-state inverter from A onto Y, enabled while P is high |
| MP4, MN4 with enable MP5, MN5 | complement tri-state inverter from AN onto Y, enabled while P is low |

With P high the element inverts, with P low it passes A through two inversions. A drives gates only, so the load that the ring node at A carries is the same at both values of s. A transmission gate for the passing path would add the element's output to M while s = 1 and so lengthen every pass of one value of s, which an even code would show as two periods far apart. The exit element takes M and inverts at s = 0 (P = SN), and the entry element takes ENTRY and inverts at s = 1 (P = S), so the bypass always inverts three times, as the second form's mux, trigger and demux did, and the ring keeps its odd number of inversions without an added stage.

The two paths differ by the element's inverter, so equal arcs at s = 0 and s = 1 come from sizes: the direct path is made as slow as the inverter and the complement tri-state together. The sizing predicts the rising and falling arc of each path of each element ("Sizing of the DCO", section Stages), and the search holds the sum that they leave in the period (section The alternation).

## Half periods

C1 is split into extra passes: half 0 takes k0 = 2 (C1[9:2] + C1[1]) and half 1 takes k1 = C1 - k0 = 2 C1[9:2] + C1[0], so both are even wherever C1 is. A half with load k toggles M 1 + k times, once at its entry and once for each inner pass, and flips s when k is odd. A half with a load of zero bypasses.

| C1 | k0 | k1 | passes in half 0 | passes in half 1 | s flips |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 1 | never |
| 1 | 0 | 1 | 1 | 2 | in half 1 |
| 2 | 2 | 0 | 3 | 1 | never |
| 3 | 2 | 1 | 3 | 2 | in half 1 |
| 1023 | 512 | 511 | 513 | 512 | in half 1 |

In a counted half the selects follow the half's RT edges, RT_j being the edge that pass j starts at the trigger (RT_1 follows the entry):

- DEMUX_SEL turns high, so that the latch holds, while the previous exit edge travels the outer path.
- MUX_SEL turns high on RT_1, after the entering edge has left the mux and before its echo returns through the return.
- s flips (odd k) after MUX_SEL is high, and DEMUX_SEL falls on RT_k, once the exit element's output has followed s and before the exit pass (the M edge 1 + k) reaches it.
- MUX_SEL turns low on RT_(k+1), the exit pass's own RT edge, before that pass's echo comes back through the return.

The two tables below work C1 = 1 and C1 = 2 pass by pass from a half 0 that starts with s = 0. Each row gives the levels after the event. YM is the mux's outer input and YD the latch's data input.

C1 = 1 (half 0 bypasses, half 1 holds two passes):

| event | s | MUX_SEL | DEMUX_SEL | ENTRY | YM | M | I | RT | YD | EXIT |
|---|---|---|---|---|---|---|---|---|---|---|
| before half 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 1 |
| half 0, entry and exit pass | 0 | 0 | 0 | 1 | 1 | 0 | 1 | 0 | 1 | 0 |
| latch holds for half 1 | 0 | 0 | 1 | 1 | 1 | 0 | 1 | 0 | 1 | 0 |
| half 1, entry pass, RT_1 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 1 | 0 | 0 |
| MUX_SEL inner on RT_1 | 0 | 1 | 1 | 0 | 0 | 1 | 0 | 1 | 0 | 0 |
| s flips | 1 | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| latch opens, EXIT keeps its level | 1 | 1 | 0 | 0 | 1 | 1 | 0 | 1 | 1 | 0 |
| pass 2, the exit pass, RT_2 | 1 | 1 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| MUX_SEL outer on RT_2, YM matches M | 1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| next half 0, entry and exit pass | 1 | 0 | 0 | 1 | 0 | 1 | 0 | 1 | 1 | 0 |

The next half 1 starts with s = 1, enters on the same falling ENTRY, and flips s back to 0. Its M edges are the reverse of the first half 1's, so consecutive periods differ (section The alternation).

C1 = 2 (half 0 holds three passes, half 1 bypasses, s kept):

| event | s | MUX_SEL | DEMUX_SEL | ENTRY | YM | M | I | RT | YD | EXIT |
|---|---|---|---|---|---|---|---|---|---|---|
| before half 0, latch holding | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 1 | 0 | 1 |
| half 0, entry pass, RT_1 | 0 | 0 | 1 | 1 | 1 | 0 | 1 | 0 | 1 | 1 |
| MUX_SEL inner on RT_1 | 0 | 1 | 1 | 1 | 1 | 0 | 1 | 0 | 1 | 1 |
| pass 2, RT_2 | 0 | 1 | 1 | 1 | 1 | 1 | 0 | 1 | 0 | 1 |
| latch opens on RT_2, EXIT keeps its level | 0 | 1 | 0 | 1 | 1 | 1 | 0 | 1 | 0 | 1 |
| pass 3, the exit pass, RT_3 | 0 | 1 | 0 | 1 | 1 | 0 | 1 | 0 | 1 | 0 |
| MUX_SEL outer on RT_3, YM matches M | 0 | 0 | 0 | 1 | 1 | 0 | 1 | 0 | 1 | 0 |
| half 1, entry and exit pass | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 1 |

## The alternation

An odd C1 has one half with an even number of passes, so s flips once per period, and consecutive periods enter that half on opposite M edges. They differ by t_a - t_b (a pass started on a rising against a falling M), twice the skew of the entry arc (the entry element and the mux's outer tri-state) in the periods that start at the even half's entry, and the arc differences of the elements. An even C1 keeps s, so an element whose arcs differ gives the same code two periods, one for each value of s that earlier codes left. The sizing writes each period from the arcs of every stage and holds the alternation and the even code's two periods to 6 ps at tt. The return's two inverters are skewed against each other by a width shift (return_skew_um in `designs/dco/spec.toml`), which moves t_a - t_b, and the ring bench sets it from its own run ("Predicted against simulated cell figures", section Inner ring).

## Hand-over

The period model counts each pass, the arcs of both elements, and the hand-over h of a half that uses the inner loop: the input ramps at the first and last pass, and the charge that the select edges couple into M and RT while an edge is inside the trigger. Until the ccds bench measures it, h is the second form's 96 ps at tt, scaled per corner as the kit's unit drive resistance scales.

## XSPICE counter

The control unit runs in the benches through d_cosim with the Icarus back end. Scratch runs in this project (not kept) showed three things that the generator of the XSPICE model must respect.

- adc_bridge outputs an unknown state between in_low and in_high. Icarus sees a 0 to X and an X to 1 transition as two positive edges, so a clock through a bridge with a gap between the two thresholds counts twice. Both thresholds are set to vdd/2.
- A small toggle module without a timescale printed nothing through d_cosim, and with a timescale of 1 ns / 1 ps it toggled at every clock edge. The cause was not traced further. The kit's cell models carry their own timescale (1 ns / 10 ps), and the wrapper gets one as well.
- signoff's decks define `.param vdd` per corner (1.2, 1.08 and 1.32 V). In a deck run by `signoff sim` at ss and at ff, an `.if (vdd < 1.14)` / `.elseif (vdd > 1.26)` / `.else` block of element lines took the ss and the ff branch, and `$ROOT` in a d_cosim `sim_args` path reached a compiled .vvp file. A helper's run of the draft generator (branch wip-xspice, e526333, not on main and not rerun here) reported each of the three branches taken, and that a `.param` line inside such a block does not follow the branch (the last one wins), while `.model` and element lines do. The corner's .vvp file (with the corner's SDF) is chosen by `.model` lines in the block.
