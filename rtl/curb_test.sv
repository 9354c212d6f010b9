// CURB test controller
`timescale 1ns/1ps

module curb_test (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic pgood,
  output logic pull_en,
  output logic pump_en,
  output logic done,
  output logic sdo
);

  // After reset the pull lasts two edges longer, those of the reset synchroniser.
  localparam int PULL_CYCLES = 64;

  // Pass limit: the highest count characterised at a corner (66 at slow, 50 uA, 50 MHz)
  // plus a guard band of 10%, rounded up. Recompute it when the characterised counts move.
  localparam int PASS_LIMIT = 73;

  typedef enum logic [2:0] {RUN, PARK, PULL, GAP, COUNT, SHIFT} state_t;

  state_t state;
  logic [1:0] reset_sync;
  logic [1:0] test_sync;
  logic [1:0] pgood_sync;
  logic [7:0] count;
  logic testing;
  logic armed;
  logic skip;
  logic stuck;
  logic reset_n;
  logic test_seen;
  logic pgood_seen;
  logic stop;
  logic pass;
  logic active;
  logic run_upset;
  logic sequencer_clk;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Synchronise TEST and PGOOD
  // TEST resets to high, so a TEST held high through reset never reads as a new request.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test_sync <= 2'b11;
      pgood_sync <= 2'b00;
    end else begin
      test_sync <= {test_sync[0], test};
      pgood_sync <= {pgood_sync[0], pgood};
    end

  assign test_seen = test_sync[1];
  assign pgood_seen = pgood_sync[1];

  // Decide the result at the stopping edge
  assign stop = pgood_seen || count == 8'd255;
  assign pass = !stuck && count <= PASS_LIMIT;

  // Gate the sequencer's clock outside a test
  // Its flops hold still in RUN until an armed TEST request, so they take no edge there. A low
  // pump_en or a high pull_en in RUN opens the gate too, because only a reset that reached some
  // flops and not others leaves that state, and the sequencer must then run its pull.
  assign run_upset = !pump_en || pull_en;
  assign active = state != RUN || (test_seen && armed) || run_upset;

  sg13g2_lgcp_1 sequencer_gate (.CLK(clk), .GATE(active), .GCLK(sequencer_clk));

  // Arm a test once TEST has been seen low
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      armed <= 1'b0;
    else if (!test_seen)
      armed <= 1'b1;
    else if (state == RUN)
      armed <= 1'b0;

  // Sequence the pull, the restart and the test
  // The count holds the pull length first, then the cycles to PGOOD, then the
  // tail of the result while it shifts out behind sdo and stuck.
  always_ff @(posedge sequencer_clk or negedge reset_n)
    if (!reset_n) begin
      state <= PULL;
      pull_en <= 1'b1;
      pump_en <= 1'b0;
      done <= 1'b0;
      sdo <= 1'b0;
      count <= 8'd0;
      testing <= 1'b0;
      skip <= 1'b0;
      stuck <= 1'b0;
    end else begin
      case (state)
        // Restart through the pull whenever RUN finds the pump stopped or the pull-up on
        // A test request on the same edge is kept, so that the tester still gets its result.
        RUN:
          if (run_upset) begin
            pump_en <= 1'b0;
            testing <= test_seen && armed;
            state <= PARK;
          end else if (test_seen && armed) begin
            pump_en <= 1'b0;
            testing <= 1'b1;
            state <= PARK;
          end

        PARK: begin
          pull_en <= 1'b1;
          count <= 8'd0;
          stuck <= 1'b0;
          state <= PULL;
        end

        PULL: begin
          count <= count + 8'd1;
          if (count == PULL_CYCLES - 1) begin
            pull_en <= 1'b0;
            stuck <= pgood_seen;
            state <= GAP;
          end
        end

        GAP: begin
          pump_en <= 1'b1;
          count <= 8'd0;
          skip <= 1'b1;
          if (testing && test_seen)
            state <= COUNT;
          else
            state <= RUN;
        end

        // The first edge is not counted and the count stops one edge after
        // PGOOD is seen, which takes off the two cycles of the synchroniser.
        COUNT:
          if (stop) begin
            sdo <= pass;
            done <= 1'b1;
            state <= SHIFT;
          end else if (skip)
            skip <= 1'b0;
          else
            count <= count + 8'd1;

        SHIFT:
          {sdo, stuck, count} <= {stuck, count, 1'b0};

        default:
          state <= RUN;
      endcase

      // Drop the test when TEST falls, and leave the pump running
      if (!test_seen) begin
        testing <= 1'b0;
        if (state == COUNT || state == SHIFT) begin
          done <= 1'b0;
          sdo <= 1'b0;
          state <= RUN;
        end
      end
    end

endmodule
