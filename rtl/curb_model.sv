// CURB real-number model
`timescale 1ns/1ps

module curb_model #(
  parameter real VOUT_OPEN    = 2.389,    // V, open-circuit VOUT at VIN_FIT
  parameter real VIN_FIT      = 1.20,     // V, the VIN of the block simulations
  parameter real ROUT         = 1025.0,   // ohm, output resistance
  parameter real RIPPLE_OPEN  = 0.085e-3, // V peak to peak at no load
  parameter real RIPPLE_SLOPE = 10.1,     // V per A of load
  parameter real START_DELAY  = 573e-9,   // s, from pump_en to the start of the rise
  parameter real TAU_START    = 108e-9,   // s, start-up time constant
  parameter real TRIP         = 1.90,     // V, rising PGOOD trip on VOUT
  parameter real TRIP_FALL    = 1.885,    // V, falling PGOOD trip on VOUT
  parameter real CMP_DELAY    = 296e-9,   // s, comparator delay
  parameter real TAU_PULL     = 77e-9,    // s, time constant of the pull to VIN
  parameter real COUT         = 64e-12,   // F, reservoir and filter capacitance
  parameter real STEP         = 1e-9      // s, integration step
) (
  input  real  vin,       // V
  input  real  iload,     // A
  input  logic pump_en,
  input  logic pull_en,
  output real  vout,      // V, filtered output, average
  output real  ripple,    // V peak to peak
  output logic pgood
);

  logic pumping;
  logic above = 1'b0;
  real  started = 0.0;
  real  target;

  assign pumping = pump_en && !pull_en;

  initial begin
    vout = 0.0;
    ripple = 0.0;
    pgood = 1'b0;
  end

  // Start the delay at the pump_en edge
  always @(posedge pumping) started = $realtime * 1e-9;

  // Step the output
  always #(STEP * 1e9) begin
    target = VOUT_OPEN * vin / VIN_FIT - ROUT * iload;
    if (pumping && $realtime * 1e-9 - started >= START_DELAY) begin
      vout = target + (vout - target) * $exp(-STEP / TAU_START);
      ripple = RIPPLE_OPEN + RIPPLE_SLOPE * iload;
    end else begin
      ripple = 0.0;
      // The pull-up holds VOUT at VIN until the pump can carry the load.
      if (pumping)
        vout = vin;
      else if (pull_en)
        vout = vin + (vout - vin) * $exp(-STEP / TAU_PULL);
      // With both enables low the load drains COUT until the parked switches hold
      // VOUT at VIN.
      else if (vout - iload * STEP / COUT > vin)
        vout = vout - iload * STEP / COUT;
      else
        vout = vin;
    end
  end

  // Compare with hysteresis, then delay
  always @(vout) begin
    if (vout > TRIP)
      above = 1'b1;
    else if (vout < TRIP_FALL)
      above = 1'b0;
  end

  always @(above) pgood <= #(CMP_DELAY * 1e9) above;

endmodule
