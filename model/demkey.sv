// ---------------------------------------------------------------------------
// demkey.sv    Timed simulation model of the Demkey macro
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// One parameter set a corner lies beside this file: demkey_timing_tt.svh,
// _ss, _ff, _sf and _fs. The define DEMKEY_TIMING names the one to read, for
// instance +define+DEMKEY_TIMING=\"demkey_timing_ss.svh\"; without it the
// model reads the typical set.
`ifndef DEMKEY_TIMING
`define DEMKEY_TIMING "demkey_timing_tt.svh"
`endif

module demkey (
    input  logic        clk,
    input  logic [15:0] key,
    input  logic [15:0] mask,
    input  logic [15:0] wvalue,
    input  logic [15:0] wcare,
    input  logic [3:0]  waddr,
    input  logic        we,
    input  logic        se,
    input  logic        sleep,
    input  wire         vref,
    output logic [15:0] match,
    output logic        ready
);

`include `DEMKEY_TIMING

    // vref is the analog reference of the match-line senses. The model has
    // no analog part, so the pin is left unread.

    localparam int WORDS = 16;
    localparam int BITS  = 16;

    logic [WORDS-1:0] latched;
    int unsigned      generation [WORDS];

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------

    logic header_on;
    logic search_phase;
    logic write_phase;
    logic capture;
    logic clamp;
    logic awake;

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

    // ------------------------------------------------------------------------
    // Input windows
    // ------------------------------------------------------------------------

    // A pin that moves inside its window around a rising edge spoils the
    // operation of that edge. The windows of the input latches and of the
    // controller's sampling elements are checked apart.
    realtime edge_at         = -1.0e9;
    realtime input_moved_at  = -1.0e9;
    realtime control_moved_at = -1.0e9;
    logic    input_late      = 1'b0;
    logic    control_late    = 1'b0;
    logic    write_late      = 1'b0;

    always @(key or mask or wvalue or wcare or waddr) begin
        input_moved_at = $realtime;
        if ($realtime - edge_at < INPUT_HOLD_NS)
            input_late = 1'b1;
    end

    always @(se or we or sleep) begin
        control_moved_at = $realtime;
        if ($realtime - edge_at < CONTROL_HOLD_NS) begin
            control_late = 1'b1;
            if ($realtime > edge_at)
                write_late = 1'b1;
        end
    end

    always @(posedge clk) begin
        edge_at      = $realtime;
        input_late   = ($realtime - input_moved_at < INPUT_SETUP_NS);
        control_late = ($realtime - control_moved_at < CONTROL_SETUP_NS);
        write_late   = control_late;
    end

    // ------------------------------------------------------------------------
    // Periphery supply
    // ------------------------------------------------------------------------

    // VVDD is counted as up once the header has had its turn-on time since
    // awake rose; a sense before that gives unknown match bits.
    realtime vvdd_up_at = 1.0e9;

    always @(awake)
        vvdd_up_at = (awake === 1'b1) ? $realtime + HEADER_ON_NS : 1.0e9;

    // ------------------------------------------------------------------------
    // Storage
    // ------------------------------------------------------------------------

    logic [BITS-1:0] d0 [WORDS];
    logic [BITS-1:0] d1 [WORDS];

    initial
        for (int word = 0; word < WORDS; word++) begin
            d0[word] = 'x;
            d1[word] = 'x;
        end

    localparam real HOLD_NS = (INPUT_HOLD_NS > CONTROL_HOLD_NS) ? INPUT_HOLD_NS : CONTROL_HOLD_NS;

    // The pins are taken at the edge and the write is committed once both
    // hold windows have passed, so that a late pin can still spoil it.
    always @(posedge write_phase) begin
        logic [3:0]      address;
        logic [BITS-1:0] value;
        logic [BITS-1:0] care;
        address = waddr;
        value   = wvalue;
        care    = wcare;
        #(HOLD_NS);
        if (input_late || write_late) begin
            if ($isunknown(address))
                for (int word = 0; word < WORDS; word++) begin
                    d0[word] = 'x;
                    d1[word] = 'x;
                end
            else begin
                d0[address] = 'x;
                d1[address] = 'x;
            end
        end else begin
            d0[address] = care & ~value;
            d1[address] = care & value;
        end
    end

    // A write or search that the controller may or may not have admitted
    // spoils the addressed entry or the match bits as well.
    always @(posedge clk) begin
        logic [3:0] address;
        logic       written;
        logic       searched;
        logic       admitting;
        #0;
        address   = waddr;
        written   = (write_phase === 1'b1);
        searched  = (search_phase === 1'b1);
        admitting = (ready === 1'b1);
        #(HOLD_NS);
        if (write_late && admitting && !written && !$isunknown(address)) begin
            d0[address] = 'x;
            d1[address] = 'x;
        end
        if (control_late && admitting && !searched) begin
            @(negedge clk);
            #(CLK_TO_CAPTURE_NS);
            for (int word = 0; word < WORDS; word++)
                request_bit(word, 1'bx, $realtime, $realtime);
        end
    end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    function automatic logic [WORDS-1:0] compare(input logic [BITS-1:0] search_key,
                                                 input logic [BITS-1:0] search_mask);
        logic [BITS-1:0] sl;
        logic [BITS-1:0] slb;
        sl  = search_key & ~search_mask;
        slb = ~search_key & ~search_mask;
        for (int word = 0; word < WORDS; word++)
            compare[word] = ~|((d0[word] & sl) | (d1[word] & slb));
    endfunction

    initial begin
        latched = '0;
        for (int word = 0; word < WORDS; word++)
            generation[word] = 0;
    end

    assign match = (clamp === 1'b0) ? latched :
                   (clamp === 1'b1) ? '0 : 'x;

    // The output latches are cleared while clamp is high.
    always @(posedge clamp)
        if (clamp === 1'b1)
            for (int word = 0; word < WORDS; word++)
                request_bit(word, 1'b0, $realtime, $realtime);

    // Each output bit is unknown from the earliest start of its edge until
    // it has settled, and then takes the new value. A later request takes the
    // bit over, so a stale edge never lands.
    logic             bit_value  [WORDS];
    realtime          bit_start  [WORDS];
    realtime          bit_settle [WORDS];
    logic [WORDS-1:0] bit_request = '0;

    task request_bit(input int word, input logic value, input realtime start,
                     input realtime settle);
        bit_value[word]   = value;
        bit_start[word]   = start;
        bit_settle[word]  = settle;
        generation[word]  = generation[word] + 1;
        bit_request[word] = ~bit_request[word];
    endtask

    for (genvar word = 0; word < WORDS; word++) begin : output_bit
        always @(bit_request[word]) begin : drive
            int unsigned mine;
            do begin
                mine = generation[word];
                if (bit_start[word] > $realtime)
                    #(bit_start[word] - $realtime);
                if (generation[word] == mine) begin
                    latched[word] = 1'bx;
                    if (bit_settle[word] > $realtime)
                        #(bit_settle[word] - $realtime);
                    if (generation[word] == mine)
                        latched[word] = bit_value[word];
                end
            end while (generation[word] != mine);
        end
    end

    realtime search_started_at;
    logic    search_spoiled;
    logic [WORDS-1:0] result;

    always @(posedge search_phase) begin
        realtime fall_at;
        realtime decided;
        realtime rise_settle;
        realtime fall_settle;
        logic [BITS-1:0] search_key;
        logic [BITS-1:0] search_mask;
        search_started_at = $realtime;
        search_key  = key;
        search_mask = mask;
        result = compare(search_key, search_mask);
        count_search(search_mask, result);
        #(HOLD_NS);
        search_spoiled = input_late || control_late;

        @(negedge clk);
        fall_at = $realtime;

        // a line that has not discharged by the sense reads as unknown
        if (search_started_at + CLK_TO_SEARCH_NS + SEARCH_LINE_NS + DISCHARGE_NS
                > fall_at + CLK_TO_SAE_NS)
            search_spoiled = 1'b1;
        if (fall_at + CLK_TO_SAE_NS < vvdd_up_at)
            search_spoiled = 1'b1;
        if (search_spoiled)
            result = 'x;

        for (int word = 0; word < WORDS; word++) begin
            logic    value;
            realtime start;
            realtime settle;
            value = result[word];
            decided = (value === 1'b1)
                ? fall_at + CLK_TO_SAE_NS + RESOLVE_RISE_NS
                : fall_at + CLK_TO_SAE_NS + RESOLVE_FALL_NS;
            if (decided < fall_at + CLK_TO_CAPTURE_NS)
                decided = fall_at + CLK_TO_CAPTURE_NS;
            rise_settle = decided + OUTPUT_RISE_NS + SETTLE_RISE_NS;
            fall_settle = decided + OUTPUT_FALL_NS + SETTLE_FALL_NS;
            if (value === 1'b1) begin
                start  = rise_settle - 2.0 * SETTLE_RISE_NS;
                settle = rise_settle;
            end else if (value === 1'b0) begin
                start  = fall_settle - 2.0 * SETTLE_FALL_NS;
                settle = fall_settle;
            end else begin
                start  = (rise_settle - 2.0 * SETTLE_RISE_NS < fall_settle - 2.0 * SETTLE_FALL_NS)
                       ? rise_settle - 2.0 * SETTLE_RISE_NS : fall_settle - 2.0 * SETTLE_FALL_NS;
                settle = start;
            end

            // a bit that keeps its known value stays on its rail
            if (value !== latched[word] || $isunknown(value))
                request_bit(word, value, start, settle);
        end
    end

    // ------------------------------------------------------------------------
    // Energy and sleep current
    // ------------------------------------------------------------------------

    real         energy_pj         = 0.0;
    real         search_energy_pj  = 0.0;
    real         sleep_time_ns     = 0.0;
    real         sleep_charge_pc   = 0.0;
    int unsigned searches          = 0;
    int unsigned writes            = 0;
    realtime     asleep_since      = -1.0;

    task automatic count_search(input logic [BITS-1:0] search_mask,
                                input logic [WORDS-1:0] outcome);
        int masked;
        int mismatched;
        int rising;
        masked = $countones(search_mask);
        mismatched = 0;
        rising = 0;
        for (int word = 0; word < WORDS; word++) begin
            if (outcome[word] !== 1'b1)
                mismatched++;
            if (outcome[word] === 1'b1 && latched[word] !== 1'b1)
                rising++;
        end
        search_energy_pj = ENERGY_SEARCH_PJ
                         + (BITS - masked) * ENERGY_COLUMN_PJ
                         + masked * ENERGY_MASKED_COLUMN_PJ
                         + mismatched * ENERGY_MISMATCH_PJ
                         + rising * ENERGY_RISE_PJ;
        energy_pj += search_energy_pj;
        searches++;
    endtask

    always @(posedge clk)
        if (awake === 1'b1)
            energy_pj += ENERGY_CYCLE_PJ;

    // A storage bit whose old value is unknown counts as changed.
    task automatic count_write(input logic [3:0] address, input logic [BITS-1:0] value,
                               input logic [BITS-1:0] care);
        logic [BITS-1:0] old0;
        logic [BITS-1:0] old1;
        int flips;
        old0 = d0[address];
        old1 = d1[address];
        flips = 0;
        for (int column = 0; column < BITS; column++) begin
            if (old0[column] !== (care[column] & ~value[column]))
                flips++;
            if (old1[column] !== (care[column] & value[column]))
                flips++;
        end
        energy_pj += ENERGY_WRITE_PJ + flips * ENERGY_WRITE_FLIP_PJ;
        writes++;
    endtask

    always @(posedge write_phase)
        count_write(waddr, wvalue, wcare);

    // The sleep integral is brought up to date at every change of awake; read
    // it through sleep_charge_now() in between.
    always @(awake) begin
        if (awake === 1'b1 && asleep_since >= 0.0) begin
            sleep_time_ns   += $realtime - asleep_since;
            sleep_charge_pc  = sleep_time_ns * SLEEP_CURRENT_UA * 1.0e-3;
            asleep_since     = -1.0;
        end else if (awake === 1'b0) begin
            asleep_since = $realtime;
        end
    end

    function automatic real sleep_charge_now();
        real time_ns;
        time_ns = sleep_time_ns;
        if (asleep_since >= 0.0 && awake !== 1'b1)
            time_ns += $realtime - asleep_since;
        return time_ns * SLEEP_CURRENT_UA * 1.0e-3;
    endfunction

    function automatic real energy_now_pj();
        return energy_pj + sleep_charge_now() * SUPPLY_V;
    endfunction

endmodule
