// Logic bench with a change dump of the logic, for the power bench's recorded LOCKED trace
module tvn_power_trace;

  tvn_logic_bench bench ();

  initial begin
    $dumpfile("logic.vcd");
    $dumpvars(0, bench.xlogic);
  end

endmodule
