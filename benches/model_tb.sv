// ---------------------------------------------------------------------------
// model_tb.sv    Latency, wake and energy of the timed model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD    = 5.0;
    localparam real PIN_DELAY = 1.0;

    logic        clk = 1'b1;
    logic [15:0] key = '0;
    logic [15:0] mask = '0;
    logic [15:0] wvalue = '0;
    logic [15:0] wcare = '0;
    logic [3:0]  waddr = '0;
    logic        we = 1'b0;
    logic        se = 1'b0;
    logic        sleep = 1'b1;
    wire         vref = 1'b0;
    wire  [15:0] match;
    wire         ready;

    demkey dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference contents
    // ------------------------------------------------------------------------

    logic [15:0] stored_value [16];
    logic [15:0] stored_care  [16];
    int          errors = 0;

    function automatic logic [15:0] expected(input logic [15:0] search_key,
                                             input logic [15:0] search_mask);
        for (int word = 0; word < 16; word++)
            expected[word] = ((search_key ^ stored_value[word]) & stored_care[word]
                              & ~search_mask) == 0;
    endfunction

    // ------------------------------------------------------------------------
    // Settle times
    // ------------------------------------------------------------------------

    realtime edge_at;
    realtime rise_settled [16];
    realtime fall_settled [16];
    realtime last_settled;

    always @(match)
        for (int word = 0; word < 16; word++) begin
            if (match[word] === 1'b1 && rise_settled[word] < edge_at)
                rise_settled[word] = $realtime;
            if (match[word] === 1'b0 && fall_settled[word] < edge_at)
                fall_settled[word] = $realtime;
        end

    task automatic next_edge();
        @(posedge clk);
        #(PIN_DELAY);
    endtask

    task automatic write_word(input int address, input logic [15:0] value,
                              input logic [15:0] care);
        waddr  = address[3:0];
        wvalue = value;
        wcare  = care;
        we     = 1'b1;
        se     = 1'b0;
        stored_value[address] = value;
        stored_care[address]  = care;
        next_edge();
        we = 1'b0;
    endtask

    // One admitted search; returns the edge-to-settle times of the bits that
    // rose and fell, or -1 where none did.
    task automatic search(input logic [15:0] search_key, input logic [15:0] search_mask,
                          output real rise_ns, output real fall_ns);
        logic [15:0] previous;
        logic [15:0] wanted;
        key  = search_key;
        mask = search_mask;
        se   = 1'b1;
        wanted = expected(search_key, search_mask);
        @(posedge clk);
        previous  = match;
        edge_at = $realtime;
        for (int word = 0; word < 16; word++) begin
            rise_settled[word] = -1.0;
            fall_settled[word] = -1.0;
        end
        #(PIN_DELAY);
        se = 1'b0;
        @(posedge clk);
        #(0.001);
        if (match !== wanted) begin
            errors++;
            $display("model_tb: search %h mask %h gave %b, expected %b", search_key, search_mask,
                     match, wanted);
        end
        rise_ns = -1.0;
        fall_ns = -1.0;
        for (int word = 0; word < 16; word++) begin
            if (previous[word] === 1'b0 && wanted[word] && rise_settled[word] - edge_at > rise_ns)
                rise_ns = rise_settled[word] - edge_at;
            if (previous[word] === 1'b1 && !wanted[word] && fall_settled[word] - edge_at > fall_ns)
                fall_ns = fall_settled[word] - edge_at;
        end
        #(PIN_DELAY - 0.001);
    endtask

    // ------------------------------------------------------------------------
    // Pattern of the whole-macro reference
    // ------------------------------------------------------------------------

    // The file holds sixteen lines of stored value and care, then one line of
    // key and mask for each search, all in hex. The entries are loaded into
    // the storage directly, as the reference deck sets its cells, and the
    // searches follow each other at every edge after one idle edge.
    task automatic run_pattern(input string path);
        int          file;
        int          count;
        logic [15:0] value;
        logic [15:0] care;
        logic [15:0] keys  [8];
        logic [15:0] masks [8];
        logic [15:0] previous;
        logic [15:0] wanted;
        real         energy_start;
        real         rise_ns;
        real         fall_ns;
        real         last_pj;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model_tb: cannot open pattern %s", path);
            errors++;
            return;
        end
        repeat (2) next_edge();
        sleep = 1'b0;
        wait (ready === 1'b1);
        next_edge();
        for (int word = 0; word < 16; word++) begin
            if ($fscanf(file, "%h %h\n", value, care) != 2) begin
                $display("model_tb: pattern %s: entry %0d unreadable", path, word);
                errors++;
                return;
            end
            stored_value[word] = value;
            stored_care[word]  = care;
            dut.d0[word] = care & ~value;
            dut.d1[word] = care & value;
        end
        count = 0;
        while (count < 8 && $fscanf(file, "%h %h\n", keys[count], masks[count]) == 2)
            count++;
        if (count < 2 || !$feof(file)) begin
            $display("model_tb: pattern %s: %0d searches read, 2 to 8 expected", path, count);
            errors++;
            return;
        end
        $fclose(file);

        // idle edge, then one search at each edge; energy is read on the
        // falling edges between them, and the last search's is printed
        rise_ns = -1.0;
        fall_ns = -1.0;
        last_pj = 0.0;
        key  = keys[0];
        mask = masks[0];
        se   = 1'b1;
        for (int search = 0; search <= count; search++) begin
            @(negedge clk);
            if (search > 0)
                last_pj = dut.energy_now_pj() - energy_start;
            energy_start = dut.energy_now_pj();
            @(posedge clk);
            #(0.001);
            if (search > 0) begin
                for (int word = 0; word < 16; word++) begin
                    if (previous[word] === 1'b0 && wanted[word]
                            && rise_settled[word] - edge_at > rise_ns)
                        rise_ns = rise_settled[word] - edge_at;
                    if (previous[word] === 1'b1 && !wanted[word]
                            && fall_settled[word] - edge_at > fall_ns)
                        fall_ns = fall_settled[word] - edge_at;
                end
                if (match !== wanted) begin
                    errors++;
                    $display("model_tb: pattern search %0d gave %b, expected %b", search - 1,
                             match, wanted);
                end
            end
            if (search == count)
                break;
            previous = match;
            wanted   = expected(keys[search], masks[search]);
            edge_at  = $realtime - 0.001;
            for (int word = 0; word < 16; word++) begin
                rise_settled[word] = -1.0;
                fall_settled[word] = -1.0;
            end
            #(PIN_DELAY - 0.001);
            if (search + 1 < count) begin
                key  = keys[search + 1];
                mask = masks[search + 1];
            end else
                se = 1'b0;
        end

        if (rise_ns < 0.0 || fall_ns < 0.0) begin
            errors++;
            $display("model_tb: the pattern made no rising or no falling output");
        end
        $display("model_tb.pattern_rise_ns = %0.4f", rise_ns);
        $display("model_tb.pattern_fall_ns = %0.4f", fall_ns);
        $display("model_tb.pattern_pj = %0.4f", last_pj);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real rise_ns;
    real fall_ns;
    real worst_rise = -1.0;
    real worst_fall = -1.0;
    real released_at;
    real wake_ns = -1.0;
    real energy_before;
    real search_pj;
    real energy_written;
    real write_pj;
    int  seed = 11;

    string pattern;

    initial begin
        for (int word = 0; word < 16; word++) begin
            stored_value[word] = 'x;
            stored_care[word]  = 'x;
        end

        if ($value$plusargs("pattern=%s", pattern)) begin
            run_pattern(pattern);
            $display("model_tb.errors = %0d", errors);
            $finish;
        end

        // power-up asleep, then wake and wait for ready
        repeat (2) next_edge();
        sleep = 1'b0;
        wait (ready === 1'b1);
        next_edge();

        // entry w holds w in its low byte and a don't-care in bit 15 for odd w
        for (int word = 0; word < 16; word++)
            write_word(word, 16'h5a00 | word, (word % 2) ? 16'h7fff : 16'hffff);

        // a search previous and after sleep: outputs rise, then fall and rise
        search(16'h5a03, 16'h0000, rise_ns, fall_ns);
        if (rise_ns > worst_rise) worst_rise = rise_ns;
        if (fall_ns > worst_fall) worst_fall = fall_ns;
        search(16'h5a05, 16'h0006, rise_ns, fall_ns);
        if (rise_ns > worst_rise) worst_rise = rise_ns;
        if (fall_ns > worst_fall) worst_fall = fall_ns;
        search(16'hda08, 16'h0000, rise_ns, fall_ns);
        if (rise_ns > worst_rise) worst_rise = rise_ns;
        if (fall_ns > worst_fall) worst_fall = fall_ns;

        // sleep just after an edge, wake just after another, search at once
        sleep = 1'b1;
        repeat (3) next_edge();
        if (match !== '0) begin
            errors++;
            $display("model_tb: match %b in sleep", match);
        end
        @(posedge clk);
        #(0.2);
        sleep = 1'b0;
        released_at = $realtime;
        key  = 16'h5a0c;
        mask = 16'h0001;
        se   = 1'b1;
        edge_at = $realtime;
        for (int word = 0; word < 16; word++)
            rise_settled[word] = -1.0;
        @(posedge ready);
        @(posedge clk);
        #(PIN_DELAY);
        se = 1'b0;
        @(posedge clk);
        #(0.001);
        if (match !== expected(16'h5a0c, 16'h0001)) begin
            errors++;
            $display("model_tb: first search after wake gave %b", match);
        end
        for (int word = 0; word < 16; word++)
            if (match[word] === 1'b1 && rise_settled[word] - released_at > wake_ns)
                wake_ns = rise_settled[word] - released_at;
        #(PIN_DELAY - 0.001);

        // write with search: the write wins and match holds
        begin
            logic [15:0] held;
            held = match;
            key = 16'hffff;
            se  = 1'b1;
            write_word(3, 16'h5a03, 16'hffff);
            se = 1'b0;
            next_edge();
            if (match !== held) begin
                errors++;
                $display("model_tb: write with search moved match to %b", match);
            end
        end

        // a key that moves inside the hold window spoils the search
        key = 16'h5a01;
        mask = 16'h0000;
        se = 1'b1;
        @(posedge clk);
        #(0.001);
        key = 16'h5a02;
        #(PIN_DELAY);
        se = 1'b0;
        @(posedge clk);
        #(0.001);
        if (!$isunknown(match)) begin
            errors++;
            $display("model_tb: key inside the hold window gave a known match %b", match);
        end
        #(PIN_DELAY - 0.001);

        // mixed pattern for energy, one search every cycle
        energy_before = dut.energy_now_pj();
        for (int count = 0; count < 16; count++) begin
            key  = 16'h5a00 | ($urandom(seed) & 16'h000f);
            mask = (count % 4 == 0) ? 16'h000f : 16'h0000;
            se   = 1'b1;
            next_edge();
        end
        se = 1'b0;
        search_pj = (dut.energy_now_pj() - energy_before) / 16.0;
        repeat (2) next_edge();

        // one write against one idle cycle; entry 3 changes in 9 storage bits
        energy_before = dut.energy_now_pj();
        write_word(3, 16'h5a0c, 16'h7fff);
        energy_written = dut.energy_now_pj();
        next_edge();
        write_pj = 2.0 * energy_written - energy_before - dut.energy_now_pj();

        if (worst_rise < 0.0 || worst_fall < 0.0 || wake_ns < 0.0) begin
            errors++;
            $display("model_tb: no rising or falling output or no wake was seen");
        end
        $display("model_tb.rise_ns = %0.4f", worst_rise);
        $display("model_tb.fall_ns = %0.4f", worst_fall);
        $display("model_tb.wake_ns = %0.4f", wake_ns);
        $display("model_tb.search_pj = %0.4f", search_pj);
        $display("model_tb.write_pj = %0.4f", write_pj);
        $display("model_tb.searches = %0d", dut.searches);
        $display("model_tb.errors = %0d", errors);
        $finish;
    end

    initial begin
        #(2000.0);
        $display("model_tb: time-out");
        $finish;
    end

endmodule
