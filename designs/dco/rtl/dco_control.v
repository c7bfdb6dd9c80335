// Control unit of the cycle-controlled delay stage: code registers, half-period loads and two ripple counters.
`timescale 1ns/1ps

module dco_control (
    input  wire       EN,
    input  wire [9:0] C1,
    input  wire [4:0] C2,
    input  wire [6:0] F1,
    input  wire [6:0] F2,
    input  wire       RT,         // STDC output, equal to ENTRY between half periods
    input  wire       ENTRY,      // outer loop at the mux input, high in half 0 and low in half 1
    output wire       MUX_SEL,    // high selects the inner loop
    output wire       DEMUX_SEL,  // high selects the inner loop
    output wire [4:0] C2Q,
    output reg  [6:0] F1Q,
    output reg  [6:0] F2Q
);

    // RING INPUTS
    // The selects have an inverter of ENTRY to themselves, so the inverted phase reaches them unloaded.
    wire entry_n, entry_n_select, rt_n;

    (* keep *) sg13g2_inv_1 u_entry_inverter (.A(ENTRY), .Y(entry_n));
    (* keep *) sg13g2_inv_1 u_entry_select_inverter (.A(ENTRY), .Y(entry_n_select));
    (* keep *) sg13g2_inv_1 u_rt_inverter (.A(RT), .Y(rt_n));

    // CODE REGISTERS
    // Sampled at the entry of half 0, each group through a clock gate that passes the entry only when one of
    // its codes has changed. The coarse code has the shortest deadline (the exit of a bypassed half reaches
    // the coarse stage one pass after the entry), so its five flops take the gate's output unbuffered.
    reg  [9:0] c1q;
    reg  [4:1] c2q_upper;
    wire       coarse_changed = C2 != C2Q;
    wire       fine_changed = (F1 != F1Q) || (F2 != F2Q);
    wire       c1_changed = C1 != c1q;
    wire       coarse_clock, fine_gated, fine_clock, c1_gated, c1_clock;

    (* keep *) sg13g2_lgcp_1 u_coarse_gate (.CLK(ENTRY), .GATE(coarse_changed), .GCLK(coarse_clock));
    (* keep *) sg13g2_lgcp_1 u_fine_gate (.CLK(ENTRY), .GATE(fine_changed), .GCLK(fine_gated));
    (* keep *) sg13g2_buf_8  u_fine_buffer (.A(fine_gated), .X(fine_clock));
    (* keep *) sg13g2_lgcp_1 u_c1_gate (.CLK(ENTRY), .GATE(c1_changed), .GCLK(c1_gated));
    (* keep *) sg13g2_buf_8  u_c1_buffer (.A(c1_gated), .X(c1_clock));

    // EN low sets C2Q to the shortest coarse path. Its lowest bit is kept inverted and read from Q_N, so the
    // applied code leaves the flop without a gate behind it.
    (* keep *) sg13g2_dfrbp_1 u_c2q_lowest (.CLK(coarse_clock), .D(~C2[0]), .RESET_B(EN), .Q(), .Q_N(C2Q[0]));

    assign C2Q[4:1] = c2q_upper;

    always @(posedge coarse_clock or negedge EN) begin
        if (!EN) c2q_upper <= 4'd0;
        else     c2q_upper <= C2[4:1];
    end

    always @(posedge fine_clock or negedge EN) begin
        if (!EN) begin
            F1Q <= 7'd0;
            F2Q <= 7'd0;
        end else begin
            F1Q <= F1;
            F2Q <= F2;
        end
    end

    always @(posedge c1_clock or negedge EN) begin
        if (!EN) c1q <= 10'd0;
        else     c1q <= C1;
    end

    // HALF 1 LOAD
    // Formed from the registered C1, so it can never disagree with it, even where C1 moved inside the
    // setup time of the entry. It settles during half 0, while counter 1 is held. A buffer per bit keeps
    // the adder out of the counter's decode, which must settle within a round trip.
    wire [9:0] load1_sum = {1'b0, c1q[9:1]} + {9'd0, c1q[0]};
    wire [9:0] load1;
    wire       run1_ok = EN & |c1q;

    genvar b;
    generate
        for (b = 0; b < 10; b = b + 1) begin : g_load1
            (* keep *) sg13g2_buf_1 u_buffer (.A(load1_sum[b]), .X(load1[b]));
        end
    endgenerate

    // HALF 0 LOAD
    // Taken from the applied C1 at the entry of half 1, while counter 0 is held, so it never moves under a
    // counter that is being released.
    reg  [8:0] load0;
    reg        run0_ok;
    wire       load0_clock;

    wire       load0_changed = c1q[9:1] != load0;

    (* keep *) sg13g2_lgcp_1 u_load0_gate (.CLK(entry_n), .GATE(load0_changed), .GCLK(load0_clock));

    always @(posedge load0_clock or negedge EN) begin
        if (!EN) begin
            load0   <= 9'd0;
            run0_ok <= 1'b0;
        end else begin
            load0   <= c1q[9:1];
            run0_ok <= |c1q[9:1];
        end
    end

    // COUNTERS
    // Counter 0 counts falling RT edges in half 0 and counter 1 rising RT edges in half 1, the round trips
    // after the entering pass. RT equals ENTRY when a counter is released, so the release never meets a clock
    // edge. At the other half's entry RT has the opposite level and the closing gate gives one edge, so a
    // counter is already held from its own exit on, and that edge moves none of its bits.
    wire run0 = EN & ENTRY & run0_ok;
    wire run1 = EN & ~ENTRY & run1_ok;
    wire count0_run, count1_run;
    wire count0_clock, count1_clock;
    wire armed0, armed1;
    wire exit0, exit1;

    (* keep *) sg13g2_nand2_1 u_count0_gate (.A(RT), .B(ENTRY), .Y(count0_clock));
    (* keep *) sg13g2_nand2_1 u_count1_gate (.A(rt_n), .B(entry_n), .Y(count1_clock));

    wire count0_run_gated = run0 & ~exit0;
    wire count1_run_gated = run1 & ~exit1;

    (* keep *) sg13g2_buf_4   u_count0_run_buffer (.A(count0_run_gated), .X(count0_run));
    (* keep *) sg13g2_buf_4   u_count1_run_buffer (.A(count1_run_gated), .X(count1_run));

    dco_control_counter u_counter0 (.clock(count0_clock), .run(count0_run), .load({1'b0, load0}), .armed(armed0));
    dco_control_counter u_counter1 (.clock(count1_clock), .run(count1_run), .load(load1), .armed(armed1));

    // EXIT
    // The exit is armed at a count of one, a round trip ahead, and taken by a flop on the next counted edge,
    // so the decision runs from that flop through one gate to each select.
    (* keep *) sg13g2_dfrbpq_2 u_exit0 (.CLK(count0_clock), .D(armed0), .RESET_B(run0), .Q(exit0));
    (* keep *) sg13g2_dfrbpq_2 u_exit1 (.CLK(count1_clock), .D(armed1), .RESET_B(run1), .Q(exit1));

    // SELECTS
    // Both selects turn inner at ENTRY for a counted half, ahead of the first pass and after the entering
    // edge has passed the mux, and turn outer when the running half's exit flop sets or EN falls.
    wire run0_selected = EN & run0_ok;
    wire stop;

    (* keep *) sg13g2_a22oi_1 u_stop (.A1(ENTRY), .A2(run0_selected), .B1(entry_n_select), .B2(run1_ok), .Y(stop));

    (* keep *) sg13g2_a221oi_1 u_demux_select (.A1(ENTRY), .A2(exit0), .B1(entry_n_select), .B2(exit1), .C1(stop), .Y(DEMUX_SEL));
    (* keep *) sg13g2_a221oi_1 u_mux_select (.A1(ENTRY), .A2(exit0), .B1(entry_n_select), .B2(exit1), .C1(stop), .Y(MUX_SEL));

endmodule

// Down counter of kit flops in which only bit 0 sees the ring, held at its load while run is low.
module dco_control_counter (
    input  wire       clock,
    input  wire       run,
    input  wire [9:0] load,
    output wire       armed
);

    // The flops reset to zero and the count is q ^ load, so a load needs no set input. A bit toggles when the
    // count bit below it rises, which is a borrow of the down count.
    wire [9:0] q, q_n;
    wire [9:0] count = q ^ load;
    wire [9:0] bit_clock = {count[8:0], clock};

    genvar i;
    generate
        for (i = 0; i < 10; i = i + 1) begin : g_bit
            (* keep *) sg13g2_dfrbp_1 u_flop (.CLK(bit_clock[i]), .D(q_n[i]), .RESET_B(run), .Q(q[i]), .Q_N(q_n[i]));
        end
    endgenerate

    // ARMED
    // Near zero only bits 0 and 1 move, and a count of one is reached through the ripple into bit 1, so the
    // decode takes the settled upper bits apart and ends in one gate after bit 1.
    wire upper_zero = ~|count[9:2];
    wire count1_n;

    (* keep *) sg13g2_xnor2_1 u_count1_inverse (.A(q[1]), .B(load[1]), .Y(count1_n));
    (* keep *) sg13g2_and3_1  u_armed (.A(upper_zero), .B(count[0]), .C(count1_n), .X(armed));

endmodule
