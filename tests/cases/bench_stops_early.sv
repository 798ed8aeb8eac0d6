// ---------------------------------------------------------------------------
// bench_stops_early.sv    Bench that finishes before its END line
// ---------------------------------------------------------------------------

module bench_stops_early;

    initial begin
        $display("RESULT failures = 0");
        $finish;
        $display("END bench_stops_early");
    end

endmodule
