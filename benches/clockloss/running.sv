// CURB test logic from the running state
`timescale 1ns/1ps

module curb_test_running (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic pgood,
  output logic pull_en,
  output logic pump_en,
  output logic done,
  output logic sdo
);

  curb_test logic_core (.*);

  // Set every flop as the power-up sequence leaves it, with the pump enabled, no test and PGOOD
  // seen high. A released flop keeps its value until its next clock edge.
  initial begin
    force logic_core.reset_sync = 2'b11;
    force logic_core.test_sync = 2'b00;
    force logic_core.pgood_sync = 2'b11;
    force logic_core.state = logic_core.RUN;
    force logic_core.pull_en = 1'b0;
    force logic_core.pump_en = 1'b1;
    force logic_core.done = 1'b0;
    force logic_core.sdo = 1'b0;
    force logic_core.count = 8'd0;
    force logic_core.testing = 1'b0;
    force logic_core.armed = 1'b1;
    force logic_core.skip = 1'b0;
    force logic_core.stuck = 1'b0;
    #0.001;
    release logic_core.reset_sync;
    release logic_core.test_sync;
    release logic_core.pgood_sync;
    release logic_core.state;
    release logic_core.pull_en;
    release logic_core.pump_en;
    release logic_core.done;
    release logic_core.sdo;
    release logic_core.count;
    release logic_core.testing;
    release logic_core.armed;
    release logic_core.skip;
    release logic_core.stuck;

    // Stop on any flop left unknown, which a change of the logic's state would cause
    #0.001;
    if ($isunknown({pull_en, pump_en, done, sdo, logic_core.state, logic_core.count}))
      $fatal(1, "curb_test_running: a flop of the running state was left unset");
  end

endmodule
