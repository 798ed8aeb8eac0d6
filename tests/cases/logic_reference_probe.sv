// ---------------------------------------------------------------------------
// logic_reference_probe.sv    Prints reference answers for given pins
// ---------------------------------------------------------------------------

module logic_reference_probe;

    import logic_reference::*;

    // ------------------------------------------------------------------------
    // Ternary match
    // ------------------------------------------------------------------------

    // The probed word goes to +address, and every other entry holds its
    // complement with every bit cared, so only a masked key matches them.
    task automatic probe_match;
        table_t value, care;
        logic [15:0] word_value, word_care, key, mask;
        int address;

        void'($value$plusargs("value=%h", word_value));
        void'($value$plusargs("care=%h", word_care));
        void'($value$plusargs("key=%h", key));
        void'($value$plusargs("mask=%h", mask));
        void'($value$plusargs("address=%d", address));

        for (int word = 0; word < WORDS; word++) begin
            value[word] = ~word_value;
            care[word]  = '1;
        end
        value[address] = word_value;
        care[address]  = word_care;
        $display("match %h", match_vector(value, care, key, mask));
    endtask

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------

    // +sleep, +se and +we are strings of 0 and 1, one character an edge
    task automatic probe_control;
        string sleep, se, we;
        int awake_edges;
        logic ready;
        logic [1:0] admission;

        void'($value$plusargs("sleep=%s", sleep));
        void'($value$plusargs("se=%s", se));
        void'($value$plusargs("we=%s", we));

        awake_edges = 0;
        ready = 1'b0;
        for (int edge_index = 0; edge_index < sleep.len(); edge_index++) begin
            admission   = admit(ready, sleep[edge_index] == "1", se[edge_index] == "1", we[edge_index] == "1");
            awake_edges = awake_after(awake_edges, sleep[edge_index] == "1");
            ready       = ready_after(awake_edges);
            $display("edge %0d ready %b search %b write %b", edge_index, ready,
                     admission[ADMIT_SEARCH], admission[ADMIT_WRITE]);
        end
    endtask

    initial begin
        if ($test$plusargs("sleep")) probe_control();
        else probe_match();
        $finish;
    end

endmodule
