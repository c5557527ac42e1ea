// ============================================================================
// olobias_model.sv  real-number model of the analog blocks
// ============================================================================

`timescale 1ns / 1ps

module olobias_model (
  input  logic [19:0] code,
  input  logic [3:0]  sel,
  input  logic        copy_en,
  input  logic        sa_clk,
  output logic        cmp
);

  // --------------------------------------------------------------------------
  // Block figures
  // --------------------------------------------------------------------------
  // The benches set these from held-code operating points of the transistors
  // and from a short run of the comparison node in the top (amps, volts,
  // farads, coulombs, ohms, seconds). The defaults are the typical figures.
  real base_amps [4];
  real step_amps [4][5];
  real copy_amps             = 188.0e-9;
  real half_step_amps        = 0.99e-9;
  real leak_amps             = 0.0;
  real vref_volts            = 0.598;
  real clamp_low_volts       = 0.22;
  real clamp_high_volts      = 1.1;
  real node_farads           = 163e-15;
  real latch_offset_volts    = -2.4e-3;
  real reset_charge_coulombs = 0.17e-15;
  real ladder_ohms           = 561e3;
  real reset_hold_seconds    = 1.7e-6;

  initial begin
    for (int branch = 0; branch < 4; branch++) begin
      base_amps[branch] = 159.0e-9;
      for (int k = 0; k < 5; k++) begin
        step_amps[branch][k] = 1.93e-9 * (1 << k);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Figures file
  // --------------------------------------------------------------------------
  // One figure a line, name then value: base0 .. base3, step0_0 .. step3_4
  // (branch, bit), copy, half_step, leak, vref, node_farads, latch_offset,
  // reset_charge, ladder_ohms and reset_hold, each exactly once.
  task automatic load_figures(input string path);
    int    file;
    int    count;
    int    branch;
    int    bit_index;
    int    found;
    int    index;
    string name;
    real   value;

    bit [32:0] seen;

    seen = '0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "olobias_model: cannot open figures file %s", path);
    end
    found = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == -1) begin
        break;
      end
      if (count != 2) begin
        $fatal(1, "olobias_model: unreadable line in %s after %0d figures", path, found);
      end
      // Verilog's %d takes underscores, so the indices are read by hand.
      index     = -1;
      branch    = name.len() >= 5 ? name[4] - "0" : -1;
      bit_index = name.len() == 7 ? name[6] - "0" : -1;
      if (name.len() == 5 && name.substr(0, 3) == "base" && branch >= 0 && branch < 4) begin
        base_amps[branch] = value;
        index = branch;
      end else if (name.len() == 7 && name.substr(0, 3) == "step" && name[5] == "_"
                   && branch >= 0 && branch < 4 && bit_index >= 0 && bit_index < 5) begin
        step_amps[branch][bit_index] = value;
        index = 4 + 5 * branch + bit_index;
      end else if (name == "copy") begin
        copy_amps = value;
        index = 24;
      end else if (name == "half_step") begin
        half_step_amps = value;
        index = 25;
      end else if (name == "leak") begin
        leak_amps = value;
        index = 26;
      end else if (name == "vref") begin
        vref_volts = value;
        index = 27;
      end else if (name == "node_farads") begin
        node_farads = value;
        index = 28;
      end else if (name == "latch_offset") begin
        latch_offset_volts = value;
        index = 29;
      end else if (name == "reset_charge") begin
        reset_charge_coulombs = value;
        index = 30;
      end else if (name == "ladder_ohms") begin
        ladder_ohms = value;
        index = 31;
      end else if (name == "reset_hold") begin
        if (!(value >= 0.0)) begin
          $fatal(1, "olobias_model: reset_hold of %g s in %s is negative", value, path);
        end
        reset_hold_seconds = value;
        index = 32;
      end else begin
        $fatal(1, "olobias_model: unknown figure %s in %s", name, path);
      end
      if (index >= 0) begin
        if (seen[index]) begin
          $fatal(1, "olobias_model: figure %s given twice in %s", name, path);
        end
        seen[index] = 1'b1;
      end
      found++;
    end
    $fclose(file);
    if (seen != '1) begin
      $fatal(1, "olobias_model: %s lacks required figures (found %b)", path, seen);
    end
  endtask

  // --------------------------------------------------------------------------
  // Branch currents
  // --------------------------------------------------------------------------
  // Each branch gives its base plus the steps of its set code bits, whether
  // to its output or, while selected, to the comparison node.
  function automatic real branch_amps(input int branch);
    real amps;
    amps = base_amps[branch];
    for (int k = 0; k < 5; k++) begin
      if (code[5*branch + k]) begin
        amps += step_amps[branch][k];
      end
    end
    return amps;
  endfunction

  // Current delivered at an output pin
  function automatic real output_amps(input int branch);
    return sel[branch] ? 0.0 : branch_amps(branch);
  endfunction

  // --------------------------------------------------------------------------
  // Comparison node
  // --------------------------------------------------------------------------
  // The selected branch charges the node against the copy, the half-step sink
  // and the leakage, which draw only while the copy is enabled:
  //   C dv/dt = I_branch - (I_copy + I_half + I_leak)
  // The clamps bound the node.
  function automatic real node_current_amps();
    real amps;
    amps = 0.0;
    for (int branch = 0; branch < 4; branch++) begin
      if (sel[branch]) begin
        amps += branch_amps(branch);
      end
    end
    if (copy_en) begin
      amps -= copy_amps + half_step_amps + leak_amps;
    end
    return amps;
  endfunction

  real     node_volts  = 0.6;
  real     node_amps   = 0.0;
  bit      resetting   = 1'b1;
  realtime last_update = 0;

  function automatic real clamped(input real volts);
    if (volts < clamp_low_volts)  return clamp_low_volts;
    if (volts > clamp_high_volts) return clamp_high_volts;
    return volts;
  endfunction

  // While the reset switch is closed (sa_clk high, during the hold or with the
  // copy off) the node sits on vref, and its net current flows into the
  // ladder. With no branch selected the copy pulls vref down.
  function automatic real reset_volts();
    return clamped(vref_volts + node_amps * ladder_ohms);
  endfunction

  // Brings the node up to now with the current of the previous inputs. A
  // second event in the same time step changes nothing, so the order of
  // simultaneous edges does not matter.
  task automatic advance();
    if ($realtime > last_update) begin
      if (resetting) begin
        node_volts = reset_volts();
      end else begin
        node_volts = clamped(node_volts + node_amps * ($realtime - last_update) * 1e-9 / node_farads);
      end
    end
    last_update = $realtime;
  endtask

  // --------------------------------------------------------------------------
  // Reset hold
  // --------------------------------------------------------------------------
  // The reset stays closed for reset_hold after sa_clk falls, because the code
  // and select change on that edge. Every fall schedules its own release and
  // only the latest one counts, so a short sa_clk pulse cannot open it early.
  bit ready      = 1'b0;
  int hold_count = 0;
  int released   = 0;

  always @(sa_clk) begin
    if (sa_clk === 1'b0) begin
      hold_count++;
      released <= #(reset_hold_seconds * 1e9) hold_count;
    end else begin
      ready = 1'b0;
    end
  end

  always @(released) begin
    if (released == hold_count && sa_clk === 1'b0) begin
      ready = 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Latch
  // --------------------------------------------------------------------------
  // The latch resolves on the rising edge of sa_clk, before the node is reset.
  // cmp is set when the node ends its window above vref by more than the
  // latch offset, so the branch is above the copy by more than the half step.
  // The reset switch leaves its channel charge on the node as it opens.
  logic strobe_last = 1'b0;
  bit   opening;

  initial cmp = 1'b0;

  always @(code or sel or copy_en or sa_clk or ready) begin
    advance();
    if (sa_clk && !strobe_last) begin
      cmp <= (node_volts - vref_volts > latch_offset_volts);
    end
    strobe_last = sa_clk;
    opening     = resetting && !(sa_clk || !copy_en || !ready);
    resetting   = sa_clk || !copy_en || !ready;
    if (opening) begin
      node_volts = clamped(node_volts + reset_charge_coulombs / node_farads);
    end
    node_amps = node_current_amps();
  end

endmodule
