// ============================================================================
// logic_fatal_tb.sv  stand-in bench that ends in a fatal error
// ============================================================================

// The summary comes first, so that only the exit status shows the failure.
module logic_fatal_tb;

  initial begin
    $display("unknown_outputs = 0");
    $fatal(1, "logic_fatal_tb: stand-in failure");
  end

endmodule
