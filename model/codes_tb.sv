// ============================================================================
// codes_tb.sv  one calibration of the model with fitted figures
// ============================================================================

`timescale 1ns / 1ps

module codes_tb;

  localparam realtime HALF_PERIOD   = 15259ns;   // 32.768 kHz
  localparam int      RESET_CYCLES  = 8;
  localparam int      LIMIT_CYCLES  = 40;

  logic        clk   = 1'b0;
  logic        rst_n = 1'bx;
  logic        cmp;
  logic [19:0] code;
  logic [3:0]  sel;
  logic        copy_en;
  logic        sa_clk;
  logic        done;

  olobias_ip ip (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // --------------------------------------------------------------------------
  // Calibration
  // --------------------------------------------------------------------------
  string path;
  string out_path;
  int    out;

  initial begin
    if (!$value$plusargs("figures=%s", path)) begin
      $fatal(1, "codes_tb: no +figures=PATH");
    end
    if (!$value$plusargs("out=%s", out_path)) begin
      $fatal(1, "codes_tb: no +out=PATH");
    end
    ip.model.load_figures(path);
    out = $fopen(out_path, "w");
    if (out == 0) begin
      $fatal(1, "codes_tb: cannot write %s", out_path);
    end

    // x to 0 is the falling edge that resets the sequencer
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);

    for (int branch = 0; branch < 4; branch++) begin
      $fdisplay(out, "model_pre%0d = %.6e", branch, ip.model.output_amps(branch));
    end

    #(HALF_PERIOD / 2) rst_n = 1'b1;

    fork
      @(posedge done);
      begin
        repeat (LIMIT_CYCLES) @(posedge clk);
        $fatal(1, "codes_tb: done did not rise within %0d cycles", LIMIT_CYCLES);
      end
    join_any
    disable fork;
    repeat (2) @(posedge clk);

    for (int branch = 0; branch < 4; branch++) begin
      $fdisplay(out, "model_word%0d = %0d", branch, code[5*branch +: 5]);
      $fdisplay(out, "model_post%0d = %.6e", branch, ip.model.output_amps(branch));
    end
    $fclose(out);
    $finish;
  end

endmodule
