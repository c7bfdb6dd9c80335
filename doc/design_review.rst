Design review findings
======================

The table follows the findings of "Design review of the plan" in the order given there: R1 to R12 (section Findings), S1 to S4 (section Second review), W1 to W3 (section Measured design window), R13 to R17 (section Review of the split C1), R18 to R22 (section Review of the opened window) and R23 to R27 (section Review of the third form). A finding is closed only by the run or test named in its row. For S1 to S4 the state also names the pending row that holds the case until the built part shows it. Milestones are those of "jacsize architecture" (section Milestones).

Severity is high when a row of the specification fails or the block does not work, medium when a check would pass a fault or a margin is overstated, and low for cost, CI time or process.

.. list-table::
   :header-rows: 1
   :widths: 20 8 24 24 24

   * - finding
     - severity
     - fix
     - test or run
     - state
   * - R1 ring stops when single passes are counted
     - high
     - C1 counts round trips on one polarity, a half period holds 2k + 1 passes, and both selects are sequenced.
     - The control unit's testbench (``jacsize logic designs/dco``) and a closed-ring transient at C1 = 0, 1, 2, 3 and the 10 MHz code.
     - open: the logic part is met, and the exit leaves on pass 2k + 1 in every testbench case. The closed-ring transient is issue 8 (the CCDS stage).
   * - R2 power mis-multiplied, synchronous counter too costly
     - high
     - One ripple counter of sg13g2_sdfbbp_1 serves both halves, clocked by RT, with only bit 0 and the armed NOR2 on the ring clock.
     - Energy per round trip from the typical Liberty and a transistor-level run (``make control-energy``, ``runs/control.md``), and the tile power bench.
     - open, advanced: the routed unit takes 124.4 fJ per count at tt, 4.4 fJ over the 120 fJ of the plan. The ring's energy and the tile power bench wait.
   * - R3 no round-trip time fits both the LSB chain and the counter
     - high
     - The design window is written as equations in jacsize and checked before sizing, and a ripple counter puts one flop on the fast path.
     - ``jacsize size designs/dco``, the timing study (``jacsize timing designs/dco``, ``runs/control.md``) and the margin bench at ss and ff.
     - open, advanced: with the return, the coarse cell and every timing check in the search, the window stays closed at tt (power needs 1151 ps, cascade allows 1002 ps). Margin bench waits.
   * - R4 f_min at C1 = 1023 cannot run in CI
     - low
     - f_min is measured at the slowest driven code of each corner, and C1 = 1023 is run once outside CI.
     - The range bench, and C1 = 1023 on the extracted tile recorded in ``runs/``.
     - open: waits for the range bench.
   * - R5 benches priced in periods
     - low
     - The steps and deadzone benches drive the stage cells open loop, with one rising and one falling edge per code.
     - Open-loop steps compared once with ring periods at tt, and the recorded bench times.
     - open: waits for the steps bench.
   * - R6 CI budget incomplete, ngspice threads
     - low
     - The budget is rebuilt as devices times simulated time for every part, and every deck sets ``set num_threads=1``.
     - ``[spice] init`` in ``signoff/dco.toml`` and each ``.spiceinit``, and CI run time per landing in ``runs/ci.md``.
     - open, advanced: the thread setting and the CI times are in place. The budget waits for the benches.
   * - R7 C1 = 0 and exit latency undefined
     - high
     - C1 = 0 is the bypass with a single pass, and the model carries the exit latency k.
     - The steps bench at C1 = 0 to 1, 1 to 2 and 511 to 512.
     - open: waits for the counter and CCDS milestone.
   * - R8 weak-HDC fault might not break row 3
     - medium
     - jacsize predicts the patched cover per corner and sample, and the fault entry names the failing row item or stays a listed miss.
     - The fault entry in ``signoff/dco.toml`` and its predicted cover in ``runs/``.
     - open: pending row jacsize:fault-hdc. The equations that will predict it exist in ``designs/dco/model.py``.
   * - R9 open-loop fault could pass a lone-maximum row
     - medium
     - The range bench prints a stopped ring as a failing figure, lists the unset measures in ``may_fail`` and starts from EN low.
     - The patched copy shows spec:f_min failing, not a crash.
     - open: pending row jacsize:fault-open-loop.
   * - R10 OpenROAD changes the counter after Yosys
     - medium
     - No clock-tree synthesis, repair or buffering, only sg13g2_fill_1 and sg13g2_fill_2 as fill, and the routed netlist feeds LVS.
     - Tile LVS on the routed block's final netlist.
     - open, advanced: ``jacsize netlist-check`` holds the routed netlist to the synthesised one, and block LVS uses the routed netlist. Tile LVS waits for the tile.
   * - R11 rows signed off on a core that LVS never saw
     - medium
     - The core and every stage cell are laid-out cells in the sign-off configuration, and the XSPICE counter takes delays per corner.
     - The cells and core listed in ``signoff/dco.toml``, and the XSPICE counter against the transistor-level counter at each corner.
     - open, advanced: the three delay cells and the control block are listed and pass drc, lvs and pex, with figures in ``runs/cells.md`` from extracted netlists.
   * - R12 LSB target left 4 % at ss
     - medium
     - The tt LSB target is an equation of the model, and every step figure is compared once with a 1 ps step-ceiling run.
     - ``jacsize size designs/dco``, and the 1 ps step-ceiling comparison of the steps bench.
     - open, advanced: target 13.88 ps for the committed sizes, whose LSB is 13.63 ps at tt and 19.65 ps at ss. The 1 ps comparison waits for the steps bench.
   * - S1 cycle-stage step taken as 2 t_rt, hiding the hand-over and exit latency
     - medium
     - The CCDS step is the largest closed-ring period change between C1 = 0 and 1 and between 1 and 2, per corner and sample.
     - The ccds, steps and deadzone benches, with 511 to 512 measured per corner outside CI.
     - open: issue 8 and the steps bench. Pending rows dco:spec:cover_cts and dco:spec:cover_cts_mc.
   * - S2 code changes on the running ring add a pulse or a wrong count
     - high
     - The control unit registers C1, C2, F1 and F2 and applies them together where every coarse path has settled.
     - ``jacsize logic designs/dco`` with all four codes changed mid-half, and the control unit's timing study.
     - open, advanced: met in the control unit, where a new C1 reaches the loads one period after it is registered. The ring-level bench waits. Pending row jacsize:counter.
   * - S3 bandgap core can stay with its diodes off
     - high
     - The start-up branch releases only once the diodes carry current.
     - The start-up bench over mismatch samples, failing unless the output settles at the intended operating point.
     - open: bandgap milestone. Pending row bandgap:spec:startup.
   * - S4 counter counting up to C1 can miss a rippling decode
     - high
     - The counter loads C1 and counts down, and its reload between exit and re-entry is budgeted at ss.
     - ``jacsize logic designs/dco`` at loads 2^n - 1, 2^n and 2^n + 1, the timing study, and the transistor-level counter on dco_ccds.
     - open, advanced: met in logic and in STA, with the exit taken by the armed gate and a prime latch. The ripple into the decode had not been timed: the timed testbench, once its cell models kept their delays, failed it with the plan's round trip and passes with the predicted one (prime set-up slack 159, 309 and 70 ps at tt, ss and ff), and the study now times it as a chain of paths, met with 145.8, 290.1 and 57.4 ps to spare in half 1 ("Control unit of the DCO", section Budgets from the prediction). Those checks need a round trip of at least about 892, 1404 and 590 ps at tt, ss and ff, which the committed inner ring reaches only with the prediction's wiring; with no wiring on the mux and demux a transistor-level ring miscounts at tt and ss (a run outside the project's benches, not kept; same section). The transistor-level runs wait. Pending row jacsize:counter.
   * - W1 with C1 applied whole, no t_rt fits
     - high
     - C1 is split over the two half periods, so the CCDS step is t_rt, and the window holds the hand-over.
     - The design window in jacsize, and the CCDS and power benches.
     - open: six attempts of the second form in "Sizing of the DCO" leave power and f_max 18.5 % short (the window at tt is 1151 ps against 1002 ps), and five of the third form leave them 22.0 and 4.8 % short (a pass of 1026 ps needed, 832 ps allowed). CCDS benches wait.
   * - W2 hysteresis-to-varactor ratio leaves the window at a crossing
     - high
     - The HDC is sized to track the DCV over temperature, and each link is sized at its worst corner.
     - The crossings run of the steps bench.
     - open, advanced: each cascade link is held at every corner, nominally and in the worst of 40 mismatch samples. The crossings run waits for the steps bench.
   * - W3 fine-cell mismatch breaks row 3 in the mismatch run
     - high
     - jacsize measures Pelgrom coefficients, writes every spread as an equation of the sizes and holds each cover at its worst of 40 samples.
     - The 40-sample cells run against the predicted spreads (``runs/mismatch.md``), and the deadzone bench.
     - open, advanced: predicted spreads lie within 35 % of 40 extracted samples (``runs/mismatch.md``); every worst-sample cover is at least 1.2 and binds at 1.200. Deadzone bench waits.
   * - R13 C1 = 1 wrapped the counter
     - high
     - A half whose load is zero bypasses, held by a registered flag.
     - C1 = 1 in both phases at every corner in the ccds bench, and ``jacsize logic designs/dco``.
     - open, advanced: the testbench checks both halves of C1 = 1 (1 and 3 passes) on the RTL and the routed netlist. The ccds bench at every corner waits.
   * - R14 reload could not land in time at ss
     - high
     - Both loads are registered when the codes are applied, and the load path is budgeted against the shortest exit-to-first-count gap.
     - The timing study (``jacsize timing designs/dco``, ``runs/control.md``), and the transistor-level counter at ss in CI.
     - open, advanced: the load registers, load choice and release are met at every corner. The transistor-level counter at ss in CI waits.
   * - R15 window left out the hand-over and the per-half costs
     - medium
     - The chain holds t_rt + h, and the code registers are clock-gated.
     - The power bench and the design window in jacsize.
     - open, advanced: the model carries h (0.1 t_rt until measured), the return and the measured 124.4 fJ per count; power is 237.1 uW at tt. The power bench is not built.
   * - R16 single entry edges hid the closed-ring timing
     - medium
     - The ccds bench closes the loop through real cells matching the outer path, at every corner and sample.
     - The ccds bench closed through real cells.
     - open: issue 8 (the CCDS stage). The control unit's testbench already closes a delay model of both loops.
   * - R17 d_cosim defaults hid the counter's timing
     - medium
     - Bridge and output delays well below a round trip with Liberty ramps, and a transistor-level counter run in CI at ss.
     - The XSPICE comparison and the transistor-level counter run in CI.
     - open: issue 8. ``jacsize sdf`` writes an SDF per corner with the study's slews and loads, and the gate-level testbench fails with every delay tripled. The same kind of fault was found in the Icarus route: the kit's cell models lost every ifnone arc (the counter flops' clock-to-Q among them) and rounded delays to 10 ps; timed runs now take corrected copies, tested in ``tests/test_logic.py``.
   * - R18 pass 1 reaches the demux before DEMUX_SEL turns
     - high
     - DEMUX_SEL turns inner for the coming half from LEAD, and the path is held to t_mux + t_stdc.
     - The timing study (``runs/control.md``) with budgets from the prediction, and the ccds bench at C1 = 1, 2 and 3 at every corner.
     - open, advanced: met with the predicted budgets at tt, ss and ff (572.2, 902.1 and 376.2 ps against 881.7, 1409.4 and 566.8 ps, ``runs/control.md``). The ccds bench waits.
   * - R19 counter 1's flag misses the shortest half
     - high
     - A new C1 reaches the loads one period later from settled sums, and the shortest half is taken from the f_max target.
     - The timing study (``runs/control.md``), and the testbench and ccds bench with C1 stepped on the running ring at the fastest outer path.
     - open, advanced: met with the shortest half at the f_max target (1590 ps at ss), and the testbench steps C1 on the running ring. The ccds bench waits.
   * - R20 ring's energy share below what the ring uses today
     - medium
     - The counter is budgeted at the measured floor of the kit's cells, and RT carries no gate of the unit besides bit 0.
     - The search's printed window, and the energy per round trip of the ccds bench.
     - open: the ring takes 101.5 fJ per round trip at tt by the model (return 22.3, RT 13.4) against 45 fJ, and its schematic run more. Ccds bench waits.
   * - R21 exit budget shrinks while the exit path grows
     - high
     - The exit is taken by the armed NOR2 of RT and a prime latch, not by a flop on the ring clock.
     - The timing study (``jacsize timing designs/dco``, ``runs/control.md``) at the sized t_rt at every corner.
     - open, advanced: met at the sized t_rt (964.4 ps at tt) with 130.7, 216.9 and 77.2 ps to spare at tt, ss and ff (``runs/control.md``), and the timed testbench passes at those budgets. The sizes themselves miss rows 1 and 4 (W1).
   * - R22 cover margin taken at ss is not there at ff
     - medium
     - The cover margin is dropped, and each link is held at its worst corner.
     - The search's covers at every corner, and the steps bench at ff.
     - open, advanced: the coarse cell has sizes of its own, and every link is held at its worst corner; cover_fts1 binds at ff and cover_cts at ss. Steps bench waits.
   * - R23 parity bit flipped at the end of the half puts extra edges on the ring
     - high
     - s flips early in a half with an odd load, once MUX_SEL is inner and before DEMUX_SEL opens the latch, and is applied only at the latch's data input and behind the mux's disabled outer tri-state.
     - The control unit's testbench and the ccds bench at C1 = 1, 3 and 5, counting the edges on EXIT and ENTRY in every half at every corner.
     - open, advanced: "Cycle-controlled delay stage of the DCO" works C1 = 1 and 2 pass by pass with s flipped on pass 1's RT edge. The ring bench's closed runs of the third form's sizes (``designs/dco/benches/ring.py --third designs/dco/sizes_third.toml``) sequence the selects that way with ideal logic at C1 = 1 and 2 and fail any half without exactly one EXIT and one ENTRY edge; every half of every run passed at tt, ss and ff. ``checks_third.toml`` holds the flip at the exit element within the return and a mux of pass 1's RT edge. The control unit's testbench and the ccds bench wait for the next issue.
   * - R24 bypass estimate left out the latch and an element
     - high
     - The bypass counts the entry element, the mux's outer tri-state, the exit element and the latch at its drawn load, at most 430 ps at ss, and the latch's element inverts at s = 0 so that the ring keeps an odd number of inversions.
     - The search's f_max at ss, and the range bench.
     - open: the search of the third form (attempt 11 in "Sizing of the DCO") gives a bypass pass of 699.9 ps at ss and f_max 285.5 MHz at ss, short of row 1; the ring bench holds the bypass pass within 5.8 % of its run at every corner. The range bench waits.
   * - R25 alternation left out the entry arc, and an even code can have two periods
     - high
     - The search holds the alternation of C1 = 1 from either entry and the two periods of C1 = 2 to 6 ps at tt, both elements are sized for equal arcs, and the return's skew is set from the ring bench.
     - The ring bench and the ccds bench, and the jitter bench at row 5's code.
     - open: the model writes every period from the arcs and holds the three figures within 6 ps at tt. The ring bench's sweep of the return's skew at attempt 9's sizes set return_skew_um to -0.015 um, the skew that cancelled the alternation there (cancelling t_a - t_b alone would have left about 58 ps of it). Attempt 11 also holds each element's arcs equal within 6 ps. At its sizes the run gives -25.4 and -31.1 ps of alternation and -18.6 ps between the even code's periods at tt (without wiring), against -13.0, -7.7 and -0.8 ps predicted; eight of the nine comparisons miss and are listed in ``designs/dco/prediction_misses.toml``. The ccds and jitter benches wait.
   * - R26 mux turns outer before the last pass has passed it
     - high
     - MUX_SEL turns outer on the exit pass's own RT edge, before that pass's echo returns through the return.
     - The control unit's timing study with budgets from the third form's prediction, and its testbench on the routed netlist.
     - open, advanced: ``designs/dco/control/checks_third.toml`` adds the check with the return as its limit (201.1, 316.3 and 130.3 ps at tt, ss and ff for attempt 11's sizes) and removes the second form's check of the exit at the mux; the ring bench's closed runs turn MUX_SEL on that edge. The routed path waits for the next issue.
   * - R27 period model contradicted the split and the bypass
     - medium
     - The number of halves on the inner loop follows the split, both elements sit in every pass of the bypass, and h is a time until the ccds bench measures it.
     - The search's period model against the ccds bench at C1 = 0 to 5.
     - open, advanced: the model writes each half from its arcs with k0 = 2 (C1[9:2] + C1[1]) and k1 = 2 C1[9:2] + C1[0], h is 96 ps at tt scaled per corner, and ``tests/test_model_third.py`` holds the split for C1 = 0 to 9, 510 to 513, 1022 and 1023 and each step of the even codes. The ccds bench waits.

