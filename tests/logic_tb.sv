// ============================================================================
// logic_tb.sv  self-checking calibrations of the sequencer with the model
// ============================================================================

`timescale 1ns / 1ps

// Edges are numbered as in sequencer_tb.sv: edge 0 is the first rising clk
// edge at which rst_n is high, branch 0 sits on the node at its untrimmed code
// from edge 2, branch k starts at edge 4 + 5k, edge 24 is the last decision
// and done rises at edge 26.

module logic_tb;

  localparam realtime    HALF_PERIOD = 15259ns;   // 32.768 kHz
  localparam realtime    PERIOD      = 2 * HALF_PERIOD;
  localparam realtime    SETTLE      = 1ns;
  localparam int         WAIT_START  = 2;
  localparam int         FIRST_START = 4;
  localparam int         END_EDGE    = 24;
  localparam int         DONE_EDGE   = 26;
  localparam int         DONE_CYCLES = 32;
  localparam int         STROBES     = 22;        // edges 2 to 23 enable sa_clk
  localparam int         HOLD_EDGES  = 4;
  localparam int         RESET_EDGES = 3;
  localparam logic [4:0] UNTRIMMED   = 5'b01111;
  localparam real        NANO        = 1e-9;
  localparam real        QUANTUM     = 1.0 / 1099511627776.0;   // 2^-40 A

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
  // Bookkeeping
  // --------------------------------------------------------------------------
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic logic [4:0] branch_code(input logic [19:0] word, input int branch);
    return word[5*branch +: 5];
  endfunction

  // --------------------------------------------------------------------------
  // Model figures
  // --------------------------------------------------------------------------
  // Every current is rounded to a multiple of 2^-40 A before it reaches the
  // model. Their sums are then exact in double precision whatever the order
  // of addition, so a branch set equal to the threshold stays equal in the
  // model and in the reference below.
  real base_amps [4];
  real step_amps [4][5];
  real copy_amps;
  real half_step_amps;
  real leak_amps;

  function automatic real quantized(input real amps);
    return $floor(amps / QUANTUM + 0.5) * QUANTUM;
  endfunction

  task automatic nominal_figures();
    for (int branch = 0; branch < 4; branch++) begin
      base_amps[branch] = 161.6 * NANO;
      for (int k = 0; k < 5; k++)
        step_amps[branch][k] = 1.89 * NANO * (1 << k);
    end
    copy_amps      = 188.0 * NANO;
    half_step_amps = 0.95 * NANO;
    leak_amps      = 0.0;
  endtask

  task automatic round_figures();
    for (int branch = 0; branch < 4; branch++) begin
      base_amps[branch] = quantized(base_amps[branch]);
      for (int k = 0; k < 5; k++)
        step_amps[branch][k] = quantized(step_amps[branch][k]);
    end
    copy_amps      = quantized(copy_amps);
    half_step_amps = quantized(half_step_amps);
    leak_amps      = quantized(leak_amps);
  endtask

  // The model's own defaults are set at time 0, so this must run later.
  task automatic load_model();
    round_figures();
    for (int branch = 0; branch < 4; branch++) begin
      ip.model.base_amps[branch] = base_amps[branch];
      for (int k = 0; k < 5; k++)
        ip.model.step_amps[branch][k] = step_amps[branch][k];
    end
    ip.model.copy_amps             = copy_amps;
    ip.model.half_step_amps        = half_step_amps;
    ip.model.leak_amps             = leak_amps;
    ip.model.vref_volts            = 0.6;
    ip.model.node_farads           = 130e-15;
    ip.model.latch_offset_volts    = 0.0;
    ip.model.reset_charge_coulombs = 0.0;
    ip.model.ladder_ohms           = 0.0;
  endtask

  // --------------------------------------------------------------------------
  // Reference search
  // --------------------------------------------------------------------------
  function automatic real threshold_amps();
    return copy_amps + half_step_amps + leak_amps;
  endfunction

  function automatic real branch_amps(input int branch, input logic [4:0] word);
    real amps;
    amps = base_amps[branch];
    for (int k = 0; k < 5; k++)
      if (word[k])
        amps += step_amps[branch][k];
    return amps;
  endfunction

  // Bits are tried from the MSB and each one stays unless the branch with it
  // is above the threshold. Equality counts as not above.
  function automatic logic [4:0] reference_code(input int branch);
    logic [4:0] word;
    word = '0;
    for (int k = 4; k >= 0; k--) begin
      word[k] = 1'b1;
      if (branch_amps(branch, word) > threshold_amps())
        word[k] = 1'b0;
    end
    return word;
  endfunction

  // Base that puts the branch a number of quanta above the threshold at a code
  function automatic real base_at(input int branch, input logic [4:0] word, input int quanta);
    real amps;
    amps = threshold_amps() + quanta * QUANTUM;
    for (int k = 0; k < 5; k++)
      if (word[k])
        amps -= step_amps[branch][k];
    return amps;
  endfunction

  // --------------------------------------------------------------------------
  // Figure sets
  // --------------------------------------------------------------------------
  task automatic choose_figures(input string kind);
    nominal_figures();
    round_figures();
    // Icarus cannot match strings in a case statement.
    if (kind == "typical") begin
    end

    // bases off by up to 4%, steps off by up to 3%, some leakage
    else if (kind == "spread") begin
      base_amps[0] = 156.3 * NANO;
      base_amps[1] = 159.8 * NANO;
      base_amps[2] = 163.4 * NANO;
      base_amps[3] = 167.1 * NANO;
      for (int branch = 0; branch < 4; branch++)
        for (int k = 0; k < 5; k++)
          step_amps[branch][k] *= 1.0 + 0.01 * (((3 * branch + 2 * k) % 7) - 3);
      leak_amps = 0.4 * NANO;
    end

    // codes 0 and 31, far from and next to the threshold
    else if (kind == "extremes") begin
      base_amps[0] = 195.0 * NANO;
      base_amps[1] = 120.0 * NANO;
      base_amps[2] = base_at(2, 5'b00001, 1);
      base_amps[3] = base_at(3, 5'b11111, 0);
    end

    // branch current equal to the threshold at a trial code, or one quantum
    // above it, with leakage in the threshold
    else if (kind == "boundary") begin
      leak_amps    = quantized(0.5 * NANO);
      base_amps[0] = base_at(0, 5'b10000, 0);
      base_amps[1] = base_at(1, 5'b10110, 0);
      base_amps[2] = base_at(2, 5'b10110, 1);
      base_amps[3] = base_at(3, 5'b00001, 0);
    end

    else begin
      $fatal(1, "logic_tb: no figure set %s", kind);
    end
    load_model();
  endtask

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------
  bit      armed        = 1'b0;
  int      copy_off_sel = 0;
  int      done_early   = 0;
  int      glitches     = 0;
  int      strobes      = 0;
  realtime last_sa_edge = 0;

  task automatic clear_monitors();
    copy_off_sel = 0;
    done_early   = 0;
    glitches     = 0;
    strobes      = 0;
  endtask

  // Sampled once the time step has settled, because sel, copy_en and done
  // all change on the same edge.
  always @(sel, copy_en, done) begin
    #(SETTLE);
    if (armed) begin
      if (copy_en === 1'b0 && sel !== 4'b0000)
        copy_off_sel++;
      if (done === 1'b1 && (sel !== 4'b0000 || copy_en !== 1'b0))
        done_early++;
    end
  end

  // A pulse or gap of sa_clk shorter than half a period is a glitch. The
  // pulse that a reset assertion cuts short is the one exception, because the
  // design discards that decision.
  always @(sa_clk) begin
    if (armed) begin
      if (sa_clk === 1'b1) begin
        strobes++;
        if (clk !== 1'b0)
          glitches++;
      end
      if (sa_clk !== 1'b0 && sa_clk !== 1'b1)
        glitches++;
      if ($realtime - last_sa_edge < HALF_PERIOD && !(sa_clk === 1'b0 && rst_n === 1'b0))
        glitches++;
      last_sa_edge = $realtime;
    end
  end

  always @(posedge clk) begin
    #(SETTLE);
    if (armed && sa_clk !== 1'b0)
      glitches++;
  end

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------
  function automatic bit at_reset_values();
    return code === {4{UNTRIMMED}} && sel === 4'b0000 && copy_en === 1'b1 &&
           sa_clk === 1'b0 && done === 1'b0;
  endfunction

  function automatic string outputs_text();
    return $sformatf("code %h, sel %b, copy_en %b, sa_clk %b, done %b",
                     code, sel, copy_en, sa_clk, done);
  endfunction

  // asserted in the high phase of clk, where sa_clk is low
  task automatic assert_reset(input string name);
    @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    #(SETTLE);
    check(at_reset_values(), {name, ": reset values at once after assertion (", outputs_text(), ")"});
  endtask

  task automatic hold_reset(input string name);
    repeat (RESET_EDGES) @(posedge clk);
    #(SETTLE);
    check(at_reset_values() && strobes == 0,
          $sformatf("%s: reset values and no strobe while reset is held (%s, %0d strobes)",
                    name, outputs_text(), strobes));
  endtask

  task automatic release_reset();
    @(negedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
  endtask

  task automatic check_monitors(input string name);
    check(copy_off_sel == 0,
          $sformatf("%s: copy_en low while a sel bit is high, %0d times", name, copy_off_sel));
    check(done_early == 0,
          $sformatf("%s: done high before sel and copy_en were both low, %0d times", name, done_early));
    check(glitches == 0,
          $sformatf("%s: sa_clk glitched or was high with clk, %0d times", name, glitches));
  endtask

  // --------------------------------------------------------------------------
  // Full calibration
  // --------------------------------------------------------------------------
  // Entered and left with reset asserted
  task automatic calibrate(input string name, input string kind);
    logic [19:0] expected;
    logic [19:0] final_code;
    realtime     released;
    realtime     done_time;
    real         cycles;
    int          done_edge;
    int          strobes_at_end;
    int          dropped;
    int          moved;

    choose_figures(kind);
    for (int branch = 0; branch < 4; branch++)
      expected[5*branch +: 5] = reference_code(branch);

    clear_monitors();
    hold_reset(name);
    release_reset();
    released       = $realtime;
    done_edge      = -1;
    done_time      = 0;
    final_code     = 'x;
    strobes_at_end = -1;
    dropped        = 0;
    moved          = 0;

    for (int n = 0; n <= DONE_EDGE + HOLD_EDGES; n++) begin
      @(posedge clk);
      #(SETTLE);

      // branch 0 on the node through the wait
      if (n >= WAIT_START && n < FIRST_START)
        check(sel === 4'b0001 && branch_code(code, 0) === UNTRIMMED,
              $sformatf("%s: sel %b and branch 0 code %0d at wait edge %0d, expected 0001 and %0d",
                        name, sel, branch_code(code, 0), n, UNTRIMMED));

      // end of the comparison
      if (n == END_EDGE - 1)
        check(sel === 4'b1000 && copy_en === 1'b1,
              $sformatf("%s: sel %b and copy_en %b before the last decision, expected 1000 and 1",
                        name, sel, copy_en));
      if (n == END_EDGE) begin
        check(sel === 4'b0000,
              $sformatf("%s: sel %b after the last decision, expected 0000", name, sel));
        check(copy_en === 1'b0,
              $sformatf("%s: copy_en %b after the last decision, expected 0", name, copy_en));
        strobes_at_end = strobes;
      end

      // done and the codes it presents
      if (done_edge < 0 && done === 1'b1) begin
        done_edge  = n;
        done_time  = $realtime - SETTLE;
        final_code = code;
      end else if (done_edge >= 0) begin
        if (done !== 1'b1)
          dropped++;
        if (code !== final_code)
          moved++;
      end
    end

    // timing
    cycles = (done_time - released) / PERIOD;
    check(done_edge == DONE_EDGE,
          $sformatf("%s: done at edge %0d, expected %0d (-1 is never)", name, done_edge, DONE_EDGE));
    check(done_edge >= 0 && cycles <= DONE_CYCLES,
          $sformatf("%s: done %.2f cycles after release, limit %0d", name,
                    done_edge >= 0 ? cycles : -1.0, DONE_CYCLES));
    check(dropped == 0 && moved == 0,
          $sformatf("%s: done fell %0d times and codes moved %0d times after done", name,
                    dropped, moved));
    check(strobes_at_end == STROBES && strobes == STROBES,
          $sformatf("%s: %0d strobes up to the last decision and %0d in all, expected %0d",
                    name, strobes_at_end, strobes, STROBES));
    check_monitors(name);

    // codes
    for (int branch = 0; branch < 4; branch++)
      check(branch_code(final_code, branch) === branch_code(expected, branch),
            $sformatf("%s: branch %0d code %0d, reference %0d", name, branch,
                      branch_code(final_code, branch), branch_code(expected, branch)));

    assert_reset({name, " reset"});
  endtask

  // --------------------------------------------------------------------------
  // Calibration cut short by reset
  // --------------------------------------------------------------------------
  // Reset is asserted half a phase after the given edge, in the high or the
  // low phase of clk, and left asserted.
  task automatic abort(input string name, input string kind, input int edge_number,
                       input bit low_phase);
    choose_figures(kind);
    clear_monitors();
    hold_reset(name);
    release_reset();

    repeat (edge_number + 1) @(posedge clk);
    #(SETTLE);
    check(done === 1'b0 && code !== {4{UNTRIMMED}},
          $sformatf("%s: calibration under way at edge %0d (%s)", name, edge_number,
                    outputs_text()));

    if (low_phase) begin
      @(negedge clk);
      #(HALF_PERIOD / 2);
    end else begin
      #(HALF_PERIOD / 2 - SETTLE);
    end
    rst_n = 1'b0;
    #(SETTLE);
    check(at_reset_values(),
          {name, ": reset values at once after assertion (", outputs_text(), ")"});
    check_monitors(name);
  endtask

  // --------------------------------------------------------------------------
  // Test sequence
  // --------------------------------------------------------------------------
  initial begin
    // x to 0 is the falling edge that resets the sequencer
    #100ns;
    rst_n = 1'b0;
    #(SETTLE);
    armed = 1'b1;
    check(at_reset_values(), {"power-up: reset values (", outputs_text(), ")"});

    calibrate("typical", "typical");
    calibrate("spread", "spread");
    calibrate("extremes", "extremes");
    calibrate("boundary", "boundary");

    abort("abort in branch 1", "typical", 11, 1'b0);
    calibrate("after abort in branch 1", "spread");
    abort("abort in a strobe", "spread", 21, 1'b1);
    calibrate("after abort in a strobe", "boundary");
    abort("abort before done", "boundary", 25, 1'b0);
    calibrate("after abort before done", "extremes");

    $display("failures = %0d", failures);
    $finish(0);
  end

  // Bounded run time
  initial begin
    #(PERIOD * 1000);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
