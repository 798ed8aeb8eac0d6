// ---------------------------------------------------------------------------
// bench_compile_error.sv    Bench that Icarus cannot compile
// ---------------------------------------------------------------------------

module bench_compile_error;

    initial begin
        $display("RESULT failures = 0")
        $display("END bench_compile_error");
    end

endmodule
