// ---------------------------------------------------------------------------
// logic_bench.sv    Self-checking controller bench around the timed model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef CONTROLLER
`define CONTROLLER dut.controller
`endif

module logic_bench;

    import logic_reference::*;

    localparam real PERIOD     = 5.0;
    localparam real CLOCK_TO_Q = 0.15;
    localparam real LATENCY    = 4.5;
    localparam int  SHOWN      = 40;

    // ------------------------------------------------------------------------
    // Macro
    // ------------------------------------------------------------------------

    logic        clk    = 1'b0;
    logic [15:0] key    = '0;
    logic [15:0] mask   = '0;
    logic [15:0] wvalue = '0;
    logic [15:0] wcare  = '0;
    logic [3:0]  waddr  = '0;
    logic        we     = 1'b0;
    logic        se     = 1'b0;
    logic        sleep  = 1'b1;
    wire  [15:0] match;
    wire         ready;

    demkey dut (
        .clk    (clk),
        .key    (key),
        .mask   (mask),
        .wvalue (wvalue),
        .wcare  (wcare),
        .waddr  (waddr),
        .we     (we),
        .se     (se),
        .sleep  (sleep),
        .vref   (1'b0),
        .match  (match),
        .ready  (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference state at each rising edge
    // ------------------------------------------------------------------------

    table_t stored_value = 'x;
    table_t stored_care  = 'x;

    int          edge_count       = 0;
    int          awake_edges      = 0;
    int          first_awake_edge = -1;
    logic        ready_now        = 1'b0;
    logic        sampled_sleep    = 1'b1;
    logic [1:0]  admitted         = '0;
    logic [15:0] latched          = '0;
    logic [15:0] latched_before   = '0;

    // Pins move only at a launch time, never at an edge, so they are read
    // here without a race.
    always @(posedge clk) begin
        edge_count++;
        admitted       = admit(ready_now, sleep, se, we);
        awake_edges    = awake_after(awake_edges, sleep);
        ready_now      = ready_after(awake_edges);
        sampled_sleep  = sleep;
        if (sleep) first_awake_edge = -1;
        else if (first_awake_edge < 0) first_awake_edge = edge_count;
        latched_before = latched;

        if (admitted[ADMIT_WRITE]) begin
            stored_value[waddr] = wvalue & wcare;
            stored_care[waddr]  = wcare;
        end
        if (admitted[ADMIT_SEARCH])
            latched = match_vector(stored_value, stored_care, key, mask);
        if (!ready_now) begin
            latched        = '0;
            latched_before = '0;
        end
    end

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic expect_bit(input string what, input logic seen, input logic wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            if (failures <= SHOWN)
                $display("fail: %0t, edge %0d, %s is %b, expected %b", $realtime, edge_count, what, seen, wanted);
        end
    endtask

    task automatic expect_match(input string what, input logic [15:0] wanted);
        checks++;
        if (match !== wanted || $isunknown(wanted)) begin
            failures++;
            if (failures <= SHOWN)
                $display("fail: %0t, edge %0d, match %s is %h, expected %h", $realtime, edge_count, what,
                         match, wanted);
        end
    endtask

    // ------------------------------------------------------------------------
    // Controller outputs, four times a cycle
    // ------------------------------------------------------------------------

    task automatic check_controller(input logic high_phase);
        logic sleep_q;
        sleep_q = sleep & sampled_sleep;

        expect_bit("ready",            ready,                    ready_now);
        expect_bit("controller ready", `CONTROLLER.ready,        ready_now);
        expect_bit("clamp",            `CONTROLLER.clamp,        ~ready_now);
        expect_bit("awake",            `CONTROLLER.awake,        ~sleep_q);
        expect_bit("header_on",        `CONTROLLER.header_on,    ~sleep_q);
        expect_bit("search_phase",     `CONTROLLER.search_phase, high_phase & admitted[ADMIT_SEARCH]);
        expect_bit("write_phase",      `CONTROLLER.write_phase,  high_phase & admitted[ADMIT_WRITE]);
        expect_bit("capture",          `CONTROLLER.capture,      ~high_phase & admitted[ADMIT_SEARCH]);
    endtask

    // A runt on a phase is missed by the samples but would still pulse the
    // search lines or a word line, so every rise is checked against the
    // admission of its cycle once the edge has settled.
    always @(posedge `CONTROLLER.search_phase) begin
        #0.01;
        expect_bit("search_phase rise admitted", 1'b1, admitted[ADMIT_SEARCH]);
    end

    always @(posedge `CONTROLLER.write_phase) begin
        #0.01;
        expect_bit("write_phase rise admitted", 1'b1, admitted[ADMIT_WRITE]);
    end

    // A search's vector is checked at the latency limit and just before the
    // next edge. Early in the cycle match still holds the last vector, or 0
    // once ready has fallen at this edge.
    initial begin
        @(posedge clk);
        forever begin
            #0.3;
            check_controller(1'b1);
            expect_match("early in the cycle", latched_before);
            #(PERIOD / 2 - 0.5);
            check_controller(1'b1);
            #0.5;
            check_controller(1'b0);
            #(LATENCY - PERIOD / 2 - 0.3);
            expect_match("at the latency limit", latched);
            #(PERIOD - LATENCY - 0.2);
            check_controller(1'b0);
            expect_match("before the next edge", latched);
            #0.2;
        end
    end

    // ------------------------------------------------------------------------
    // Glitches
    // ------------------------------------------------------------------------

    // Each match bit may settle at most once a cycle, on the other rail from
    // where the cycle began, and moves only in a cycle that searched or
    // cleared. An X between the rails is the model's transition, so a bit
    // settles when it reaches 0 or 1 from X or from the other rail. match is
    // read 1 ps after each event, because the model passes through X within
    // one time step when clamp rises, which no real output can do.
    logic [15:0] match_seen    = 'x;
    logic [15:0] cycle_start   = 'x;
    logic [15:0] moved         = '0;
    logic [15:0] settled       = '0;
    logic [15:0] settled_twice = '0;
    logic [15:0] came_back     = '0;

    always @(match) begin
        #0.001;
        for (int word = 0; word < WORDS; word++)
            if (match[word] !== match_seen[word]) begin
                moved[word] = 1'b1;
                if (match[word] === 1'b0 || match[word] === 1'b1) begin
                    if (settled[word]) settled_twice[word] = 1'b1;
                    if (match[word] === cycle_start[word]) came_back[word] = 1'b1;
                    settled[word] = 1'b1;
                end
                match_seen[word] = match[word];
            end
    end

    task automatic expect_none(input string what, input logic [15:0] bits);
        checks++;
        if (bits !== '0) begin
            failures++;
            if (failures <= SHOWN)
                $display("fail: %0t, edge %0d, match bits %h %s", $realtime, edge_count, bits, what);
        end
    endtask

    always @(posedge clk) begin
        #(PERIOD - 0.05);
        expect_none("settled twice in the cycle", settled_twice);
        expect_none("left their rail and came back", came_back);
        if (ready_now && !admitted[ADMIT_SEARCH])
            expect_none("moved in a cycle without a search", moved);
        moved         = '0;
        settled       = '0;
        settled_twice = '0;
        came_back     = '0;
        cycle_start   = match;
    end

    // ------------------------------------------------------------------------
    // Wake wait
    // ------------------------------------------------------------------------

    // Counted from the pins alone: ready must rise exactly WAIT_CYCLES edges
    // after the first edge that samples sleep low (E0).
    always @(posedge ready) begin
        checks++;
        if (edge_count != first_awake_edge + WAIT_CYCLES) begin
            failures++;
            if (failures <= SHOWN)
                $display("fail: %0t, ready rose at edge %0d, expected edge %0d", $realtime, edge_count,
                         first_awake_edge + WAIT_CYCLES);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic launch;
        @(posedge clk);
        #CLOCK_TO_Q;
    endtask

    task automatic idle(input int cycles = 1);
        repeat (cycles) begin
            launch;
            se     = 1'b0;
            we     = 1'b0;
            key    = key ^ 16'h5a3c;
            wvalue = ~wvalue;
            waddr  = waddr + 4'd7;
        end
    endtask

    task automatic search(input logic [15:0] search_key, input logic [15:0] search_mask);
        launch;
        se   = 1'b1;
        we   = 1'b0;
        key  = search_key;
        mask = search_mask;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] value, input logic [15:0] care);
        launch;
        se     = 1'b0;
        we     = 1'b1;
        waddr  = address;
        wvalue = value;
        wcare  = care;
    endtask

    task automatic write_and_search(input logic [3:0] address, input logic [15:0] value,
                                    input logic [15:0] search_key);
        launch;
        se     = 1'b1;
        we     = 1'b1;
        waddr  = address;
        wvalue = value;
        wcare  = '1;
        key    = search_key;
        mask   = '0;
    endtask

    // sleep is launched like any pin and released at an offset after an
    // edge. Searches, or writes of FEED to entry 9, are requested all through.
    localparam logic [15:0] FEED = 16'hfeed;

    task automatic sleep_for(input int cycles, input real release_offset, input logic request_write = 1'b0);
        launch;
        sleep  = 1'b1;
        se     = ~request_write;
        we     = request_write;
        waddr  = 4'd9;
        wvalue = FEED;
        wcare  = '1;
        repeat (cycles) @(posedge clk);
        #release_offset sleep = 1'b0;
    endtask

    function automatic real release_offset(int index);
        case (index)
            0:       return 0.15;
            1:       return 0.9;
            2:       return 2.2;
            3:       return 2.7;
            4:       return 3.6;
            default: return 4.85;
        endcase
    endfunction

    localparam logic [15:0] BASE = 16'hc3a5;

    function automatic logic [15:0] entry_value(int address);
        return BASE ^ (16'h0001 << address);
    endfunction

    function automatic logic [15:0] entry_care(int address);
        if (address == 3) return 16'h0f0f;
        if (address >= 8) return ~(16'h0001 << ((address + 3) % 16));
        return 16'hffff;
    endfunction

    logic [15:0] random_state = 16'hace1;

    function automatic logic [15:0] next_random();
        random_state = {random_state[14:0], random_state[15] ^ random_state[13] ^ random_state[12] ^ random_state[10]};
        return random_state;
    endfunction

    // Requests a search in every cycle of a wake until well after ready
    task automatic wake_searching(input int cycles);
        repeat (cycles) search(BASE ^ 16'h0001, 16'h0000);
    endtask

    initial begin
        logic [15:0] random_key;
        logic [15:0] random_mask;

        $timeformat(-9, 3, " ns", 0);

        // Power-up in sleep with searches and writes requested
        se    = 1'b1;
        we    = 1'b1;
        waddr = 4'd2;
        repeat (3) launch;
        we = 1'b0;

        // Wake with searches requested before ready
        sleep = 1'b0;
        wake_searching(1);
        idle();

        // Fill every entry, back to back
        for (int address = 0; address < WORDS; address++)
            write(address, entry_value(address), entry_care(address));

        // Searches back to back
        for (int address = 0; address < WORDS; address++)
            search(entry_value(address), 16'h0000);
        search(BASE, 16'h0000);
        search(BASE, 16'h00ff);
        search(BASE, 16'hff00);
        search(BASE, 16'hffff);
        search(~BASE, 16'h0000);
        search(BASE, 16'h0000);
        search(~BASE, 16'h0000);
        for (int index = 0; index < 16; index++) begin
            random_key  = next_random();
            random_mask = next_random() & next_random();
            search(entry_value(random_key[3:0]) ^ (random_key & 16'h0101), random_mask);
        end

        // Idle cycles with moving pins hold the vector
        idle(2);

        // Writes and searches interleaved, and a write with search
        write(4'd5, 16'h1234, 16'hffff);
        search(16'h1234, 16'h0000);
        write(4'd10, 16'h1234, 16'hff0f);
        search(16'h12f4, 16'h0000);
        write_and_search(4'd12, 16'h1234, 16'h1234);
        idle();
        search(16'h1234, 16'h0000);
        write(4'd12, entry_value(12), entry_care(12));
        write(4'd5, entry_value(5), entry_care(5));
        search(16'h1234, 16'h0000);

        // Sleep right after an admitted search
        search(entry_value(7), 16'h0000);
        sleep_for(3, CLOCK_TO_Q);
        wake_searching(4);

        // Sleep right after an admitted write, writes refused before ready
        write(4'd6, 16'hbeef, 16'hffff);
        sleep_for(2, CLOCK_TO_Q, 1'b1);
        write(4'd9, FEED, 16'hffff);
        search(16'hbeef, 16'h0000);
        search(FEED, 16'h0000);
        search(entry_value(9), 16'h0000);

        // Sleep released across the clock period
        for (int offset_index = 0; offset_index < 6; offset_index++) begin
            search(entry_value(offset_index), 16'h0000);
            sleep_for(2, release_offset(offset_index));
            wake_searching(3);
            search(entry_value(offset_index + 8), 16'h0000);
        end

        // One-cycle sleep pulse after a search and after a write
        search(entry_value(2), 16'h0000);
        launch;
        sleep = 1'b1;
        launch;
        sleep = 1'b0;
        wake_searching(3);
        write(4'd2, 16'h0bad, 16'hffff);
        launch;
        sleep = 1'b1;
        se    = 1'b1;
        we    = 1'b0;
        launch;
        sleep = 1'b0;
        wake_searching(3);
        search(16'h0bad, 16'h0000);
        idle(2);

        @(posedge clk);
        #(PERIOD - 0.01);
        $display("RESULT failures = %0d", failures);
        $display("RESULT checks = %0d", checks);
        $display("END logic_bench");
        $finish;
    end

endmodule
