// ---------------------------------------------------------------------------
// bench_complete.sv    Bench that runs to its END line
// ---------------------------------------------------------------------------

module bench_complete;

    initial begin
        $display("check: two of three passed");
        $display("RESULT failures = 1");
        $display("RESULT checks = 3");
        $display("END bench_complete");
        $finish;
    end

endmodule
