// ============================================================================
// logic_echo_tb.sv  stand-in bench with one failed check
// ============================================================================

module logic_echo_tb;

  initial begin
    $display("FAIL stand-in check");
    $display("failures = 1");
    $finish(0);
  end

endmodule
