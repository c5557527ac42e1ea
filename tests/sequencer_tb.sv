// ============================================================================
// sequencer_tb.sv  self-checking testbench for the trim sequencer
// ============================================================================

`timescale 1ns / 1ps

// Edge numbering: edge 0 is the first rising clk edge at which rst_n is high,
// so the first synchroniser flop captures the release there and the second
// one at edge 1. Edges 2 and 3 are the wait cycles, in which branch 0 already
// sits on the comparison node at its untrimmed code, and branch k starts at
// edge 4 + 5k. Edge 24 resolves branch 3's last bit and ends the comparison,
// and done must rise two cycles later, at edge 26.

module sequencer_tb;

  localparam realtime    HALF_PERIOD = 15259ns;   // 32.768 kHz
  localparam int         END_EDGE    = 24;
  localparam int         DONE_EDGE   = 26;
  localparam int         WAIT_START  = 2;
  localparam int         FIRST_START = 4;
  localparam int         BRANCH_LEN  = 5;
  localparam int         STROBES     = 22;        // edges 2 to 23 enable sa_clk
  localparam int         HOLD_EDGES  = 10;
  localparam logic [4:0] UNTRIMMED   = 5'b01111;

  logic        clk   = 1'b0;
  logic        rst_n = 1'bx;
  logic        cmp   = 1'b0;
  logic [19:0] code;
  logic [3:0]  sel;
  logic        copy_en;
  logic        sa_clk;
  logic        done;

  sequencer dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),
    .code    (code),
    .sel     (sel),
    .copy_en (copy_en),
    .sa_clk  (sa_clk),
    .done    (done)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  function automatic logic [4:0] branch_code(input int k);
    return code[5*k +: 5];
  endfunction

  // Each output is tested on its own because Icarus 13 returns a wrong
  // $isunknown for a concatenation once its operands have changed.
  function automatic bit outputs_unknown();
    return $isunknown(code) || $isunknown(sel) || $isunknown(copy_en) ||
           $isunknown(sa_clk) || $isunknown(done);
  endfunction

  // --------------------------------------------------------------------------
  // Comparator model
  // --------------------------------------------------------------------------
  // Targets are the copy current in trim steps. The branch current exceeds
  // the copy plus half a step when code > target + 0.5, so the search must
  // end at the target rounded half up and clipped to 0..31. The strobe right
  // after a change of sel decides the new branch's first bit.
  real target [4];

  function automatic int expected_code(input real copy);
    int rounded;
    rounded = $rtoi($floor(copy + 0.5));
    if (rounded < 0)  return 0;
    if (rounded > 31) return 31;
    return rounded;
  endfunction

  always @(posedge sa_clk) begin
    logic decision;
    int   k;

    decision = 1'b0;
    for (k = 0; k < 4; k++) begin
      if (sel == (4'b0001 << k))
        decision = real'(branch_code(k)) > target[k] + 0.5;
    end
    cmp <= decision;
  end

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------
  bit      armed        = 1'b0;
  int      unknowns     = 0;
  int      glitches     = 0;
  int      multi_sel    = 0;
  int      strobe_count = 0;
  realtime last_sa_edge = 0;

  always @(code, sel, copy_en, sa_clk, done) begin
    if (armed && outputs_unknown())
      unknowns++;
    if (armed && sel != '0 && !$onehot(sel))
      multi_sel++;
  end

  // A pulse or gap of sa_clk shorter than half a period is a glitch.
  always @(sa_clk) begin
    if (armed) begin
      if ($realtime - last_sa_edge < HALF_PERIOD)
        glitches++;
      if (sa_clk === 1'b1 && clk !== 1'b0)
        glitches++;
      last_sa_edge = $realtime;
    end
  end

  always @(posedge sa_clk)
    strobe_count++;

  // --------------------------------------------------------------------------
  // Reset and release
  // --------------------------------------------------------------------------
  // Reset is asserted in the high phase of clk, where sa_clk is already low,
  // because an assertion while clk is low cuts the strobe short by design.
  task automatic apply_reset(input string name);
    int strobes_before;

    @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    #1ns;
    check(!outputs_unknown(),
          {name, ": outputs known right after reset"});
    check(code == {4{UNTRIMMED}} && sel == '0 && copy_en && !sa_clk && !done,
          {name, ": reset values"});

    strobes_before = strobe_count;
    repeat (3) @(posedge clk);
    #1ns;
    check(strobe_count == strobes_before && copy_en && !done,
          {name, ": no strobe and copy enabled while reset is held"});
  endtask

  task automatic release_reset;
    @(negedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // One calibration run
  // --------------------------------------------------------------------------
  // A stop_edge below DONE_EDGE ends the run early for the reset test.
  task automatic calibrate(input string name, input real copy0, input real copy1,
                           input real copy2, input real copy3, input int stop_edge);
    logic [3:0]  expected_sel;
    logic [19:0] final_code;
    int          sel_errors;
    int          done_errors;
    int          copy_errors;
    int          code_errors;
    int          hold_errors;
    int          done_edge;
    int          strobes_at_done;
    logic [19:0] steady_code;
    int          start;
    int          n;
    int          k;

    target[0] = copy0;
    target[1] = copy1;
    target[2] = copy2;
    target[3] = copy3;

    sel_errors      = 0;
    done_errors     = 0;
    copy_errors     = 0;
    code_errors     = 0;
    hold_errors     = 0;
    done_edge       = -1;
    final_code      = '0;
    strobes_at_done = 0;
    steady_code     = '0;

    release_reset();
    strobe_count = 0;

    for (n = 0; n <= DONE_EDGE + HOLD_EDGES; n++) begin
      @(posedge clk);
      #1ns;

      // sel schedule
      if (n >= FIRST_START && n < END_EDGE)
        expected_sel = 4'b0001 << ((n - FIRST_START) / BRANCH_LEN);
      else if (n >= WAIT_START && n < FIRST_START)
        expected_sel = 4'b0001;
      else
        expected_sel = '0;
      if (sel !== expected_sel) begin
        sel_errors++;
        $display("  %s edge %0d: sel %b, expected %b", name, n, sel, expected_sel);
      end

      // done and copy_en
      if (done === 1'b1 && done_edge < 0) begin
        done_edge       = n;
        final_code      = code;
        strobes_at_done = strobe_count;
      end
      if (done !== (n >= DONE_EDGE))
        done_errors++;
      if (copy_en !== (n < END_EDGE))
        copy_errors++;

      // codes before and at each branch start
      for (k = 0; k < 4; k++) begin
        start = FIRST_START + BRANCH_LEN * k;
        if (n < start && branch_code(k) !== UNTRIMMED)
          code_errors++;
        if (n == start && branch_code(k) !== 5'b10000)
          code_errors++;
      end

      // codes, sel, copy_en and sa_clk steady from the cycle before done
      if (n == DONE_EDGE - 1)
        steady_code = code;
      if (n >= DONE_EDGE - 1 &&
          (code !== steady_code || sel !== '0 || copy_en !== 1'b0 || sa_clk !== 1'b0))
        hold_errors++;

      if (n == stop_edge)
        break;
    end

    if (stop_edge >= 0 && stop_edge < END_EDGE) begin
      check(sel_errors == 0 && code_errors == 0 && copy_errors == 0,
            {name, ": schedule up to the reset"});
      return;
    end

    check(sel_errors == 0,  {name, ": sel one-hot on schedule, 5 cycles a branch"});
    check(done_edge == DONE_EDGE && done_errors == 0,
          $sformatf("%s: done rises at edge %0d (seen at %0d)", name, DONE_EDGE, done_edge));
    check(copy_errors == 0, {name, ": copy_en high until the last decision, low after"});
    check(code_errors == 0, {name, ": codes untrimmed until their branch starts"});
    check(strobes_at_done == STROBES && strobe_count == STROBES,
          $sformatf("%s: %0d strobes before done and none after (seen %0d, %0d)",
                    name, STROBES, strobes_at_done, strobe_count));
    check(hold_errors == 0,
          {name, ": codes hold, sel, copy_en and sa_clk low from the cycle before done"});

    for (k = 0; k < 4; k++)
      check(final_code[5*k +: 5] == 5'(expected_code(target[k])),
            $sformatf("%s: branch %0d code %0d, expected %0d", name, k,
                      final_code[5*k +: 5], expected_code(target[k])));
  endtask

  // --------------------------------------------------------------------------
  // Test sequence
  // --------------------------------------------------------------------------
  initial begin
    #100ns;
    rst_n = 1'b0;
    #1ns;
    armed = 1'b1;

    apply_reset("power-up");
    calibrate("unequal", 3.0, 31.0, 0.0, 17.0, -1);

    apply_reset("all clear");
    calibrate("all clear", 0.0, -4.0, 0.0, 0.3, -1);

    apply_reset("all keep");
    calibrate("all keep", 31.0, 40.0, 31.0, 30.6, -1);

    apply_reset("rounding");
    calibrate("rounding", 12.4, 12.5, 12.6, 6.49, -1);

    apply_reset("abort");
    calibrate("abort", 9.0, 22.0, 5.0, 27.0, 13);
    apply_reset("reset in calibration");
    calibrate("after abort", 9.0, 22.0, 5.0, 27.0, -1);

    check(unknowns == 0,  $sformatf("no X or Z on any output after reset (%0d seen)", unknowns));
    check(multi_sel == 0, $sformatf("sel never has two bits set (%0d seen)", multi_sel));
    check(glitches == 0,  $sformatf("sa_clk pulses and gaps at least half a period (%0d short)",
                                    glitches));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(0);
    $finish(0);
  end

  // Bounded run time
  initial begin
    #(HALF_PERIOD * 2 * 400);
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(0);
  end

endmodule
