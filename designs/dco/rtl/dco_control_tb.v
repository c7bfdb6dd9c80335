// Testbench of the DCO control unit on a delay model of the inner and outer loops.
`timescale 1ns/1ps

module dco_control_tb;

    // LOOP DELAYS (ns)
    parameter real T_MUX    = 0.090;
    parameter real T_STDC   = 0.277;
    parameter real T_DEMUX  = 0.108;
    parameter real T_RETURN = 0.149;
    parameter real T_OUTER  = 0.860;
    parameter real T_LEAD   = 0.572;   // both fine stages, between LEAD and ENTRY
    parameter real T_SELECT = 0.269;   // decision delay added to the selects of a zero-delay netlist
    parameter real T_PRIME  = 0.300;   // decode to prime latch, which must settle before a counted edge
    parameter      ORDER    = 0;       // 1: hold the selects to the hand-over order of a timed netlist
    parameter      QUICK    = 0;       // 1: skip the large loads

    reg        en;
    reg  [9:0] c1;
    reg  [4:0] c2;
    reg  [6:0] f1, f2;
    wire       mux_sel, demux_sel;
    wire [4:0] c2q;
    wire [6:0] f1q, f2q;

    reg        m, s, x, lead, inner, back, outer;
    reg        mux_sel_loop, demux_sel_loop;

    dco_control dut (
        .EN(en), .C1(c1), .C2(c2), .F1(f1), .F2(f2), .RT(s), .LEAD(lead), .ENTRY(x),
        .MUX_SEL(mux_sel), .DEMUX_SEL(demux_sel), .C2Q(c2q), .F1Q(f1q), .F2Q(f2q)
    );

`ifdef SDF
    initial $sdf_annotate(`SDF, dut);
`endif

    // LOOP MODEL
    // Transport delays, so a short pulse on any node reaches the pass count. The demux's inner output is an
    // inverter of RT that is never gated, and its outer output holds its level while the inner loop is
    // selected. The inner return brings the inner output back to the mux.
    always @(mux_sel)   mux_sel_loop   <= #(T_SELECT) mux_sel;
    always @(demux_sel) demux_sel_loop <= #(T_SELECT) demux_sel;

    always @(mux_sel_loop or back or x) m <= #(T_MUX) mux_sel_loop ? ~back : ~x;
    always @(m) s <= #(T_STDC) ~m;
    always @(s) inner <= #(T_DEMUX) ~s;
    always @(s or demux_sel_loop) if (!demux_sel_loop) outer <= #(T_DEMUX) ~s;
    always @(inner) back <= #(T_RETURN) inner;
    always @(outer or en) lead <= #(T_OUTER - T_LEAD) en & outer;
    always @(lead) x <= #(T_LEAD) lead;

    // REFERENCE
    // C1 is sampled at the entry of half 0. The half-0 load register takes it at the next entry of half 0 and
    // the half-1 load register at the next entry of half 1, once after every update of C1, and a half runs on
    // the load that its register held through the half before it, so the second period after the sample runs
    // on it in both halves. A load register holds {flag, the counter's start}.
    integer    errors = 0;
    integer    halves = 0;
    integer    passes = 0;
    integer    expected = 0;
    integer    coarse_clocks = 0, hold_clocks = 0, fine_clocks = 0, c1_clocks = 0, load0_clocks = 0, load1_clocks = 0;
    integer    coarse_expected = 0, hold_expected = 0, fine_expected = 0, c1_expected = 0, load0_expected = 0;
    integer    load1_expected = 0;
    reg [10:0] load0_register = 0, load1_register = 0;
    integer    c1_updates = 0, load0_seen = 0, load1_seen = 0;
    reg  [9:0] c1_applied;
    reg  [4:0] c2_applied, c2_staged, c2_held;
    reg  [6:0] f1_applied, f2_applied;
    reg        running = 0;
    real       last_entry = 0.0;
    real       last_edge = 0.0;
    real       en_rise = 0.0;
    real       setup_slack = 1.0e9;

    task fail(input [8*80-1:0] what);
        begin
            errors = errors + 1;
            $display("FAIL at %0.3f ns: %0s (C1 %0d, half %0d)", $realtime, what, c1, halves);
            if (errors >= 20) finish_run;
        end
    endtask

    task finish_run;
        begin
            if (ORDER) $display("SLACK prime set-up %0.3f ns", setup_slack);
            if (errors == 0) $display("PASS dco_control_tb: %0d half periods checked", halves);
            else $display("FAIL dco_control_tb: %0d errors in %0d half periods", errors, halves);
            $finish;
        end
    endtask

    function [10:0] load0(input [9:0] code);
        load0 = {code[9:1] != 0, 10'(code[9:1] + 2)};
    endfunction

    function [10:0] load1(input [9:0] code);
        load1 = {code != 0, 10'(code[9:1] + code[0] + 1)};
    endfunction

    function integer count_of(input [10:0] register, input integer offset);
        count_of = register[10] ? register[9:0] - offset : 0;
    endfunction

    always @(posedge en) en_rise = $realtime;

    always @(negedge en) begin
        running    = 0;
        load0_register = 0;
        load1_register = 0;
        c1_updates = 0;
        load0_seen = 0;
        load1_seen = 0;
        c1_applied = 10'd0;
        c2_applied = 5'b00001;
        c2_staged  = 5'b00001;
        c2_held    = 5'b00001;
        f1_applied = 7'd0;
        f2_applied = 7'd0;
    end

    // Every pass of a half but the last must find the demux inner, and the last must find it outer.
    always @(s) begin
        passes    = passes + 1;
        last_edge = $realtime;
        if (en && running && $realtime > last_entry) begin
            if (passes < 2 * expected + 1 && demux_sel_loop !== 1'b1)
                fail("a pass of a counted half found the demux outer");
            if (passes == 2 * expected + 1 && demux_sel_loop !== 1'b0)
                fail("the exit pass found the demux inner");
        end
    end

    always @(x) if (en) begin
        last_edge = $realtime;
        if (running) begin
            halves = halves + 1;
            if (passes != 2 * expected + 1) begin
                $display("  half with k = %0d held %0d passes", expected, passes);
                fail("wrong number of passes in a half period");
            end
        end
        running    = 1;
        passes     = 0;
        last_entry = $realtime;
        if (x) begin
            expected = count_of(load0_register, 2);
            if (c1_updates != load0_seen) begin
                load0_expected = load0_expected + 1;
                load0_seen = c1_updates;
                load0_register = load0(c1_applied);
            end
            if (c1 != c1_applied) begin
                c1_expected = c1_expected + 1;
                c1_updates = c1_updates + 1;
            end
            if (c2_staged != c2_held) hold_expected = hold_expected + 1;
            if (f1 != f1_applied || f2 != f2_applied) fine_expected = fine_expected + 1;
            c1_applied = c1;
            c2_applied = c2_staged;
            c2_held    = c2_staged;
            f1_applied = f1;
            f2_applied = f2;
        end else begin
            expected = count_of(load1_register, 1);
            if (c2 != c2_staged) coarse_expected = coarse_expected + 1;
            c2_staged = c2;
            if (c1_updates != load1_seen) begin
                load1_expected = load1_expected + 1;
                load1_seen = c1_updates;
                load1_register = load1(c1_applied);
            end
        end
    end

    // APPLIED CODES
    // They may move only just after the entry of half 0, and to the sampled codes.
    always @(c2q or f1q or f2q) if (en && $realtime > 0) begin
        if (!x || $realtime - last_entry > 1.0)
            fail("an applied code moved away from an entry");
    end

    // GATED CLOCKS
    // Every pulse counts, EN or not, against the entries at which the reference saw a change.
    always @(posedge dut.u_coarse_gate.GCLK) if ($realtime > 0) coarse_clocks = coarse_clocks + 1;
    always @(posedge dut.u_coarse_hold_gate.GCLK) if ($realtime > 0) hold_clocks = hold_clocks + 1;
    always @(posedge dut.u_fine_gate.GCLK) if ($realtime > 0) fine_clocks = fine_clocks + 1;
    always @(posedge dut.u_c1_gate.GCLK) if ($realtime > 0) c1_clocks = c1_clocks + 1;
    always @(posedge dut.u_load0_gate.GCLK) if ($realtime > 0) load0_clocks = load0_clocks + 1;
    always @(posedge dut.u_load1_gate.GCLK) if ($realtime > 0) load1_clocks = load1_clocks + 1;

    task check_clocks(input integer seen, input integer wanted, input [8*16-1:0] group);
        begin
            if (seen != wanted) begin
                $display("  %0s clock pulses %0d, changes at %0d entries", group, seen, wanted);
                fail("a code register was clocked without a change, or not clocked on one");
            end
        end
    endtask

    // HAND-OVER ORDER
    // The mux takes the inner loop only once the entering edge has passed it and leaves it only once the
    // last round trip has passed it. The demux leaves the inner loop only once the last round trip has left
    // it, and turns inner for the next half only once the exit pass has left it.
    always @(posedge mux_sel_loop) if (en && m !== ~x)
        fail("mux turned inner before the entering edge passed it");
    always @(negedge mux_sel_loop) if (en && m !== ~back)
        fail("mux turned outer before the last round trip passed it");
    always @(negedge demux_sel_loop) if (en && inner !== ~s)
        fail("demux turned outer before the last round trip left it");
    always @(posedge demux_sel_loop) if (en && outer !== ~s)
        fail("demux turned inner before the exit pass left it");

    // PRIME SET-UP
    // Icarus checks no set-up time, so a timed run fails a count decode that moved within the time the
    // prime latch needs before a rising RT of a counting half 1.
    real bit0_moved = -1.0e9;
    always @(dut.u_armed.B) bit0_moved = $realtime;
    always @(posedge dut.u_armed.A) if (ORDER && en && dut.u_live1.Q === 1'b1 && x === 1'b0) begin
        if ($realtime - bit0_moved - T_PRIME < setup_slack) setup_slack = $realtime - bit0_moved - T_PRIME;
        if ($realtime - bit0_moved < T_PRIME) fail("the count decode moved within the prime time");
    end

    // STALL WATCH
    // Every half period, the longest of 1025 passes and an outer path, must end in an entry, and the whole
    // run has a bound in simulated time.
    real longest_half;
    initial longest_half = 1.2 * (1025.0 * (T_MUX + T_STDC + T_DEMUX + T_RETURN) + T_OUTER) + T_SELECT;
    always #(50.0) begin
        if (en && $realtime - (running ? last_entry : en_rise) > longest_half) begin
            fail("no entry within the longest half period");
            finish_run;
        end
        if ($realtime > 400000.0 * (T_MUX + T_STDC + T_DEMUX + T_RETURN)) begin
            fail("the run passed its bound in simulated time");
            finish_run;
        end
    end

    // STEPS
    task wait_entries(input integer count);
        integer left;
        begin
            left = count;
            while (left > 0) begin
                @(posedge x);
                left = left - 1;
            end
        end
    endtask

    task check_applied;
        begin
            if (c2q !== c2_applied || f1q !== f1_applied || f2q !== f2_applied)
                fail("applied codes differ from the sampled codes");
        end
    endtask

    task settle(input [9:0] code);
        begin
            @(posedge x);
            #(T_MUX + 0.01);
            c1 = code;
            wait_entries(3);
            #(1.5);
            check_applied;
        end
    endtask

    task stop_and_restart(input [9:0] code);
        begin
            en = 0;
            c1 = code;
            #(T_SELECT + 2.0);
            if (mux_sel_loop !== 1'b0 || demux_sel_loop !== 1'b0) fail("selects not outer with EN low");
            if (c2q !== 5'b00001 || f1q !== 7'd0 || f2q !== 7'd0) fail("applied codes not reset with EN low");
            #(3.0 * (T_OUTER + T_MUX + T_STDC + T_DEMUX + T_RETURN));
            last_edge = $realtime;
            #(20.0);
            if ($realtime - last_edge < 19.9) fail("the ring moved with EN low");
            if (s !== x) fail("RT and ENTRY differ with EN low");
            en = 1;
            wait_entries(3);
        end
    endtask

    integer n, k, i;
    integer loads [0:29];
    integer load_count;

    initial begin
        en = 0;
        c1 = 0;
        c2 = 5'b00001;
        f1 = 0;
        f2 = 0;
        m = 1; s = 0; x = 0; lead = 0; inner = 1; back = 1; outer = 1;
        mux_sel_loop = 0;
        demux_sel_loop = 0;
        #(5.0);
        en = 1;
        wait_entries(3);

        // bypass and the first codes, with C1 = 1 entered in either half
        settle(10'd0);
        settle(10'd1);
        settle(10'd2);
        settle(10'd3);
        @(negedge x);
        #(T_MUX + 0.01);
        c1 = 10'd1;
        wait_entries(3);
        settle(10'd4);
        settle(10'd1023);

        // C1 stepped from 0 and from 1 on the running ring in either half, and EN raised with C1 = 1 and 2
        settle(10'd0);
        settle(10'd2);
        settle(10'd0);
        settle(10'd3);
        settle(10'd1);
        settle(10'd2);
        settle(10'd1);
        settle(10'd4);
        settle(10'd0);
        @(negedge x);
        #(T_MUX + 0.01);
        c1 = 10'd2;
        wait_entries(3);
        settle(10'd1);
        @(negedge x);
        #(T_MUX + 0.01);
        c1 = 10'd3;
        wait_entries(3);
        @(posedge x);
        #(1.0);
        stop_and_restart(10'd1);
        settle(10'd1);
        @(posedge x);
        #(1.0);
        stop_and_restart(10'd2);
        settle(10'd2);

        // loads 2^n - 1, 2^n and 2^n + 1 in both counters
        load_count = 0;
        for (n = 0; n <= 9; n = n + 1) begin
            for (k = -1; k <= 1; k = k + 1) begin
                if ((1 << n) + k >= 0 && (1 << n) + k <= 512 && (QUICK == 0 || (1 << n) + k <= 33)) begin
                    loads[load_count] = (1 << n) + k;
                    load_count = load_count + 1;
                end
            end
        end
        for (i = 0; i < load_count; i = i + 1) begin
            if (2 * loads[i] <= 1023) settle(2 * loads[i]);
            if (loads[i] >= 1) settle(2 * loads[i] - 1);
        end

        // codes moved on the running ring, in half 0 and in half 1
        settle(10'd200);
        @(posedge x);
        #(20.0);
        c1 = 10'd7;
        c2 = 5'b00100;
        f1 = 7'b0000111;
        f2 = 7'b0011111;
        @(posedge x);
        #(1.5);
        check_applied;
        wait_entries(2);
        settle(10'd200);
        @(negedge x);
        #(20.0);
        c1 = 10'd9;
        c2 = 5'b01000;
        f1 = 7'b0111111;
        f2 = 7'b0000001;
        @(posedge x);
        #(1.5);
        check_applied;
        wait_entries(2);

        // a change of C1[0] alone leaves the stage codes unclocked
        settle(10'd8);
        settle(10'd9);
        settle(10'd9);

        // EN low in the middle of a count of half 0 and of half 1, and at an entry
        settle(10'd300);
        @(posedge x);
        #(40.0);
        stop_and_restart(c1);
        settle(10'd300);
        @(negedge x);
        #(40.0);
        stop_and_restart(c1);
        settle(10'd7);
        @(posedge x);
        #(0.001);
        stop_and_restart(c1);
        settle(10'd5);

        check_clocks(coarse_clocks, coarse_expected, "coarse");
        check_clocks(hold_clocks, hold_expected, "coarse hold");
        check_clocks(fine_clocks, fine_expected, "fine");
        check_clocks(c1_clocks, c1_expected, "C1");
        check_clocks(load0_clocks, load0_expected, "half-0 load");
        check_clocks(load1_clocks, load1_expected, "half-1 load");
        if (halves < 200) fail("too few half periods checked");
        finish_run;
    end

endmodule
