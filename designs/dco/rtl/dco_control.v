// Control unit of the cycle-controlled delay stage: code registers, half-period loads, two ripple counters and latched exits.
`timescale 1ns/1ps

module dco_control (
    input  wire       EN,
    input  wire [9:0] C1,
    input  wire [4:0] C2,
    input  wire [6:0] F1,
    input  wire [6:0] F2,
    input  wire       RT,         // STDC output, equal to ENTRY between half periods
    input  wire       LEAD,       // outer loop at the FTS1 input, ahead of ENTRY by both fine stages
    input  wire       ENTRY,      // outer loop at the mux input, high in half 0 and low in half 1
    output wire       MUX_SEL,    // high selects the inner loop
    output wire       DEMUX_SEL,  // high selects the inner loop
    output wire [4:0] C2Q,
    output reg  [6:0] F1Q,
    output reg  [6:0] F2Q
);

    // RING INPUTS
    wire entry_n, lead_n, en_n;

    (* keep *) sg13g2_inv_1 u_entry_inverter (.A(ENTRY), .Y(entry_n));
    (* keep *) sg13g2_inv_1 u_lead_inverter (.A(LEAD), .Y(lead_n));
    (* keep *) sg13g2_inv_1 u_en_inverter (.A(EN), .Y(en_n));

    // CODE REGISTERS
    // Each group is clocked through a clock gate that passes an entry only when one of its codes has changed.
    // The fine codes are sampled at the entry of half 0. A coarse path that changes after the exit edge of a
    // bypassed half has entered the coarse stage adds a pulse, and that edge leaves the demux one bypass pass
    // after the entry, sooner than a flop can follow the entry. So the coarse code is staged at the entry of
    // half 1 and applied at the entry of half 0 by a mux on ENTRY, and a second register takes the staged
    // code behind it for the mux's other input.
    reg  [4:1] coarse_staged_upper, coarse_held_upper;
    wire [4:0] coarse_staged, coarse_held;
    wire       coarse_changed = EN && C2 != coarse_staged;   // ENTRY falls once more as EN low stops the ring
    wire       coarse_moved = coarse_staged != coarse_held;
    wire       fine_changed = (F1 != F1Q) || (F2 != F2Q);
    wire       coarse_stage_clock, coarse_hold_clock, fine_gated, fine_clock;

    (* keep *) sg13g2_lgcp_1 u_coarse_gate (.CLK(entry_n), .GATE(coarse_changed), .GCLK(coarse_stage_clock));
    (* keep *) sg13g2_lgcp_1 u_coarse_hold_gate (.CLK(ENTRY), .GATE(coarse_moved), .GCLK(coarse_hold_clock));
    (* keep *) sg13g2_lgcp_1 u_fine_gate (.CLK(ENTRY), .GATE(fine_changed), .GCLK(fine_gated));
    (* keep *) sg13g2_buf_8  u_fine_buffer (.A(fine_gated), .X(fine_clock));

    // EN low sets both coarse registers to the shortest path. Their lowest bits are kept inverted and read
    // from Q_N.
    (* keep *) sg13g2_dfrbp_1 u_coarse_staged_lowest (.CLK(coarse_stage_clock), .D(~C2[0]), .RESET_B(EN), .Q(),
                                                      .Q_N(coarse_staged[0]));
    (* keep *) sg13g2_dfrbp_1 u_coarse_held_lowest (.CLK(coarse_hold_clock), .D(~coarse_staged[0]), .RESET_B(EN),
                                                    .Q(), .Q_N(coarse_held[0]));

    assign coarse_staged[4:1] = coarse_staged_upper;
    assign coarse_held[4:1] = coarse_held_upper;

    always @(posedge coarse_stage_clock or negedge EN) begin
        if (!EN) coarse_staged_upper <= 4'd0;
        else     coarse_staged_upper <= C2[4:1];
    end

    always @(posedge coarse_hold_clock or negedge EN) begin
        if (!EN) coarse_held_upper <= 4'd0;
        else     coarse_held_upper <= coarse_staged_upper;
    end

    genvar c;
    generate
        for (c = 0; c < 5; c = c + 1) begin : g_coarse
            (* keep *) sg13g2_mux2_1 u_apply (.A0(coarse_held[c]), .A1(coarse_staged[c]), .S(ENTRY), .X(C2Q[c]));
        end
    endgenerate

    always @(posedge fine_clock or negedge EN) begin
        if (!EN) begin
            F1Q <= 7'd0;
            F2Q <= 7'd0;
        end else begin
            F1Q <= F1;
            F2Q <= F2;
        end
    end

    // C1 REGISTER
    // C1 is registered as C1 + 4, from which the half-0 load is a slice and the half-1 load one decrement.
    // EN low sets it to 4, the value of C1 = 0, so its bit 2 is kept inverted and read from Q_N. A parity
    // bit toggles with every update, and each load register takes the update once, when its copy differs.
    wire [10:0] c1_sum = {1'b0, C1} + 11'd4;
    wire [10:0] c1p;
    reg  [10:3] c1p_upper;
    reg  [1:0]  c1p_lower;
    wire        c1_changed = c1_sum != c1p;
    wire        c1_gated, c1_clock, c1_parity, c1_parity_n;

    (* keep *) sg13g2_lgcp_1 u_c1_gate (.CLK(ENTRY), .GATE(c1_changed), .GCLK(c1_gated));
    (* keep *) sg13g2_buf_8  u_c1_buffer (.A(c1_gated), .X(c1_clock));
    (* keep *) sg13g2_dfrbp_1 u_c1p_bit2 (.CLK(c1_clock), .D(~c1_sum[2]), .RESET_B(EN), .Q(), .Q_N(c1p[2]));
    (* keep *) sg13g2_dfrbp_1 u_c1_parity (.CLK(c1_clock), .D(c1_parity_n), .RESET_B(EN), .Q(c1_parity),
                                           .Q_N(c1_parity_n));

    assign c1p[10:3] = c1p_upper;
    assign c1p[1:0] = c1p_lower;

    always @(posedge c1_clock or negedge EN) begin
        if (!EN) begin
            c1p_upper <= 8'd0;
            c1p_lower <= 2'd0;
        end else begin
            c1p_upper <= c1_sum[10:3];
            c1p_lower <= c1_sum[1:0];
        end
    end

    // LOADS
    // The counter runs down to 2 in either half. Half 0 counts its odd passes, so it starts from k + 2 and
    // leaves at the falling RT that follows the count to 2. Half 1 counts its even passes, so it starts from
    // k + 1 and leaves at the count that leaves 2. A half with k = 0 bypasses, which its flag holds. The
    // loads take a new C1 one period after it is registered, the half-0 load at the next entry of half 0 and
    // the half-1 load at the next entry of half 1, each while the counter runs the other half or is held
    // with the other load, and the period after that runs on them.
    wire        flag0_next = c1p[10:3] != 0 || (c1p[2] && c1p[1]);       // C1 >= 2
    wire        flag1_next = c1p[10:3] != 0 || (c1p[2] && c1p[1:0] != 0); // C1 >= 1
    wire [10:0] load1_sum = c1p - 11'd1;
    wire [9:0]  load0_next = c1p[10:1];                                   // C1[9:1] + 2
    wire [9:0]  load1_next = load1_sum[10:1];                             // C1[9:1] + C1[0] + 1
    wire [9:0]  load0, load1;
    wire        flag0, flag1, parity0, parity1;
    wire        load0_clock, load1_clock;

    wire load0_changed = c1_parity ^ parity0;
    wire load1_changed = c1_parity ^ parity1;

    (* keep *) sg13g2_lgcp_1 u_load0_gate (.CLK(ENTRY), .GATE(load0_changed), .GCLK(load0_clock));
    (* keep *) sg13g2_lgcp_1 u_load1_gate (.CLK(entry_n), .GATE(load1_changed), .GCLK(load1_clock));

    dco_control_load u_load0 (.clock(load0_clock), .reset_n(EN), .next({c1_parity, flag0_next, load0_next}),
                              .value({parity0, flag0, load0}));
    dco_control_load u_load1 (.clock(load1_clock), .reset_n(EN), .next({c1_parity, flag1_next, load1_next}),
                              .value({parity1, flag1, load1}));

    // LIVE LATCHES
    // A live latch is high while its half counts. It follows its flag while the other half's exit edge
    // travels from the FTS1 input to the mux (LEAD and ENTRY differ) and holds from the entry of its own
    // half, so the demux turns inner before pass 1 and the counter is released ahead of its first count.
    // Its half's exit or EN low clears it.
    wire turn0, turn1, clear0, clear1;
    wire live0, live1;

    (* keep *) sg13g2_nor2_1  u_turn0 (.A(LEAD), .B(entry_n), .Y(turn0));
    (* keep *) sg13g2_nor2_1  u_turn1 (.A(lead_n), .B(ENTRY), .Y(turn1));
    (* keep *) sg13g2_dlhrq_1 u_live0 (.D(flag0), .GATE(turn1), .RESET_B(clear0), .Q(live0));
    (* keep *) sg13g2_dlhrq_1 u_live1 (.D(flag1), .GATE(turn0), .RESET_B(clear1), .Q(live1));

    // COUNTER
    // One counter serves both halves, clocked by RT alone. While no half is live it is held at the load of
    // the half to come, which ENTRY picks, and the release leaves it the travel through both fine stages
    // ahead of its first count.
    wire dead, alive, hold, bit0_n, rest;
    wire [9:0] load;

    genvar l;
    generate
        for (l = 0; l < 10; l = l + 1) begin : g_load
            (* keep *) sg13g2_mux2_1 u_select (.A0(load0[l]), .A1(load1[l]), .S(ENTRY), .X(load[l]));
        end
    endgenerate

    (* keep *) sg13g2_nor2_1 u_dead (.A(live0), .B(live1), .Y(dead));
    (* keep *) sg13g2_inv_1  u_alive (.A(dead), .Y(alive));
    (* keep *) sg13g2_buf_4  u_hold_buffer (.A(dead), .X(hold));

    dco_control_counter u_counter (.clock(RT), .hold(hold), .load(load), .live(alive), .bit0_n(bit0_n), .rest(rest));

    // EXIT
    // At a count of 2 the armed gate opens in every low phase of RT. In half 0 that low phase follows the
    // last round trip, and the gate is the exit. In half 1 it precedes the last round trip's rising RT, so a
    // prime latch takes it and the next rising RT, which closes the gate, is the exit. The prime latch is
    // open while the gate is, and takes ENTRY's complement, so only half 1 sets it. It is held clear while
    // half 1 is not live.
    wire count2_n, armed, armed_n, prime1;

    (* keep *) sg13g2_nand2_1 u_count2 (.A(bit0_n), .B(rest), .Y(count2_n));
    (* keep *) sg13g2_nor2_1  u_armed (.A(RT), .B(count2_n), .Y(armed));
    (* keep *) sg13g2_inv_1   u_armed_inverter (.A(armed), .Y(armed_n));
    (* keep *) sg13g2_dlhrq_1 u_prime1 (.D(entry_n), .GATE(armed), .RESET_B(live1), .Q(prime1));
    (* keep *) sg13g2_a21oi_1 u_clear0 (.A1(ENTRY), .A2(armed), .B1(en_n), .Y(clear0));
    (* keep *) sg13g2_a21oi_1 u_clear1 (.A1(prime1), .A2(armed_n), .B1(en_n), .Y(clear1));

    // SELECTS
    // The demux select is one gate from both exits: armed with ENTRY in half 0, the set prime latch with the
    // armed gate closed in half 1. The mux turns inner only at the entry of a counted half, once the entering
    // edge has passed it, and outer only once the last round trip has come back through the demux and the
    // return and passed it, so it follows the demux select through a buffer and the live latches through a
    // delay cell. Its inverter of ENTRY is its own, so the entry reaches it unloaded.
    wire entry_n_select, mux_dead, demux_outer, demux_outer_late, live0_late, live1_late;

    (* keep *) sg13g2_a221oi_1      u_demux_select (.A1(armed), .A2(ENTRY), .B1(prime1), .B2(armed_n), .C1(dead),
                                                    .Y(DEMUX_SEL));
    (* keep *) sg13g2_inv_1         u_demux_inverter (.A(DEMUX_SEL), .Y(demux_outer));
    (* keep *) sg13g2_buf_1         u_demux_delay (.A(demux_outer), .X(demux_outer_late));
    (* keep *) sg13g2_dlygate4sd1_1 u_live0_delay (.A(live0), .X(live0_late));
    (* keep *) sg13g2_dlygate4sd1_1 u_live1_delay (.A(live1), .X(live1_late));
    (* keep *) sg13g2_inv_1         u_entry_select_inverter (.A(ENTRY), .Y(entry_n_select));
    (* keep *) sg13g2_a22oi_1       u_mux_dead (.A1(ENTRY), .A2(live0_late), .B1(entry_n_select), .B2(live1_late),
                                                .Y(mux_dead));
    (* keep *) sg13g2_nor2_2        u_mux_select (.A(demux_outer_late), .B(mux_dead), .Y(MUX_SEL));

endmodule

// Load register of the counter for one half, clocked only when C1 has been updated.
module dco_control_load (
    input  wire        clock,
    input  wire        reset_n,
    input  wire [11:0] next,
    output wire [11:0] value
);

    genvar i;
    generate
        for (i = 0; i < 12; i = i + 1) begin : g_bit
            (* keep *) sg13g2_dfrbpq_1 u_flop (.CLK(clock), .D(next[i]), .RESET_B(reset_n), .Q(value[i]));
        end
    endgenerate

endmodule

// Down counter of kit flops in which only bit 0 sees the ring, held at its load while hold is high.
module dco_control_counter (
    input  wire       clock,
    input  wire       hold,
    input  wire [9:0] load,
    input  wire       live,
    output wire       bit0_n,
    output wire       rest
);

    // Each flop is set or reset to its load bit while the counter is held, so the count is the flops' state.
    // A bit toggles when the bit below it rises, which is a borrow of the down count.
    wire [9:0] q, q_n, set_n, reset_n, load_n;
    wire [9:0] bit_clock = {q[8:0], clock};

    genvar i;
    generate
        for (i = 0; i < 10; i = i + 1) begin : g_bit
            (* keep *) sg13g2_inv_1    u_load_inverter (.A(load[i]), .Y(load_n[i]));
            (* keep *) sg13g2_nand2_1  u_set (.A(hold), .B(load[i]), .Y(set_n[i]));
            (* keep *) sg13g2_nand2_1  u_reset (.A(hold), .B(load_n[i]), .Y(reset_n[i]));
            (* keep *) sg13g2_sdfbbp_1 u_flop (.CLK(bit_clock[i]), .D(q_n[i]), .SCD(1'b0), .SCE(1'b0),
                                              .SET_B(set_n[i]), .RESET_B(reset_n[i]), .Q(q[i]), .Q_N(q_n[i]));
        end
    endgenerate

    // DECODE
    // A count of 2 follows a count of 3 by a fall of bit 0 alone, so bit 0 leaves bare for the decode's last
    // gate and the rest settles a round trip ahead.
    wire upper_low, upper_high;

    (* keep *) sg13g2_nor4_1 u_upper_low (.A(q[2]), .B(q[3]), .C(q[4]), .D(q[5]), .Y(upper_low));
    (* keep *) sg13g2_nor4_1 u_upper_high (.A(q[6]), .B(q[7]), .C(q[8]), .D(q[9]), .Y(upper_high));
    (* keep *) sg13g2_and4_1 u_rest (.A(q[1]), .B(upper_low), .C(upper_high), .D(live), .X(rest));

    assign bit0_n = q_n[0];

endmodule
