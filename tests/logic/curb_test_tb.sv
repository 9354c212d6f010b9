// CURB test controller testbench
`timescale 1ns/1ps

module curb_test_tb;

  localparam realtime PERIOD = 20ns;
  localparam int PULL_CYCLES = 64;
  localparam int PASS_LIMIT = 73;

  typedef enum {RISES, NEVER, STUCK} pgood_mode_t;
  typedef enum {PULL_EN, PUMP_EN, DONE} output_t;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n = 1'bx;
  logic test = 1'bx;
  logic pgood = 1'bx;
  logic pull_en, pump_en, done, sdo;

  logic free_clk = 1'b0;
  logic free_rst_n = 1'bx;
  logic free_test = 1'bx;
  logic free_pgood = 1'bx;
  logic free_pull_en, free_pump_en, free_done, free_sdo;

  int passed = 0;
  int failed = 0;
  int checks_failed = 0;
  int unknowns = 0;
  bit watch_unknown = 1'b0;
  bit watch_free = 1'b0;

  pgood_mode_t pgood_mode = RISES;
  int rise_cycles = 10;
  int pump_starts = 0;

  realtime pull_rise_at, pull_fall_at, pump_rise_at, pump_fall_at, done_rise_at;
  int pull_edges, pump_edges, done_edges;

  logic [9:0] shifted;
  int bits_read = 0;

  curb_test dut (
    .clk(clk), .rst_n(rst_n), .test(test), .pgood(pgood),
    .pull_en(pull_en), .pump_en(pump_en), .done(done), .sdo(sdo)
  );

  // Second copy, clocked from time zero
  curb_test free_dut (
    .clk(free_clk), .rst_n(free_rst_n), .test(free_test), .pgood(free_pgood),
    .pull_en(free_pull_en), .pump_en(free_pump_en), .done(free_done), .sdo(free_sdo)
  );

  // Generate clocks
  always #(PERIOD / 2) if (clock_on) clk = !clk;
  always #(PERIOD / 2) free_clk = !free_clk;

  // Model PGOOD
  // PGOOD falls once the pull has brought VOUT down, and rises a set number of
  // cycles after pump_en, 7 ns past a clock edge to keep clear of the sampling edge.
  always @(posedge pull_en)
    if (pgood_mode != STUCK) pgood <= #3 1'b0;

  always @(posedge pump_en) begin
    pump_starts++;
    if (pgood_mode == RISES) fork
      raise_pgood(pump_starts);
    join_none
  end

  task automatic raise_pgood(int start);
    #(rise_cycles * PERIOD + 7ns);
    if (start == pump_starts && pump_en && pgood_mode == RISES) pgood = 1'b1;
  endtask

  // Record output edges
  always @(posedge pull_en) begin pull_rise_at = $realtime; pull_edges++; end
  always @(negedge pull_en) begin pull_fall_at = $realtime; pull_edges++; end
  always @(posedge pump_en) begin pump_rise_at = $realtime; pump_edges++; end
  always @(negedge pump_en) begin pump_fall_at = $realtime; pump_edges++; end
  always @(posedge done) begin done_rise_at = $realtime; done_edges++; end
  always @(negedge done) done_edges++;

  // Read SDO as the tester does
  // The tester samples on each falling edge from the first one with DONE high.
  always @(negedge clk)
    if (done === 1'b1 && bits_read < 10) begin
      shifted = {shifted[8:0], sdo};
      bits_read++;
    end

  // Flag unknown outputs
  // Look 1 ps after each change, since outputs that change together settle in turn.
  always @(pull_en, pump_en, done, sdo, posedge clk) begin
    #1ps;
    if (watch_unknown && unknown({pull_en, pump_en, done, sdo})) begin
      unknowns++;
      $display("  unknown output at %t: pull_en %b pump_en %b done %b sdo %b",
               $realtime, pull_en, pump_en, done, sdo);
    end
  end

  always @(free_pull_en, free_pump_en, free_done, free_sdo, posedge free_clk) begin
    #1ps;
    if (watch_free && unknown({free_pull_en, free_pump_en, free_done, free_sdo})) begin
      unknowns++;
      $display("  unknown output of the free-running copy at %t", $realtime);
    end
  end

  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known.
  function automatic bit unknown(logic [3:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic int cycles(realtime from, realtime to);
    return $rtoi((to - from) / PERIOD + 0.5);
  endfunction

  // Score one check
  task automatic check(bit ok, string what);
    if (!ok) begin
      checks_failed++;
      $display("  FAIL %s", what);
    end
  endtask

  task automatic begin_case(string name);
    $display("case: %s", name);
    checks_failed = 0;
  endtask

  task automatic end_case(string name);
    if (checks_failed == 0) begin
      passed++;
      $display("  pass");
    end else
      failed++;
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
    bits_read = 0;
    shifted = '0;
  endtask

  // Wait for a signal level with a limit in cycles
  function automatic logic level_of(output_t which);
    case (which)
      PULL_EN: return pull_en;
      PUMP_EN: return pump_en;
      default: return done;
    endcase
  endfunction

  task automatic wait_for(output_t which, logic level, int limit, output bit seen);
    realtime deadline;
    deadline = $realtime + limit * PERIOD;
    while (level_of(which) !== level && $realtime < deadline) #1ns;
    seen = level_of(which) === level;
  endtask

  // Check a pull and restart from the park edge on
  task automatic check_restart(string what);
    bit seen;
    wait_for(PUMP_EN, 1'b1, 3 + PULL_CYCLES + 4, seen);
    check(seen, {what, ": pump_en rises again"});
    check(cycles(pump_fall_at, pull_rise_at) == 1,
          $sformatf("%s: pull_en rises %0d cycles after pump_en falls, not 1", what, cycles(pump_fall_at, pull_rise_at)));
    check(cycles(pull_rise_at, pull_fall_at) == PULL_CYCLES,
          $sformatf("%s: pull_en high %0d cycles, not %0d", what, cycles(pull_rise_at, pull_fall_at), PULL_CYCLES));
    check(cycles(pull_fall_at, pump_rise_at) == 1,
          $sformatf("%s: pump_en rises %0d cycles after pull_en falls, not 1", what, cycles(pull_fall_at, pump_rise_at)));
  endtask

  // Run one whole test and read the result
  task automatic run_test(string name, pgood_mode_t mode, int rise, int count, bit pass, bit stuck, int done_edge);
    bit seen;
    logic [9:0] expected;

    begin_case(name);
    pgood_mode = mode;
    rise_cycles = rise;
    if (mode == STUCK) pgood = 1'b1;
    settle();
    clear_edges();
    test = 1'b1;

    wait_for(PUMP_EN, 1'b0, 4, seen);
    check(seen, "pump_en falls within 3 cycles of TEST");
    check(pull_en === 1'b0, "pull_en still low when pump_en falls");
    check_restart(name);

    wait_for(DONE, 1'b1, 300, seen);
    check(seen, "DONE rises");
    check(cycles(pump_rise_at, done_rise_at) == done_edge,
          $sformatf("DONE rises on edge %0d after pump_en, not %0d", cycles(pump_rise_at, done_rise_at), done_edge));

    repeat (14) @(posedge clk);
    expected = {pass, stuck, count[7:0]};
    check(bits_read == 10, $sformatf("tester read %0d bits", bits_read));
    check(shifted === expected,
          $sformatf("SDO gave pass %b stuck %b count %0d, expected pass %b stuck %b count %0d",
                    shifted[9], shifted[8], shifted[7:0], pass, stuck, count));

    // Hold TEST and check the result stands
    repeat (40) @(posedge clk);
    #1ns;
    check(done === 1'b1 && sdo === 1'b0, "DONE held and SDO low while TEST stays high");
    check(pump_en === 1'b1 && pull_en === 1'b0, "pump left running after the test");
    check(pull_edges == 2 && pump_edges == 2 && done_edges == 1, "no extra edges on pull_en, pump_en or DONE");

    // Drop TEST
    settle();
    test = 1'b0;
    wait_for(DONE, 1'b0, 4, seen);
    check(seen, "DONE falls within 3 cycles of TEST falling");
    repeat (5) @(posedge clk);
    #1ns;
    check(pump_en === 1'b1 && pull_en === 1'b0 && sdo === 1'b0, "pump running and SDO low after TEST falls");
    if (mode == STUCK) pgood = 1'b1;
    end_case(name);
  endtask

  // Main sequence
  initial begin
    bit seen;
    realtime release_at;

    $timeformat(-9, 3, " ns", 12);
    $display("CURB test controller testbench");

    // Reset with the clock stopped
    begin_case("reset with the clock stopped");
    #5ns;
    rst_n = 1'b0;
    watch_unknown = 1'b1;
    #5ns;
    check(!unknown({pull_en, pump_en, done, sdo}), "outputs known with no clock edge");
    check(pull_en === 1'b1 && pump_en === 1'b0 && done === 1'b0 && sdo === 1'b0,
          "reset gives pull_en high, pump_en, DONE and SDO low");
    #200ns;
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #1ns;
    check(pull_en === 1'b1 && pump_en === 1'b0 && done === 1'b0 && sdo === 1'b0,
          "outputs hold with the clock running and TEST and PGOOD unknown");
    end_case("reset with the clock stopped");

    // Reset with the clock running from an unknown state
    begin_case("reset with the clock running");
    check(unknown({free_pull_en, free_pump_en}), "free-running copy starts unknown");
    free_rst_n = 1'b0;
    watch_free = 1'b1;
    #1ns;
    check(free_pull_en === 1'b1 && free_pump_en === 1'b0 && free_done === 1'b0 && free_sdo === 1'b0,
          "reset gives known outputs at once");
    repeat (3) @(posedge free_clk);
    free_test = 1'b0;
    free_pgood = 1'b0;
    #3ns;
    free_rst_n = 1'b1;
    repeat (PULL_CYCLES + 10) @(posedge free_clk);
    #1ns;
    check(free_pull_en === 1'b0 && free_pump_en === 1'b1, "free-running copy starts its pump");
    end_case("reset with the clock running");

    // Power-up sequence
    begin_case("power-up sequence");
    pgood_mode = RISES;
    rise_cycles = 30;
    test = 1'b0;
    pgood = 1'b0;
    settle();
    clear_edges();
    rst_n = 1'b1;
    release_at = $realtime;
    wait_for(PUMP_EN, 1'b1, PULL_CYCLES + 10, seen);
    check(seen, "pump_en rises");
    // The release lands 7 ns before an edge. Two edges pass the synchroniser
    // and the pull ends 64 edges later.
    check(cycles(release_at + 7ns, pull_fall_at) == PULL_CYCLES + 1,
          $sformatf("pull_en falls on edge %0d after the release, not %0d",
                    cycles(release_at + 7ns, pull_fall_at) + 1, PULL_CYCLES + 2));
    check(cycles(pull_fall_at, pump_rise_at) == 1, "pump_en rises one cycle after pull_en falls");
    check(pull_edges == 1 && pump_edges == 1, "one edge each on pull_en and pump_en");
    repeat (50) @(posedge clk);
    #1ns;
    check(done === 1'b0 && sdo === 1'b0 && pump_en === 1'b1, "no test result after power-up");
    end_case("power-up sequence");

    // Counts around the pass limit
    run_test("PGOOD 1 cycle after pump_en", RISES, 0, 1, 1'b1, 1'b0, 3);
    run_test("PGOOD 37 cycles after pump_en", RISES, 36, 37, 1'b1, 1'b0, 39);
    run_test("PGOOD at the pass limit", RISES, PASS_LIMIT - 1, PASS_LIMIT, 1'b1, 1'b0, PASS_LIMIT + 2);
    run_test("PGOOD one cycle late", RISES, PASS_LIMIT, PASS_LIMIT + 1, 1'b0, 1'b0, PASS_LIMIT + 3);
    run_test("PGOOD 254 cycles after pump_en", RISES, 253, 254, 1'b0, 1'b0, 256);
    run_test("PGOOD never rises", NEVER, 0, 255, 1'b0, 1'b0, 257);
    run_test("PGOOD stuck high", STUCK, 0, 0, 1'b0, 1'b1, 1);
    pgood_mode = RISES;

    // TEST dropped during the pull
    begin_case("TEST dropped during the pull");
    rise_cycles = 20;
    settle();
    clear_edges();
    test = 1'b1;
    wait_for(PULL_EN, 1'b1, 5, seen);
    repeat (20) @(posedge clk);
    settle();
    test = 1'b0;
    check_restart("dropped in the pull");
    repeat (PASS_LIMIT) @(posedge clk);
    #1ns;
    check(done_edges == 0 && sdo === 1'b0, "no DONE and SDO low");
    check(pump_en === 1'b1 && pull_en === 1'b0 && pump_edges == 2 && pull_edges == 2, "pump running after one restart");
    end_case("TEST dropped during the pull");

    // TEST dropped while counting
    begin_case("TEST dropped while counting");
    rise_cycles = 80;
    settle();
    clear_edges();
    test = 1'b1;
    wait_for(PUMP_EN, 1'b0, 5, seen);
    check_restart("dropped in the count");
    repeat (30) @(posedge clk);
    settle();
    test = 1'b0;
    repeat (PASS_LIMIT + 20) @(posedge clk);
    #1ns;
    check(done_edges == 0 && sdo === 1'b0, "no DONE and SDO low");
    check(pump_en === 1'b1 && pull_en === 1'b0 && pump_edges == 2 && pull_edges == 2, "pump left running");
    end_case("TEST dropped while counting");

    // TEST dropped while shifting
    begin_case("TEST dropped while shifting");
    rise_cycles = 5;
    settle();
    clear_edges();
    test = 1'b1;
    wait_for(DONE, 1'b1, PULL_CYCLES + 20, seen);
    check(seen, "DONE rises");
    repeat (3) @(posedge clk);
    #3ns;
    test = 1'b0;
    wait_for(DONE, 1'b0, 4, seen);
    check(seen, "DONE falls within 3 cycles of TEST falling");
    #1ns;
    check(sdo === 1'b0, "SDO low once DONE falls");
    repeat (20) @(posedge clk);
    #1ns;
    check(pump_en === 1'b1 && pull_en === 1'b0 && pump_edges == 2 && pull_edges == 2, "pump left running");
    end_case("TEST dropped while shifting");

    // The same part tests again
    run_test("second test after a dropped one", RISES, 12, 13, 1'b1, 1'b0, 15);

    // Reset during the pull with the clock stopped
    begin_case("reset during the pull, clock stopped");
    rise_cycles = 20;
    settle();
    clear_edges();
    test = 1'b1;
    wait_for(PULL_EN, 1'b1, 5, seen);
    repeat (10) @(posedge clk);
    #3ns;
    clock_on = 1'b0;
    #20ns;
    rst_n = 1'b0;
    #1ns;
    check(pull_en === 1'b1 && pump_en === 1'b0 && done === 1'b0 && sdo === 1'b0, "reset outputs at once");
    #500ns;
    check(pull_en === 1'b1 && pump_en === 1'b0, "reset outputs hold with the clock stopped");
    clock_on = 1'b1;
    repeat (5) @(posedge clk);
    settle();
    clear_edges();
    rst_n = 1'b1;
    wait_for(PUMP_EN, 1'b1, PULL_CYCLES + 10, seen);
    check(seen, "pump_en rises after reset");
    repeat (PASS_LIMIT) @(posedge clk);
    #1ns;
    check(pump_edges == 1 && pull_edges == 1 && done_edges == 0,
          "TEST held through reset starts no test");
    end_case("reset during the pull, clock stopped");

    // Reset while counting, clock running
    begin_case("reset while counting");
    test = 1'b0;
    repeat (5) @(posedge clk);
    rise_cycles = 60;
    settle();
    clear_edges();
    test = 1'b1;
    wait_for(PUMP_EN, 1'b0, 5, seen);
    check_restart("reset in the count");
    repeat (20) @(posedge clk);
    #7ns;
    rst_n = 1'b0;
    #1ns;
    check(pull_en === 1'b1 && pump_en === 1'b0 && done === 1'b0 && sdo === 1'b0, "reset outputs at once");
    repeat (10) @(posedge clk);
    settle();
    rst_n = 1'b1;
    wait_for(PUMP_EN, 1'b1, PULL_CYCLES + 10, seen);
    check(seen, "pump_en rises after reset");
    check(cycles(pull_fall_at, pump_rise_at) == 1, "pump_en rises one cycle after pull_en falls");
    end_case("reset while counting");

    // A runt reset that cleared pump_en alone
    // The flop is forced low for 1 ns and keeps that value once released, while the state stays RUN.
    begin_case("pump_en cleared alone in RUN");
    test = 1'b0;
    repeat (5) @(posedge clk);
    settle();
    clear_edges();
    force dut.pump_en = 1'b0;
    #1ns;
    release dut.pump_en;
    wait_for(PULL_EN, 1'b1, 4, seen);
    check(seen, "pull_en rises within 3 cycles");
    wait_for(PUMP_EN, 1'b1, PULL_CYCLES + 6, seen);
    check(seen, "pump_en rises again");
    check(cycles(pull_rise_at, pull_fall_at) == PULL_CYCLES,
          $sformatf("pull_en high %0d cycles, not %0d", cycles(pull_rise_at, pull_fall_at), PULL_CYCLES));
    check(cycles(pull_fall_at, pump_rise_at) == 1, "pump_en rises one cycle after pull_en falls");
    repeat (PASS_LIMIT) @(posedge clk);
    #1ns;
    check(pump_en === 1'b1 && pull_en === 1'b0 && done_edges == 0 && pull_edges == 2,
          "pump left running, with no test result");
    end_case("pump_en cleared alone in RUN");

    // A runt reset that set pull_en alone
    // The pull-up would then fight the running pump until the next reset.
    begin_case("pull_en set alone in RUN");
    repeat (5) @(posedge clk);
    settle();
    clear_edges();
    force dut.pull_en = 1'b1;
    #1ns;
    release dut.pull_en;
    wait_for(PUMP_EN, 1'b0, 4, seen);
    check(seen, "pump_en falls within 3 cycles");
    wait_for(PUMP_EN, 1'b1, PULL_CYCLES + 6, seen);
    check(seen, "pump_en rises again");
    check(pull_en === 1'b0, "pull_en low once the pump runs again");
    check(cycles(pull_fall_at, pump_rise_at) == 1, "pump_en rises one cycle after pull_en falls");
    repeat (PASS_LIMIT) @(posedge clk);
    #1ns;
    check(pump_en === 1'b1 && pull_en === 1'b0 && done_edges == 0,
          "pump left running, with no test result");
    end_case("pull_en set alone in RUN");

    // A runt reset that cleared pump_en on the edge that saw TEST
    // The sequencer leaves RUN through the new branch, which must keep the test.
    begin_case("pump_en cleared as TEST is seen");
    pgood_mode = RISES;
    rise_cycles = 45;
    settle();
    clear_edges();
    test = 1'b1;
    wait (dut.test_seen === 1'b1);
    #1ns;
    force dut.pump_en = 1'b0;
    #1ns;
    release dut.pump_en;
    wait_for(DONE, 1'b1, 3 + PULL_CYCLES + 4 + 300, seen);
    check(seen, "DONE rises, so the test still gives its result");
    settle();
    test = 1'b0;
    wait_for(DONE, 1'b0, 4, seen);
    check(seen, "DONE falls within 3 cycles of TEST falling");
    repeat (5) @(posedge clk);
    #1ns;
    check(pump_en === 1'b1 && pull_en === 1'b0, "pump running after the test");
    end_case("pump_en cleared as TEST is seen");

    // A fresh TEST edge after reset
    test = 1'b0;
    repeat (5) @(posedge clk);
    run_test("test after reset", RISES, 45, 46, 1'b1, 1'b0, 48);

    // Unknown outputs anywhere after reset
    begin_case("no unknown output after reset");
    check(unknowns == 0, $sformatf("%0d unknown output values seen", unknowns));
    end_case("no unknown output after reset");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Stop a hung run
  initial begin
    #2ms;
    $display("FAIL testbench timed out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
