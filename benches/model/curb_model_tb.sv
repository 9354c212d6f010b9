// CURB model at one load
`timescale 1ns/1ps
`include "curb_model_params.svh"

module curb_model_tb;
  real  vin = 1.2;
  real  iload = 50e-6;
  real  vout, ripple;
  real  sum = 0.0;
  logic pump_en = 1'b0;
  logic pull_en = 1'b0;
  logic pgood;
  real  t_enable, t_pgood = -1.0;

  curb_model #(`CURB_MODEL_PARAMETERS) model (.*);

  always @(posedge pgood) t_pgood = $realtime;

  initial begin
    void'($value$plusargs("vin=%f", vin));
    void'($value$plusargs("iload=%f", iload));

    // Pull, then enable the pump one cycle after the release
    pull_en = 1'b1;
    #100 pull_en = 1'b0;
    #20 pump_en = 1'b1;
    t_enable = $realtime;

    // Settle for 30 time constants, then average over 100 steps
    #((model.START_DELAY + 30 * model.TAU_START) * 1e9);
    for (int step = 0; step < 100; step++) begin
      sum += vout;
      #(model.STEP * 1e9);
    end

    $display("model_vout = %.6f", sum / 100);
    $display("model_ripple = %.6g", ripple);
    if (t_pgood > 0)
      $display("model_pgood_ns = %.1f", t_pgood - t_enable);
    else
      $display("model PGOOD never rose");
    $finish;
  end
endmodule
