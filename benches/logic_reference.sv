// ---------------------------------------------------------------------------
// logic_reference.sv    Expected match vectors and controller admission
// ---------------------------------------------------------------------------

package logic_reference;

    localparam int WORDS       = 16;
    localparam int BITS        = 16;
    localparam int WAIT_CYCLES = 1;

    typedef logic [WORDS-1:0][BITS-1:0] table_t;

    // ------------------------------------------------------------------------
    // Ternary match
    // ------------------------------------------------------------------------

    // A stored don't-care (care 0) and a masked key bit (mask 1) never
    // mismatch. A word with an unknown cared bit makes its match bit unknown.
    function automatic logic word_matches(logic [BITS-1:0] value, logic [BITS-1:0] care,
                                          logic [BITS-1:0] key, logic [BITS-1:0] mask);
        logic [BITS-1:0] compared;
        compared = care & ~mask;
        return ((value ^ key) & compared) == '0;
    endfunction

    function automatic logic [WORDS-1:0] match_vector(table_t value, table_t care,
                                                      logic [BITS-1:0] key, logic [BITS-1:0] mask);
        logic [WORDS-1:0] vector;
        for (int word = 0; word < WORDS; word++)
            vector[word] = word_matches(value[word], care[word], key, mask);
        return vector;
    endfunction

    // ------------------------------------------------------------------------
    // Controller at one rising edge
    // ------------------------------------------------------------------------

    // awake_edges counts the edges in a row that sampled sleep low, and ready
    // after an edge needs WAIT_CYCLES + 1 of them. Admission uses ready from
    // before the edge, and a write wins over a search.
    localparam int ADMIT_SEARCH = 1;
    localparam int ADMIT_WRITE  = 0;

    function automatic logic [1:0] admit(logic ready, logic sleep, logic se, logic we);
        logic [1:0] admission;
        admission[ADMIT_SEARCH] = ready & ~sleep & se & ~we;
        admission[ADMIT_WRITE]  = ready & ~sleep & we;
        return admission;
    endfunction

    function automatic int awake_after(int awake_edges, logic sleep);
        if (sleep) return 0;
        return awake_edges + 1;
    endfunction

    function automatic logic ready_after(int awake_edges);
        return awake_edges > WAIT_CYCLES;
    endfunction

endpackage
