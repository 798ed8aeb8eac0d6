// ---------------------------------------------------------------------------
// demkey_controller.sv    Demkey sleep, wake and admission control
// ---------------------------------------------------------------------------

module demkey_controller #(
    parameter int WAIT_CYCLES = 1
) (
    input  logic clk,
    input  logic se,
    input  logic we,
    input  logic sleep,
    output logic header_on,
    output logic ready,
    output logic search_phase,
    output logic write_phase,
    output logic capture,
    output logic clamp,
    output logic awake
);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    logic sleep_q;
    logic flop_clock;
    logic gate_clock;

    // The flop clock stops high in sleep and the gate clock stops low. Both
    // gates are placed by name with clk on a plain input, because a mapped
    // inverted input on clk toggles an inner inverter all through sleep.
    sg13g2_or2_1 flop_clock_gate (
        .X (flop_clock),
        .A (clk),
        .B (sleep_q)
    );

    sg13g2_and2_1 gate_clock_gate (
        .X (gate_clock),
        .A (clk),
        .B (awake)
    );

    // ------------------------------------------------------------------------
    // Sleep flop
    // ------------------------------------------------------------------------

    // The fall of sleep clears sleep_q at once, without waiting for an edge.
    // The flop is placed by name so that benches can start it in its sleep
    // state, as after a long sleep.
    sg13g2_dfrbp_1 sleep_flop (
        .Q       (sleep_q),
        .Q_N     (awake),
        .CLK     (flop_clock),
        .D       (sleep),
        .RESET_B (sleep)
    );

    assign header_on = awake;

    // ------------------------------------------------------------------------
    // Wake wait and ready
    // ------------------------------------------------------------------------

    // The wait stages and ready are placed by name, like the sleep flop, so
    // that benches can start them by name in the synthesised and the routed
    // netlist alike. Reset by awake clears them all through sleep.
    logic [WAIT_CYCLES:0] waited;
    logic [WAIT_CYCLES:1] waited_n;
    logic                 ready_next;

    assign waited[0]  = 1'b1;
    assign ready_next = ~sleep & waited[WAIT_CYCLES];

    for (genvar stage = 1; stage <= WAIT_CYCLES; stage++) begin : wait_stage
        logic waited_next;

        assign waited_next = ~sleep & waited[stage-1];

        sg13g2_dfrbp_1 waited_flop (
            .Q       (waited[stage]),
            .Q_N     (waited_n[stage]),
            .CLK     (flop_clock),
            .D       (waited_next),
            .RESET_B (awake)
        );
    end

    sg13g2_dfrbp_1 ready_flop (
        .Q       (ready),
        .Q_N     (clamp),
        .CLK     (flop_clock),
        .D       (ready_next),
        .RESET_B (awake)
    );

    // ------------------------------------------------------------------------
    // Admission
    // ------------------------------------------------------------------------

    logic search_go;
    logic write_go;

    assign search_go = se & ~we & ready & ~sleep;
    assign write_go  = we & ready & ~sleep;

    logic search_clock;
    logic write_clock;

    sg13g2_lgcp_1 search_gate (
        .GCLK (search_clock),
        .CLK  (gate_clock),
        .GATE (search_go)
    );

    sg13g2_lgcp_1 write_gate (
        .GCLK (write_clock),
        .CLK  (gate_clock),
        .GATE (write_go)
    );

    // The gated clocks fan out to sixteen column drivers and the decoder, far
    // more than an lgcp_1 drives inside the search-line budget.
    sg13g2_buf_8 search_drive (
        .X (search_phase),
        .A (search_clock)
    );

    sg13g2_buf_4 write_drive (
        .X (write_phase),
        .A (write_clock)
    );

    // ------------------------------------------------------------------------
    // Capture
    // ------------------------------------------------------------------------

    // The capture latch takes the search gate's own output, so a late se or
    // we can only refuse a search, never admit it at the output latches
    // alone. It holds the decision through the low phase and the next high
    // phase until it reopens.
    logic searched;

    sg13g2_dlhrq_1 capture_latch (
        .Q       (searched),
        .D       (search_phase),
        .GATE    (gate_clock),
        .RESET_B (awake)
    );

    // capture opens the output latches only while clk is low. The sense
    // latches hold the decision of the last idle cycle until sae falls after
    // the rising edge, so an output latch opened in the high phase would take
    // that stale decision.
    sg13g2_nor2b_2 capture_gate (
        .Y   (capture),
        .A   (clk),
        .B_N (searched)
    );

endmodule
