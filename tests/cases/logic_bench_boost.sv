// ------------------------------------------------------------------
// logic_bench_boost.sv   logic bench with the raised wake current
// ------------------------------------------------------------------

module logic_bench_boost;

    defparam logic_bench_tb.model.logic_top.WAKE_BOOST_CYCLES = 25;

endmodule
