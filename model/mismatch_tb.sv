// ============================================================================
// mismatch_tb.sv  calibrated and untrimmed spread over mismatch draws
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

  // One instance of each, um2
  localparam real BASE_AREA        = 208.0 * 2.0;
  localparam real UNIT_AREA        = 8.0 * 2.0;     // one of four in series, bit 0
  localparam real MASTER_PMOS_AREA = 216.0 * 2.0;   // one of two in series
  localparam real MASTER_NMOS_AREA = 64.0 * 8.0;    // MN2
  localparam real COPY_AREA        = 128.0 * 8.0;
  localparam real HALF_AREA        = 1.0 * 14.0;    // one of four in series
  localparam real RESISTOR_AREA    = 0.69 * 149.0;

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
  // Relative current sigma of each part. A series stack of n equal devices
  // follows their mean threshold, so its sigma is one device's over sqrt(n).
  // The master's diode side is common to every branch and not to the copy.
  // The copy replicates MN2 and its resistor, degenerated:
  //   dI/I = (dVT + V_R dR/R) / (V_R + Id/gm)
  real base_sigma;
  real bit_sigma [5];
  real common_sigma;
  real copy_sigma;
  real half_sigma;

  task automatic compute_sigmas();
    real vt_sigma;
    real resistor_sigma;

    base_sigma = PMOS_VT_MATCH / $sqrt(BASE_AREA) * pmos_gm_id;
    for (int k = 0; k < 5; k++) begin
      bit_sigma[k] = PMOS_VT_MATCH / $sqrt(UNIT_AREA * (1 << k)) / 2.0 * pmos_gm_id;
    end
    common_sigma = PMOS_VT_MATCH / $sqrt(MASTER_PMOS_AREA) / $sqrt(2.0) * pmos_gm_id;

    vt_sigma = NMOS_VT_MATCH * $sqrt(1.0 / MASTER_NMOS_AREA + 1.0 / COPY_AREA);
    // two resistors in parallel against the master's one
    resistor_sigma = XHIGH_PO_MATCH / $sqrt(RESISTOR_AREA) * $sqrt(1.0 + 0.5);
    copy_sigma = $sqrt(vt_sigma ** 2 + (resistor_sigma * resistor_volts) ** 2)
                 / (resistor_volts + 1.0 / nmos_gm_id);
    half_sigma = NMOS_VT_MATCH / $sqrt(HALF_AREA) / 2.0 * nmos_gm_id;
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

  task automatic draw_figures();
    real common;
    common = common_sigma * normal();
    for (int branch = 0; branch < 4; branch++) begin
      ip.model.base_amps[branch] = nominal_base * (1.0 + common + base_sigma * normal());
      for (int k = 0; k < 5; k++) begin
        ip.model.step_amps[branch][k] = nominal_step[k] * (1.0 + common + bit_sigma[k] * normal());
      end
    end
    ip.model.copy_amps      = nominal_copy * (1.0 + copy_sigma * normal());
    ip.model.half_step_amps = nominal_half * (1.0 + half_sigma * normal());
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
    pmos_gm_id     = real_argument("pmos_gm_id");
    nmos_gm_id     = real_argument("nmos_gm_id");
    resistor_volts = real_argument("resistor_volts");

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
    $fdisplay(out, "draw untrimmed_pct calibrated_pct code0 code1 code2 code3");
    for (int draw = 1; draw <= draws; draw++) begin
      draw_figures();
      calibrate(untrimmed, calibrated);
      $fdisplay(out, "%0d %.6f %.6f %0d %0d %0d %0d", draw, untrimmed, calibrated,
                code[4:0], code[9:5], code[14:10], code[19:15]);
    end
    $fclose(out);
    $finish;
  end

endmodule
