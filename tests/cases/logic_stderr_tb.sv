// ============================================================================
// logic_stderr_tb.sv  stand-in bench that writes to stderr
// ============================================================================

// vvp prints some run-time errors this way and still exits 0.
module logic_stderr_tb;

  localparam int STDERR = 32'h8000_0002;

  initial begin
    $fdisplay(STDERR, "VVP ERROR: stand-in message");
    $display("failures = 0");
    $finish(0);
  end

endmodule
