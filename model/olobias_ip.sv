// ============================================================================
// olobias_ip.sv  sequencer driving the analog model
// ============================================================================

`timescale 1ns / 1ps

module olobias_ip (
  input  logic        clk,
  input  logic        rst_n,
  output logic        cmp,
  output logic [19:0] code,
  output logic [3:0]  sel,
  output logic        copy_en,
  output logic        sa_clk,
  output logic        done
);

  sequencer sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),
    .code    (code),
    .sel     (sel),
    .copy_en (copy_en),
    .sa_clk  (sa_clk),
    .done    (done)
  );

  olobias_model model (
    .code    (code),
    .sel     (sel),
    .copy_en (copy_en),
    .sa_clk  (sa_clk),
    .cmp     (cmp)
  );

endmodule
