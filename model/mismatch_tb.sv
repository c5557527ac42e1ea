// ============================================================================
// mismatch_tb.sv  spread over mismatch draws, calibrated and held
// ============================================================================

`timescale 1ns / 1ps

module mismatch_tb;

  localparam realtime HALF_PERIOD  = 15259ns;   // 32.768 kHz
  localparam int      RESET_CYCLES = 2;
  localparam int      LIMIT_CYCLES = 40;

  // --------------------------------------------------------------------------
  // Matching constants
  // --------------------------------------------------------------------------
  // SKY130 device models, global matching constants: threshold sigma of one
  // device is A / sqrt(W L), W and L in um, and a resistor's relative sigma
  // is A / sqrt(w l).
  localparam real PMOS_VT_MATCH  = 5.856e-3;   // V um
  localparam real NMOS_VT_MATCH  = 3.356e-3;   // V um
  localparam real XHIGH_PO_MATCH = 4.640e-2;   // um

  // Calibration at 27 C, codes held at the ends of the range
  localparam real CAL_KELVIN  = 300.15;
  localparam real COLD_KELVIN = 273.15;
  localparam real HOT_KELVIN  = 343.15;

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
  // Arguments
  // --------------------------------------------------------------------------
  string path;
  string out_path;
  int    draws;
  int    seed;
  real   pmos_gm_id;       // 1/V, master PMOS at its operating point
  real   nmos_gm_id;       // 1/V, copy device
  real   resistor_volts;   // drop across the master resistor
  real   base_offset;      // common change of every base against the units
  real   cold_offset;      // further change at 0 C, codes held
  real   hot_offset;       // further change at 70 C, codes held

  // Gate or body area of each part, um2. A series stack or a parallel group
  // counts with its whole area.
  real base_area;
  real unit_area;
  real master_pmos_area;
  real master_nmos_area;
  real copy_area;
  real half_area;
  real master_resistor_area;
  real copy_resistor_area;

  function automatic real fraction_argument(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $fatal(1, "mismatch_tb: no +%s=VALUE", name);
    end
    if (!(value > -0.5 && value < 0.5)) begin
      $fatal(1, "mismatch_tb: +%s=%g is not a fraction between -0.5 and 0.5", name, value);
    end
    return value;
  endfunction

  function automatic real real_argument(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $fatal(1, "mismatch_tb: no +%s=VALUE", name);
    end
    if (!(value > 0.0)) begin
      $fatal(1, "mismatch_tb: +%s=%g is not positive", name, value);
    end
    return value;
  endfunction

  // --------------------------------------------------------------------------
  // Sigmas
  // --------------------------------------------------------------------------
  // Relative current sigma of each part at 27 C. The master's diode side is
  // common to every branch and not to the copy. The copy replicates MN2 and
  // its resistor, degenerated:
  //   dI/I = (dVT + V_R dR/R) / (V_R + Id/gm)
  // The half step sits on the copy's source and sees its own threshold only.
  real base_sigma;
  real bit_sigma [5];
  real common_sigma;
  real copy_sigma;
  real half_sigma;

  task automatic compute_sigmas();
    real vt_sigma;
    real resistor_sigma;

    base_sigma = PMOS_VT_MATCH / $sqrt(base_area) * pmos_gm_id;
    for (int k = 0; k < 5; k++) begin
      bit_sigma[k] = PMOS_VT_MATCH / $sqrt(unit_area * (1 << k)) * pmos_gm_id;
    end
    common_sigma = PMOS_VT_MATCH / $sqrt(master_pmos_area) * pmos_gm_id;

    vt_sigma = NMOS_VT_MATCH * $sqrt(1.0 / master_nmos_area + 1.0 / copy_area);
    resistor_sigma = XHIGH_PO_MATCH * $sqrt(1.0 / master_resistor_area + 1.0 / copy_resistor_area);
    copy_sigma = $sqrt(vt_sigma ** 2 + (resistor_sigma * resistor_volts) ** 2)
                 / (resistor_volts + 1.0 / nmos_gm_id);
    half_sigma = NMOS_VT_MATCH / $sqrt(half_area) * nmos_gm_id;
  endtask

  // Unit normal draw with 1e-6 resolution
  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // --------------------------------------------------------------------------
  // Draws
  // --------------------------------------------------------------------------
  real nominal_base;
  real nominal_step [5];
  real nominal_copy;
  real nominal_half;

  // Relative errors of one draw at 27 C, the common part included
  real base_error [4];
  real step_error [4][5];

  // Max minus min over mean of the model's four outputs
  function automatic real spread_pct();
    real amps;
    real high;
    real low;
    real sum;
    high = ip.model.output_amps(0);
    low  = high;
    sum  = 0.0;
    for (int branch = 0; branch < 4; branch++) begin
      amps = ip.model.output_amps(branch);
      if (amps > high) high = amps;
      if (amps < low)  low  = amps;
      sum += amps;
    end
    return (high - low) / (sum / 4.0) * 100.0;
  endfunction

  task automatic draw_errors();
    real common;
    common = common_sigma * normal();
    for (int branch = 0; branch < 4; branch++) begin
      base_error[branch] = common + base_sigma * normal();
      for (int k = 0; k < 5; k++) begin
        step_error[branch][k] = common + bit_sigma[k] * normal();
      end
    end
    ip.model.copy_amps      = nominal_copy * (1.0 + copy_sigma * normal());
    ip.model.half_step_amps = nominal_half * (1.0 + half_sigma * normal());
  endtask

  // A threshold-set error in weak inversion is dVT / (n UT), so each branch
  // error scales as 1/T away from the calibration. The bases' ratio to the
  // units also moves with temperature, because their fingers are in another
  // model bin.
  task automatic set_branches(input real kelvin, input real held_offset);
    real scale;
    scale = CAL_KELVIN / kelvin;
    for (int branch = 0; branch < 4; branch++) begin
      ip.model.base_amps[branch] = nominal_base * (1.0 + base_offset) * (1.0 + held_offset)
                                   * (1.0 + scale * base_error[branch]);
      for (int k = 0; k < 5; k++) begin
        ip.model.step_amps[branch][k] = nominal_step[k] * (1.0 + scale * step_error[branch][k]);
      end
    end
  endtask

  task automatic calibrate(output real untrimmed, output real calibrated);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk);
    untrimmed = spread_pct();
    #(HALF_PERIOD / 2) rst_n = 1'b1;

    fork
      @(posedge done);
      begin
        repeat (LIMIT_CYCLES) @(posedge clk);
        $fatal(1, "mismatch_tb: done did not rise within %0d cycles", LIMIT_CYCLES);
      end
    join_any
    disable fork;
    calibrated = spread_pct();
  endtask

  // --------------------------------------------------------------------------
  // Study
  // --------------------------------------------------------------------------
  int  out;
  real untrimmed;
  real calibrated;
  real cold;
  real hot;

  initial begin
    if (!$value$plusargs("figures=%s", path)) begin
      $fatal(1, "mismatch_tb: no +figures=PATH");
    end
    if (!$value$plusargs("out=%s", out_path)) begin
      $fatal(1, "mismatch_tb: no +out=PATH");
    end
    if (!$value$plusargs("draws=%d", draws) || draws < 2) begin
      $fatal(1, "mismatch_tb: +draws=N of at least 2 needed");
    end
    if (!$value$plusargs("seed=%d", seed)) begin
      $fatal(1, "mismatch_tb: no +seed=N");
    end
    base_offset          = fraction_argument("base_offset");
    cold_offset          = fraction_argument("cold_offset");
    hot_offset           = fraction_argument("hot_offset");
    pmos_gm_id           = real_argument("pmos_gm_id");
    nmos_gm_id           = real_argument("nmos_gm_id");
    resistor_volts       = real_argument("resistor_volts");
    base_area            = real_argument("base_area");
    unit_area            = real_argument("unit_area");
    master_pmos_area     = real_argument("master_pmos_area");
    master_nmos_area     = real_argument("master_nmos_area");
    copy_area            = real_argument("copy_area");
    half_area            = real_argument("half_area");
    master_resistor_area = real_argument("master_resistor_area");
    copy_resistor_area   = real_argument("copy_resistor_area");

    ip.model.load_figures(path);
    nominal_base = ip.model.base_amps[0];
    for (int k = 0; k < 5; k++) begin
      nominal_step[k] = ip.model.step_amps[0][k];
    end
    nominal_copy = ip.model.copy_amps;
    nominal_half = ip.model.half_step_amps;
    compute_sigmas();

    out = $fopen(out_path, "w");
    if (out == 0) begin
      $fatal(1, "mismatch_tb: cannot write %s", out_path);
    end
    $display("sigmas %%: base %.3f, unit %.3f, common %.3f, copy %.3f, half step %.3f",
             base_sigma * 100.0, bit_sigma[0] * 100.0, common_sigma * 100.0,
             copy_sigma * 100.0, half_sigma * 100.0);

    rst_n = 1'b0;
    $fdisplay(out, "draw untrimmed_pct calibrated_pct cold_pct hot_pct code0 code1 code2 code3");
    for (int draw = 1; draw <= draws; draw++) begin
      draw_errors();
      set_branches(CAL_KELVIN, 0.0);
      calibrate(untrimmed, calibrated);
      set_branches(COLD_KELVIN, cold_offset);
      cold = spread_pct();
      set_branches(HOT_KELVIN, hot_offset);
      hot = spread_pct();
      $fdisplay(out, "%0d %.6f %.6f %.6f %.6f %0d %0d %0d %0d", draw, untrimmed, calibrated,
                cold, hot, code[4:0], code[9:5], code[14:10], code[19:15]);
    end
    $fclose(out);
    $finish;
  end

endmodule
