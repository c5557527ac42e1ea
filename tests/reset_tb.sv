// ============================================================================
// reset_tb.sv  unknown outputs after reset release at every clock phase
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam realtime HALF_PERIOD = 15259ns;   // 32.768 kHz
  localparam realtime PERIOD      = 2 * HALF_PERIOD;
  localparam int      SPREAD      = 64;        // evenly spread offsets
  localparam int      RESET_EDGES = 4;
  localparam int      DONE_LIMIT  = 40;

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
  // Unknown bits
  // --------------------------------------------------------------------------
  // A bit seen at x or z counts once in each release. Bits are compared one
  // at a time with !==, because Icarus 13 can return a wrong $isunknown for a
  // concatenation.
  bit        watching  = 1'b0;
  bit [19:0] code_seen;
  bit [3:0]  sel_seen;
  bit        copy_en_seen;
  bit        sa_clk_seen;
  bit        done_seen;
  int        unknown_outputs = 0;

  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  task automatic look();
    for (int k = 0; k < 20; k++)
      if (unknown(code[k]))
        code_seen[k] = 1'b1;
    for (int k = 0; k < 4; k++)
      if (unknown(sel[k]))
        sel_seen[k] = 1'b1;
    if (unknown(copy_en))
      copy_en_seen = 1'b1;
    if (unknown(sa_clk))
      sa_clk_seen = 1'b1;
    if (unknown(done))
      done_seen = 1'b1;
  endtask

  always @(code, sel, copy_en, sa_clk, done, clk)
    if (watching)
      look();

  // --------------------------------------------------------------------------
  // One release
  // --------------------------------------------------------------------------
  // rst_n rises at the offset after a rising clk edge and is watched until
  // done.
  task automatic release_at(input realtime offset);
    int cycles;

    // reset in the high phase, clear of the sa_clk pulse
    @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    repeat (RESET_EDGES) @(posedge clk);

    code_seen    = '0;
    sel_seen     = '0;
    copy_en_seen = 1'b0;
    sa_clk_seen  = 1'b0;
    done_seen    = 1'b0;

    // An offset of 0 releases in the same time step as the clock edge.
    if (offset > 0)
      #(offset);
    rst_n    = 1'b1;
    watching = 1'b1;
    look();

    cycles = 0;
    while (done !== 1'b1 && cycles < DONE_LIMIT) begin
      @(posedge clk or posedge done);
      if (clk === 1'b1 && done !== 1'b1)
        cycles++;
    end
    look();
    watching = 1'b0;

    unknown_outputs += $countones(code_seen) + $countones(sel_seen) + copy_en_seen +
                       sa_clk_seen + done_seen;
    if (done !== 1'b1)
      $fatal(1, "reset_tb: release %.3f ns after a rising edge, no done within %0d cycles",
             offset, DONE_LIMIT);
  endtask

  // --------------------------------------------------------------------------
  // Release phases
  // --------------------------------------------------------------------------
  // The even spread holds both clock edges. The other offsets sit 1 ps and
  // 1 ns to either side of them.
  initial begin
    #100ns;
    rst_n = 1'b0;

    for (int k = 0; k < SPREAD; k++)
      release_at(PERIOD * k / SPREAD);

    release_at(1ps);
    release_at(1ns);
    release_at(HALF_PERIOD - 1ns);
    release_at(HALF_PERIOD - 1ps);
    release_at(HALF_PERIOD + 1ps);
    release_at(HALF_PERIOD + 1ns);
    release_at(PERIOD - 1ns);
    release_at(PERIOD - 1ps);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
