// ---------------------------------------------------------------------------
// reset_test.sv    Controller power-up in sleep, unknown outputs
// ---------------------------------------------------------------------------

`timescale 1ns/10ps

module reset_test;

    localparam real PERIOD      = 5.0;
    localparam real CLOCK_TO_Q  = 0.15;
    localparam int  SLEEP_EDGES = 4;
    localparam int  AWAKE_EDGES = 6;

    logic clk   = 1'b0;
    logic se    = 1'b0;
    logic we    = 1'b0;
    logic sleep = 1'b1;

    wire [6:0] outputs [2];

    // One controller for each start state of the sleep flop, on the same pins
    for (genvar start = 0; start < 2; start++) begin : power_up
        logic header_on, ready, search_phase, write_phase, capture, clamp, awake;

        demkey_controller controller (
            .clk          (clk),
            .se           (se),
            .we           (we),
            .sleep        (sleep),
            .header_on    (header_on),
            .ready        (ready),
            .search_phase (search_phase),
            .write_phase  (write_phase),
            .capture      (capture),
            .clamp        (clamp),
            .awake        (awake)
        );

        assign outputs[start] = {header_on, ready, search_phase, write_phase, capture, clamp, awake};
    end

    int unknown_bits = 0;
    int samples      = 0;
    int start_errors = 0;

    // ------------------------------------------------------------------------
    // Sleep flop start
    // ------------------------------------------------------------------------

    // The flop's state lives in the output of its UDP, which force and
    // release on the net cannot set, so the start is clocked or cleared into
    // the UDP through its delayed_ inputs and then released.
    initial begin
        force power_up[0].controller.sleep_flop.delayed_RESET_B = 1'b0;

        force power_up[1].controller.sleep_flop.delayed_D   = 1'b1;
        force power_up[1].controller.sleep_flop.delayed_CLK = 1'b0;
        #0.01 force power_up[1].controller.sleep_flop.delayed_CLK = 1'b1;

        #0.01;
        release power_up[0].controller.sleep_flop.delayed_RESET_B;
        release power_up[1].controller.sleep_flop.delayed_D;
        release power_up[1].controller.sleep_flop.delayed_CLK;

        #0.01;
        check_start(power_up[0].controller.sleep_q, 1'b0);
        check_start(power_up[1].controller.sleep_q, 1'b1);
    end

    task automatic check_start(input logic sleep_q, input logic state);
        if (sleep_q !== state) begin
            $display("error: sleep_q is %b after starting it at %b", sleep_q, state);
            start_errors++;
        end else begin
            $display("start: sleep_q = %b before the first edge", sleep_q);
        end
    endtask

    // ------------------------------------------------------------------------
    // Clock and sampling
    // ------------------------------------------------------------------------

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample(input string phase);
        for (int start = 0; start < 2; start++) begin
            int unknown = 0;
            for (int bit_index = 0; bit_index < $bits(outputs[start]); bit_index++)
                if (outputs[start][bit_index] !== 1'b0 && outputs[start][bit_index] !== 1'b1) unknown++;
            if (unknown > 0)
                $display("unknown: %0d bits of the start at %0d, %0t ns (%s), outputs %b",
                         unknown, start, $time, phase, outputs[start]);
            unknown_bits += unknown;
            samples++;
        end
    endtask

    // Four samples a cycle from the first rising edge on: just after each
    // edge and late in each phase
    initial begin
        @(posedge clk);
        forever begin
            #0.3 sample("high, early");
            #(PERIOD / 2 - 0.5) sample("high, late");
            #0.5 sample("low, early");
            #(PERIOD / 2 - 0.5) sample("low, late");
            #0.2;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    task automatic launch_after(input int edges);
        repeat (edges) @(posedge clk);
        #CLOCK_TO_Q;
    endtask

    // Sleep from power-up, then a wake with searches and writes requested
    initial begin
        launch_after(SLEEP_EDGES);
        sleep = 1'b0;
        launch_after(2);
        se = 1'b1;
        launch_after(AWAKE_EDGES / 2);
        we = 1'b1;
        launch_after(AWAKE_EDGES / 2);
        #(PERIOD - CLOCK_TO_Q - 0.1);

        $display("RESULT unknown_bits = %0d", unknown_bits);
        $display("RESULT samples = %0d", samples);
        if (start_errors > 0) $fatal(1, "the sleep flop did not take its start state");
        $display("END reset_test");
        $finish;
    end

endmodule
