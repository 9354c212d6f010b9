// CURB model checks
`timescale 1ns/1ps

module curb_model_check;
  real  vin = 1.2;
  real  iload = 50e-6;
  real  vout, ripple;
  logic pump_en = 1'b0;
  logic pull_en = 1'b0;
  logic pgood;
  real  t_rise = -1.0, t_fall = -1.0;

  // Parameters away from the defaults, so that a dropped override shows
  curb_model #(
    .VOUT_OPEN(2.4), .VIN_FIT(1.2), .ROUT(1000.0), .RIPPLE_OPEN(0.1e-3), .RIPPLE_SLOPE(10.0),
    .START_DELAY(400e-9), .TAU_START(100e-9), .TRIP(1.9), .TRIP_FALL(1.85),
    .CMP_DELAY(50e-9), .TAU_PULL(80e-9), .COUT(64e-12)
  ) model (.*);

  always @(posedge pgood) t_rise = $realtime;
  always @(negedge pgood) t_fall = $realtime;

  task automatic check(input string name, input real got, input real expected,
                       input real tolerance);
    if (got >= expected - tolerance && got <= expected + tolerance)
      $display("ok      %s", name);
    else
      $display("FAILED  %s: got %.6g, expected %.6g", name, got, expected);
  endtask

  // Sample half a step off the model's updates to avoid a race with them
  initial begin
    #50.5 check("rests at VIN with both enables low", vout, 1.2, 1e-9);

    // Start at 100 ns
    #49.5 pump_en = 1'b1;
    #200.5 check("held at VIN through the start delay", vout, 1.2, 1e-9);
    check("no ripple before the rise", ripple, 0.0, 1e-12);
    #300 check("one time constant after the delay", vout, 1.2 + 1.15 * (1 - $exp(-1.0)), 5e-3);

    // Settle at 50 uA, then at a lower VIN
    #2900 check("settles to VOUT_OPEN less ROUT times the load", vout, 2.35, 1e-6);
    check("ripple grows with the load", ripple, 0.6e-3, 1e-9);
    check("PGOOD rises CMP_DELAY after the trip", t_rise,
          500 + 100 * $ln(1.15 / 0.45) + 50, 2.0);
    vin = 1.14;
    #3000 check("scales with VIN", vout, 2.4 * 1.14 / 1.2 - 0.05, 1e-6);

    // Pull at 6500 ns
    pump_en = 1'b0;
    pull_en = 1'b1;
    #80 check("pull falls to 1/e in TAU_PULL", vout, 1.14 + 1.09 * $exp(-1.0), 5e-3);
    #920 check("pull ends at VIN", vout, 1.14, 1e-5);
    check("PGOOD falls CMP_DELAY after the falling trip", t_fall,
          6500 + 80 * $ln(1.09 / 0.71) + 50, 2.0);
    check("no ripple while pulled", ripple, 0.0, 1e-12);

    // Restart, then drop both enables at 10900 ns
    pull_en = 1'b0;
    pump_en = 1'b1;
    #3400 check("restarts to the same output", vout, 2.23, 1e-6);
    pump_en = 1'b0;
    #100 check("load drains COUT with both enables low", vout, 2.23 - 50e-6 * 100e-9 / 64e-12,
                 1e-3);
    #1500 check("drained output stops at VIN", vout, 1.14, 1e-9);
    $finish;
  end
endmodule
