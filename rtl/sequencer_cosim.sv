// ============================================================================
// sequencer_cosim.sv  sequencer wrapped for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ns

// The ivlng shim maps the first node of each d_cosim port list to the MSB of
// the vector, so the instance lists its nodes from bit 26 (or 2) down to 0.
//
//   d_in   bit  node          d_out  bit    node
//          2    clk                  26:7   code19 .. code0
//          1    rst_n                6:3    sel3 .. sel0
//          0    cmp                  2      copy_en
//                                    1      sa_clk
//                                    0      done
//
// The shim drives every input to 0 before the first SPICE step, so rst_n
// starts asserted and the outputs leave X at time zero.

module sequencer_cosim (
  input  logic [2:0]  d_in,
  output logic [26:0] d_out
);

  logic [19:0] code;
  logic [3:0]  sel;
  logic        copy_en;
  logic        sa_clk;
  logic        done;

  sequencer core (
    .clk     (d_in[2]),
    .rst_n   (d_in[1]),
    .cmp     (d_in[0]),
    .code    (code),
    .sel     (sel),
    .copy_en (copy_en),
    .sa_clk  (sa_clk),
    .done    (done)
  );

  assign d_out = {code, sel, copy_en, sa_clk, done};

endmodule
