// CURB test logic around the model
`timescale 1ns/1ps

module curb_logic_tb;

  localparam realtime PERIOD = 20ns;
  localparam int PULL_CYCLES = 64;
  localparam int PASS_LIMIT = 73;
  localparam real VIN = 1.20;
  localparam real ILOAD = 50e-6;

  // Start-up of the two macros that straddle the pass limit
  // Their PGOOD rises half a cycle before and after the limit's edge, so each count is exact.
  localparam real EDGE_VOUT_OPEN = 2.389;
  localparam real EDGE_ROUT = 1025.0;
  localparam real EDGE_TAU = 100e-9;
  localparam real EDGE_TRIP = 1.90;
  localparam real EDGE_CMP_DELAY = 20e-9;
  localparam real EDGE_TARGET = EDGE_VOUT_OPEN - EDGE_ROUT * ILOAD;
  localparam real EDGE_RISE = EDGE_TAU * $ln((EDGE_TARGET - VIN) / (EDGE_TARGET - EDGE_TRIP));
  localparam real LIMIT_DELAY = (PASS_LIMIT - 0.5) * 20e-9 - EDGE_RISE - EDGE_CMP_DELAY;
  localparam real LATE_DELAY = (PASS_LIMIT + 0.5) * 20e-9 - EDGE_RISE - EDGE_CMP_DELAY;

  // Start-up about six times slower than the slow corner's (TAU_START of 124 ns), which
  // misses the 2 us start-up row and must fail the screen. Its PGOOD rises mid-cycle.
  localparam real SLOW_TAU = 755e-9;
  localparam real START_ROW = 2e-6;

  typedef enum {NORMAL, LIMIT, LATE, SLOW, WEAK, STUCK} macro_t;
  localparam int MACROS = 6;
  typedef enum {PULL_EN, PUMP_EN, DONE, PGOOD} output_t;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic test = 1'bx;
  logic pgood;
  logic pull_en, pump_en, done, sdo;

  real vin = VIN;
  real iload = ILOAD;
  real vout [MACROS];
  logic [MACROS-1:0] pgood_of;
  macro_t source = NORMAL;

  int checks = 0;
  int checks_failed = 0;
  int unknowns = 0;
  bit watch_unknown = 1'b0;

  realtime pull_rise_at, pull_fall_at, pump_rise_at, pump_fall_at, done_rise_at, pgood_rise_at;
  int pull_edges, pump_edges, done_edges, pgood_rises;
  logic [9:0] shifted;
  int bits_read = 0;

  curb_test dut (
    .clk(clk), .rst_n(rst_n), .test(test), .pgood(pgood),
    .pull_en(pull_en), .pump_en(pump_en), .done(done), .sdo(sdo)
  );

  // Macros on the same enables
  // The weak macro never reaches its trip and the stuck one trips below VIN.
  curb_model macro_normal (
    .vin(vin), .iload(iload), .pump_en(pump_en), .pull_en(pull_en),
    .vout(vout[NORMAL]), .ripple(), .pgood(pgood_of[NORMAL])
  );

  curb_model #(
    .VOUT_OPEN(EDGE_VOUT_OPEN), .VIN_FIT(VIN), .ROUT(EDGE_ROUT), .START_DELAY(LIMIT_DELAY),
    .TAU_START(EDGE_TAU), .TRIP(EDGE_TRIP), .CMP_DELAY(EDGE_CMP_DELAY)
  ) macro_limit (
    .vin(vin), .iload(iload), .pump_en(pump_en), .pull_en(pull_en),
    .vout(vout[LIMIT]), .ripple(), .pgood(pgood_of[LIMIT])
  );

  curb_model #(
    .VOUT_OPEN(EDGE_VOUT_OPEN), .VIN_FIT(VIN), .ROUT(EDGE_ROUT), .START_DELAY(LATE_DELAY),
    .TAU_START(EDGE_TAU), .TRIP(EDGE_TRIP), .CMP_DELAY(EDGE_CMP_DELAY)
  ) macro_late (
    .vin(vin), .iload(iload), .pump_en(pump_en), .pull_en(pull_en),
    .vout(vout[LATE]), .ripple(), .pgood(pgood_of[LATE])
  );

  curb_model #(.TAU_START(SLOW_TAU)) macro_slow (
    .vin(vin), .iload(iload), .pump_en(pump_en), .pull_en(pull_en),
    .vout(vout[SLOW]), .ripple(), .pgood(pgood_of[SLOW])
  );

  curb_model #(.TRIP(2.60), .TRIP_FALL(2.60)) macro_weak (
    .vin(vin), .iload(iload), .pump_en(pump_en), .pull_en(pull_en),
    .vout(vout[WEAK]), .ripple(), .pgood(pgood_of[WEAK])
  );

  curb_model #(.TRIP(1.00), .TRIP_FALL(1.00)) macro_stuck (
    .vin(vin), .iload(iload), .pump_en(pump_en), .pull_en(pull_en),
    .vout(vout[STUCK]), .ripple(), .pgood(pgood_of[STUCK])
  );

  assign pgood = pgood_of[source];

  // Generate the clock
  always #(PERIOD / 2) clk = !clk;

  // Record edges
  always @(posedge pull_en) begin pull_rise_at = $realtime; pull_edges++; end
  always @(negedge pull_en) begin pull_fall_at = $realtime; pull_edges++; end
  always @(posedge pump_en) begin pump_rise_at = $realtime; pump_edges++; end
  always @(negedge pump_en) begin pump_fall_at = $realtime; pump_edges++; end
  always @(posedge done) begin done_rise_at = $realtime; done_edges++; end
  always @(negedge done) done_edges++;
  always @(posedge pgood) begin pgood_rise_at = $realtime; pgood_rises++; end

  // Read SDO as the tester does, from the first falling edge with DONE high
  always @(negedge clk)
    if (done === 1'b1 && bits_read < 10) begin
      shifted = {shifted[8:0], sdo};
      bits_read++;
    end

  // Count unknown outputs from reset on
  // Look 1 ps after each change, since outputs that change together settle in turn.
  always @(pull_en, pump_en, done, sdo, posedge clk) begin
    #1ps;
    if (watch_unknown && (^{pull_en, pump_en, done, sdo}) === 1'bx) begin
      unknowns++;
      $display("  unknown output at %t: pull_en %b pump_en %b done %b sdo %b",
               $realtime, pull_en, pump_en, done, sdo);
    end
  end

  function automatic int cycles(realtime from, realtime to);
    return $rtoi((to - from) / PERIOD + 0.5);
  endfunction

  // Start-up time of a macro from its own parameters, pump_en to PGOOD
  function automatic real startup_time(macro_t which);
    real open, fit, rout, delay, tau, trip, cmp, target;
    case (which)
      LIMIT: begin
        open = macro_limit.VOUT_OPEN; fit = macro_limit.VIN_FIT; rout = macro_limit.ROUT;
        delay = macro_limit.START_DELAY; tau = macro_limit.TAU_START;
        trip = macro_limit.TRIP; cmp = macro_limit.CMP_DELAY;
      end
      LATE: begin
        open = macro_late.VOUT_OPEN; fit = macro_late.VIN_FIT; rout = macro_late.ROUT;
        delay = macro_late.START_DELAY; tau = macro_late.TAU_START;
        trip = macro_late.TRIP; cmp = macro_late.CMP_DELAY;
      end
      SLOW: begin
        open = macro_slow.VOUT_OPEN; fit = macro_slow.VIN_FIT; rout = macro_slow.ROUT;
        delay = macro_slow.START_DELAY; tau = macro_slow.TAU_START;
        trip = macro_slow.TRIP; cmp = macro_slow.CMP_DELAY;
      end
      default: begin
        open = macro_normal.VOUT_OPEN; fit = macro_normal.VIN_FIT; rout = macro_normal.ROUT;
        delay = macro_normal.START_DELAY; tau = macro_normal.TAU_START;
        trip = macro_normal.TRIP; cmp = macro_normal.CMP_DELAY;
      end
    endcase
    target = open * VIN / fit - rout * ILOAD;
    return delay + tau * $ln((target - VIN) / (target - trip)) + cmp;
  endfunction

  // Start-up of the slow macro from pump_en to within 2% of its final VOUT
  function automatic real slow_settle_time();
    real target;
    target = macro_slow.VOUT_OPEN * VIN / macro_slow.VIN_FIT - macro_slow.ROUT * ILOAD;
    return macro_slow.START_DELAY + macro_slow.TAU_START * $ln((target - VIN) / (0.02 * target));
  endfunction

  // Score one check
  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      checks_failed++;
      $display("  FAIL %s", what);
    end
  endtask

  // Move to just after a falling edge, away from the sampling edge
  task automatic settle();
    @(negedge clk);
    #3ns;
  endtask

  task automatic clear_edges();
    pull_edges = 0;
    pump_edges = 0;
    done_edges = 0;
    pgood_rises = 0;
    bits_read = 0;
    shifted = '0;
  endtask

  // Wait for a level with a limit in cycles
  function automatic logic level_of(output_t which);
    case (which)
      PULL_EN: return pull_en;
      PUMP_EN: return pump_en;
      PGOOD: return pgood;
      default: return done;
    endcase
  endfunction

  task automatic wait_level(output_t which, logic level, int limit, output bit seen);
    realtime deadline;
    deadline = $realtime + limit * PERIOD;
    while (level_of(which) !== level && $realtime < deadline) #1ns;
    seen = level_of(which) === level;
  endtask

  // Check a pull and restart from the park edge on
  task automatic check_restart(string what);
    bit seen;
    wait_level(PUMP_EN, 1'b1, 3 + PULL_CYCLES + 4, seen);
    check(seen, {what, ": pump_en rises again"});
    check(cycles(pump_fall_at, pull_rise_at) == 1,
          $sformatf("%s: pull_en rises %0d cycles after pump_en falls, not 1",
                    what, cycles(pump_fall_at, pull_rise_at)));
    check(cycles(pull_rise_at, pull_fall_at) == PULL_CYCLES,
          $sformatf("%s: pull_en high %0d cycles, not %0d",
                    what, cycles(pull_rise_at, pull_fall_at), PULL_CYCLES));
    check(cycles(pull_fall_at, pump_rise_at) == 1,
          $sformatf("%s: pump_en rises %0d cycles after pull_en falls, not 1",
                    what, cycles(pull_fall_at, pump_rise_at)));
  endtask

  // Run one whole test on a macro and read the result
  task automatic run_test(string name, macro_t which);
    bit seen;
    int count, done_edge;
    bit pass, stuck;
    real rise_cycles;
    logic [9:0] expected;

    $display("case: test restart, %s", name);
    settle();
    source = which;
    clear_edges();
    test = 1'b1;

    wait_level(PUMP_EN, 1'b0, 4, seen);
    check(seen, "pump_en falls within 3 cycles of TEST");
    check(pull_en === 1'b0, "pull_en still low when pump_en falls");
    wait_level(PULL_EN, 1'b1, 3, seen);
    wait_level(PULL_EN, 1'b0, PULL_CYCLES + 2, seen);
    if (which == STUCK)
      check(pgood === 1'b1, "PGOOD still high at the end of the pull");
    else
      check(pgood === 1'b0 && vout[which] < VIN + 0.01,
            $sformatf("VOUT pulled to %.3f V and PGOOD low at the end of the pull", vout[which]));
    check_restart(name);

    wait_level(DONE, 1'b1, 300, seen);
    check(seen, "DONE rises");
    repeat (14) @(posedge clk);
    check(bits_read == 10, $sformatf("tester read %0d bits", bits_read));

    // Work out the result from the macro
    case (which)
      WEAK: begin
        count = 255;
        stuck = 1'b0;
        check(pgood_rises == 0, "PGOOD never rises");
      end
      STUCK: begin
        count = 0;
        stuck = 1'b1;
      end
      default: begin
        stuck = 1'b0;
        check(pgood_rises == 1, $sformatf("PGOOD rose %0d times after the restart", pgood_rises));
        rise_cycles = (pgood_rise_at - pump_rise_at) / PERIOD;
        count = $rtoi($ceil(rise_cycles - 0.001));
        check((pgood_rise_at - pump_rise_at) * 1e-9 - startup_time(which) < 3e-9
              && (pgood_rise_at - pump_rise_at) * 1e-9 - startup_time(which) > -3e-9,
              $sformatf("PGOOD rose %.1f ns after pump_en, the model gives %.1f ns",
                        pgood_rise_at - pump_rise_at, startup_time(which) * 1e9));
      end
    endcase
    pass = !stuck && count <= PASS_LIMIT;
    done_edge = stuck ? 1 : count + 2;
    expected = {pass, stuck, count[7:0]};
    check(shifted === expected,
          $sformatf("SDO gave pass %b stuck %b count %0d, expected pass %b stuck %b count %0d",
                    shifted[9], shifted[8], shifted[7:0], pass, stuck, count));
    check(cycles(pump_rise_at, done_rise_at) == done_edge,
          $sformatf("DONE rises on edge %0d after pump_en, not %0d",
                    cycles(pump_rise_at, done_rise_at), done_edge));
    $display("  count %0d, pass %b, stuck %b", shifted[7:0], shifted[9], shifted[8]);
    if (which == SLOW) begin
      check(slow_settle_time() > START_ROW,
            $sformatf("slow macro settles within 2%% in %.2f us, past the 2 us row", slow_settle_time() * 1e6));
      check(shifted[9] === 1'b0, $sformatf("slow start-up read pass %b with count %0d", shifted[9], shifted[7:0]));
    end

    // Hold TEST, then drop it
    repeat (20) @(posedge clk);
    #1ns;
    check(done === 1'b1 && sdo === 1'b0, "DONE held and SDO low while TEST stays high");
    check(pull_edges == 2 && pump_edges == 2 && done_edges == 1, "no extra edges on pull_en, pump_en or DONE");
    settle();
    test = 1'b0;
    wait_level(DONE, 1'b0, 4, seen);
    check(seen, "DONE falls within 3 cycles of TEST falling");
    repeat (5) @(posedge clk);
    #1ns;
    check(pump_en === 1'b1 && pull_en === 1'b0 && sdo === 1'b0, "pump running and SDO low after TEST falls");
    source = NORMAL;
  endtask

  // Drop TEST in one state of the sequence
  // TEST stays high over a set number of rising edges. The synchroniser takes two more, and the
  // state that first sees it low is checked against the one the case names.
  task automatic drop_test(string state_name, int state_code, int edges);
    bit seen;
    int state_seen = -1;

    $display("case: TEST dropped in %s", state_name);
    settle();
    source = NORMAL;
    clear_edges();
    test = 1'b1;
    fork
      begin
        @(negedge dut.test_seen);
        #1ps;
        state_seen = dut.state;
      end
      begin
        if (edges == 0) begin
          #(PERIOD / 4);
        end else begin
          if (edges < 0) begin
            wait_level(DONE, 1'b1, 3 + PULL_CYCLES + 300, seen);
            repeat (3) @(posedge clk);
          end else
            repeat (edges) @(posedge clk);
          settle();
        end
        test = 1'b0;
      end
    join_any
    wait (test === 1'b0);
    repeat (4) @(posedge clk);
    #1ps;
    if (state_code >= 0)
      check(state_seen == state_code,
            $sformatf("the drop reached the sequence in state %0d, not %s", state_seen, state_name));
    else
      check(state_seen == -1 && dut.test_seen === 1'b0, "the synchroniser never saw the pulse");
    disable fork;

    // The pump runs again and no result comes out
    wait_level(PUMP_EN, 1'b1, PULL_CYCLES + 4, seen);
    check(seen, "pump_en high after the drop");
    repeat (PASS_LIMIT + 20) @(posedge clk);
    #1ns;
    check(pump_en === 1'b1 && pull_en === 1'b0 && done === 1'b0 && sdo === 1'b0,
          "pump running, DONE and SDO low");
    check(pgood === 1'b1, "PGOOD high again");
    if (edges == 0)
      check(pull_edges == 0 && pump_edges == 0 && done_edges == 0, "no restart and no DONE");
    else if (edges < 0)
      check(pull_edges == 2 && pump_edges == 2 && done_edges == 2, "one restart and one DONE pulse");
    else
      check(pull_edges == 2 && pump_edges == 2 && done_edges == 0, "one restart and no DONE");
    if (edges > 0 && edges < 66)
      check(cycles(pull_rise_at, pull_fall_at) == PULL_CYCLES,
            $sformatf("pull_en high %0d cycles, not %0d", cycles(pull_rise_at, pull_fall_at), PULL_CYCLES));
  endtask

  // Drop TEST for a few cycles between two tests, and check that the second reads the same
  // TEST changes 2 ns after a rising edge, as a tester within the 4 ns input delay does.
  task automatic short_gap(int low_cycles);
    bit seen;
    logic [9:0] first;

    $display("case: TEST low for %0d cycles between two tests", low_cycles);
    settle();
    source = NORMAL;
    clear_edges();
    test = 1'b1;
    wait_level(DONE, 1'b1, 3 + PULL_CYCLES + 300, seen);
    check(seen, "DONE rises in the first test");
    repeat (12) @(posedge clk);
    first = shifted;
    check(bits_read == 10, $sformatf("tester read %0d bits in the first test", bits_read));

    #2ns;
    test = 1'b0;
    repeat (low_cycles) @(posedge clk);
    #2ns;
    test = 1'b1;
    wait_level(DONE, 1'b0, 3, seen);
    check(seen, "DONE falls between the tests");
    clear_edges();
    wait_level(PUMP_EN, 1'b0, 6, seen);
    check(seen, "pump_en falls for the second test");
    wait_level(DONE, 1'b1, 3 + PULL_CYCLES + 300, seen);
    check(seen, "DONE rises in the second test");
    repeat (12) @(posedge clk);
    check(bits_read == 10 && shifted === first,
          $sformatf("second test read %b, the first %b", shifted, first));
    check(pull_edges == 2 && cycles(pull_rise_at, pull_fall_at) == PULL_CYCLES,
          $sformatf("second test pulled for %0d cycles", cycles(pull_rise_at, pull_fall_at)));

    settle();
    test = 1'b0;
    wait_level(DONE, 1'b0, 4, seen);
    repeat (5) @(posedge clk);
  endtask

  // Main sequence
  initial begin
    bit seen;
    realtime release_at;
    real target;

    $timeformat(-9, 3, " ns", 12);
    $display("CURB test logic around the model");

    // Reset with TEST unknown
    $display("case: reset");
    #5ns;
    rst_n = 1'b0;
    watch_unknown = 1'b1;
    #1ns;
    check(pull_en === 1'b1 && pump_en === 1'b0 && done === 1'b0 && sdo === 1'b0,
          "reset gives pull_en high, pump_en, DONE and SDO low at once");
    repeat (10) @(posedge clk);
    #1ns;
    check(pull_en === 1'b1 && pump_en === 1'b0 && done === 1'b0 && sdo === 1'b0,
          "outputs hold under reset with the clock running and TEST unknown");
    check(vout[NORMAL] > VIN - 0.01 && vout[NORMAL] < VIN + 0.01,
          $sformatf("pull-up holds VOUT at VIN under reset, %.3f V", vout[NORMAL]));

    // Power-up sequence
    $display("case: power-up sequence");
    test = 1'b0;
    settle();
    clear_edges();
    rst_n = 1'b1;
    release_at = $realtime;
    wait_level(PUMP_EN, 1'b1, PULL_CYCLES + 10, seen);
    check(seen, "pump_en rises");
    // The release lands 7 ns before an edge. Two edges pass the synchroniser
    // and the pull ends 64 edges later.
    check(cycles(release_at + 7ns, pull_fall_at) == PULL_CYCLES + 1,
          $sformatf("pull_en falls on edge %0d after the release, not %0d",
                    cycles(release_at + 7ns, pull_fall_at) + 1, PULL_CYCLES + 2));
    check(cycles(pull_fall_at, pump_rise_at) == 1, "pump_en rises one cycle after pull_en falls");
    wait_level(PGOOD, 1'b1, 200, seen);
    check(seen, "PGOOD rises after power-up");
    repeat (50) @(posedge clk);
    #1ns;
    target = macro_normal.VOUT_OPEN * VIN / macro_normal.VIN_FIT - macro_normal.ROUT * ILOAD;
    check(vout[NORMAL] > target - 0.005 && vout[NORMAL] < target + 0.005,
          $sformatf("VOUT settles at %.3f V, the model's %.3f V", vout[NORMAL], target));
    check(pull_edges == 1 && pump_edges == 1, "one edge each on pull_en and pump_en");
    check(done === 1'b0 && sdo === 1'b0 && done_edges == 0, "no test result after power-up");

    // Test restarts on each macro
    run_test("typical macro", NORMAL);
    run_test("PGOOD half a cycle inside the pass limit", LIMIT);
    run_test("PGOOD half a cycle past the pass limit", LATE);
    run_test("start-up six times slower than the slow corner's", SLOW);
    run_test("PGOOD never rises", WEAK);
    run_test("PGOOD stuck high", STUCK);

    // TEST dropped in each state
    drop_test("RUN", -1, 0);
    drop_test("PARK", dut.PARK, 1);
    drop_test("PULL", dut.PULL, 20);
    drop_test("GAP", dut.GAP, 66);
    drop_test("COUNT", dut.COUNT, 80);
    drop_test("SHIFT", dut.SHIFT, -1);

    // The part tests again after the drops, and after the shortest TEST low time
    run_test("typical macro after the drops", NORMAL);
    short_gap(2);

    $display("case: no unknown output after reset");
    check(unknowns == 0, $sformatf("%0d unknown output values seen", unknowns));

    $display("%0d checks, %0d failed, %0d unknown outputs", checks, checks_failed, unknowns);
    $finish;
  end

  // Stop a hung run
  initial begin
    #5ms;
    $display("FAIL testbench timed out");
    $display("%0d checks, %0d failed, %0d unknown outputs", checks, checks_failed + 1, unknowns);
    $finish;
  end

endmodule
