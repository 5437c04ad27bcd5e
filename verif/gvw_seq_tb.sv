`timescale 1ns / 1ps

module gvw_seq_tb;

  localparam int PERIOD      = 1000;  // ns, 1 MHz
  localparam int TIME_LIMIT  = 20000; // microseconds before the bench gives up
  localparam int SEED        = 32'h6d2b79f5;
  localparam int RANDOM_RUNS = 40;
  localparam int SHOWN       = 20;    // mismatches printed in full

  logic CLK    = 1'b0;
  logic REF_OK = 1'b0;
  logic ST     = 1'b0;
  logic CMP_OK;
  logic clock_on = 1'b1;

  logic TEST_EN, TEST_SEL, TEST_HOLD, ATB_EN, PASS, FAIL;

  gvw_seq dut (
    .CLK      (CLK),
    .REF_OK   (REF_OK),
    .ST       (ST),
    .CMP_OK   (CMP_OK),
    .TEST_EN  (TEST_EN),
    .TEST_SEL (TEST_SEL),
    .TEST_HOLD(TEST_HOLD),
    .ATB_EN   (ATB_EN),
    .PASS     (PASS),
    .FAIL     (FAIL)
  );

  // CLOCK
  // Inputs move 100 ns after a fall of CLK, or whole microseconds later while
  // CLK is stopped, so none changes on a rise.
  always #(PERIOD / 2) CLK = clock_on ? !CLK : 1'b0;

  int edges = 0;
  always @(posedge CLK) edges++;

  // COMPARATOR
  // CMP_OK reads low on the low test tap and high on the high tap or the trim
  // tap, 300 ns after the tap moves, unless a fault or a brown-out overrides it.
  typedef enum int { GOOD, STUCK_LOW, STUCK_HIGH } comparator_t;
  comparator_t comparator  = GOOD;
  logic        supply_good = 1'b1;

  always @(TEST_EN, TEST_SEL, comparator, supply_good) begin
    #300;
    case (comparator)
      STUCK_LOW:  CMP_OK = 1'b0;
      STUCK_HIGH: CMP_OK = 1'b1;
      default:    CMP_OK = supply_good && !(TEST_EN && !TEST_SEL);
    endcase
  end

  initial CMP_OK = 1'b1;

  // REFERENCE MODEL
  // step counts CLK rises from the one on which the sequencer takes a request
  // (step 0). Requests are read two rises after the ST sample, and ST counts as
  // high until the sequencer has sampled it after reset.
  int         ready;            // rises seen with REF_OK high, up to 2
  logic [2:0] st_at;            // ST at the last three rises, newest in bit 0
  logic [1:0] cmp_at;
  int         step;             // -1 while idle
  int         release_step;     // step on which ATB_EN falls, -1 before
  logic       low_right, high_right;
  logic       model_en, model_sel, model_hold, model_atb, model_pass, model_fail;

  task automatic model_clear();
    ready        = 0;
    st_at        = 3'b111;
    cmp_at       = 2'b00;
    step         = -1;
    release_step = -1;
    low_right    = 1'b0;
    high_right   = 1'b0;
    {model_en, model_sel, model_hold, model_atb, model_pass, model_fail} = '0;
  endtask

  always @(posedge CLK or negedge REF_OK)
    if (!REF_OK) model_clear();
    else if (ready < 2) ready++;
    else begin
      logic st_seen, st_rise, cmp_seen;
      st_seen  = st_at[1];
      st_rise  = st_at[1] && !st_at[2];
      cmp_seen = cmp_at[1];

      if (step < 0) begin
        if (st_rise) begin
          step         = 0;
          release_step = -1;
          model_pass   = 1'b0;
          model_fail   = 1'b0;
        end
      end else
        step++;

      if (step >= 0) begin
        if (step == 8)  low_right  = !cmp_seen;
        if (step == 16) high_right = cmp_seen;
        if (step == 24) begin
          model_pass = low_right && high_right;
          model_fail = !model_pass;
        end
        if (step >= 25 && release_step < 0 && !st_seen) release_step = step;

        model_hold = release_step < 0 || step < release_step + 2;
        model_en   = step >= 1 && step <= 16;
        model_sel  = step >= 9 && step <= 16;
        model_atb  = step >= 17 && (step <= 24 || release_step < 0);

        if (release_step >= 0 && step == release_step + 2) step = -1;
      end

      st_at  = {st_at[1:0], ST};
      cmp_at = {cmp_at[0], CMP_OK};
    end

  initial model_clear();

  // SCORING
  int checks   = 0;
  int failures = 0;

  function automatic void check(logic good, string what);
    checks++;
    if (good !== 1'b1) begin
      failures++;
      $display("check failed at %0t: %s", $time, what);
    end
  endfunction

  function automatic string outputs_text(logic [5:0] value);
    return $sformatf("TEST_EN %b TEST_SEL %b TEST_HOLD %b ATB_EN %b PASS %b FAIL %b",
                     value[5], value[4], value[3], value[2], value[1], value[0]);
  endfunction

  function automatic void compare(string where);
    logic [5:0] seen, wanted;
    seen   = {TEST_EN, TEST_SEL, TEST_HOLD, ATB_EN, PASS, FAIL};
    wanted = {model_en, model_sel, model_hold, model_atb, model_pass, model_fail};
    checks++;
    if (seen !== wanted) begin
      failures++;
      if (failures <= SHOWN)
        $display("model mismatch at %0t (%s, step %0d): %s, model %s",
                 $time, where, step, outputs_text(seen), outputs_text(wanted));
    end
  endfunction

  // Every settled cycle is compared with the model.
  always @(negedge CLK) compare("cycle");

  // INVARIANTS
  // Sampled at each fall of CLK, where every output has settled.
  int overlap_cycles  = 0;
  int unheld_cycles   = 0;
  int both_results    = 0;

  always @(negedge CLK) begin
    if (ATB_EN && TEST_EN) overlap_cycles++;
    if ((TEST_EN || ATB_EN) && !TEST_HOLD) unheld_cycles++;
    if (PASS && FAIL) both_results++;
  end

  // EVENT TIMES
  // Each holds the CLK rise count at the output's last edge.
  int st_rise_edge, pass_rise_edge;
  int hold_rise_edge, hold_fall_edge, atb_rise_edge, atb_fall_edge, en_fall_edge;
  int hold_rises = 0;
  int tests = 0, passes = 0, fails = 0;

  always @(posedge ST)        st_rise_edge   = edges;
  always @(posedge PASS)      begin pass_rise_edge = edges; passes++; end
  always @(posedge FAIL)      fails++;
  always @(posedge TEST_HOLD) begin hold_rise_edge = edges; hold_rises++; tests++; end
  always @(negedge TEST_HOLD) hold_fall_edge = edges;
  always @(posedge ATB_EN)    atb_rise_edge  = edges;
  always @(negedge ATB_EN)    atb_fall_edge  = edges;
  always @(negedge TEST_EN)   en_fall_edge   = edges;

  // WATCHDOG
  initial begin
    repeat (TIME_LIMIT) #PERIOD;
    $fatal(1, "time-out: %0d us without reaching the end", TIME_LIMIT);
  end

  // STIMULUS HELPERS
  task automatic cycles(int count);
    repeat (count) @(negedge CLK);
    #100;
  endtask

  task automatic wait_idle();
    int limit = 400;
    while ((TEST_HOLD || ATB_EN) && limit > 0) begin
      cycles(1);
      limit--;
    end
    check(!TEST_HOLD && !ATB_EN, "sequencer back to idle");
  endtask

  // Raises ST and holds it for `high` cycles, then waits for the end.
  task automatic run_test(int high);
    ST = 1'b1;
    cycles(high);
    ST = 1'b0;
    wait_idle();
    cycles(3);
  endtask

  // The outputs are checked 1 ns after the fall, with no rise between.
  task automatic drop_ref_ok(string what);
    int rises_before = edges;
    REF_OK = 1'b0;
    #1;
    compare(what);
    check(edges == rises_before && {TEST_EN, TEST_SEL, TEST_HOLD, ATB_EN, PASS, FAIL} === 6'b0,
          {what, ": every output low at once"});
  endtask

  task automatic raise_ref_ok();
    REF_OK = 1'b1;
    cycles(4);
  endtask

  task automatic hold_clock(int microseconds, string what);
    logic [5:0] frozen;
    clock_on = 1'b0;
    #PERIOD;
    frozen = {TEST_EN, TEST_SEL, TEST_HOLD, ATB_EN, PASS, FAIL};
    repeat (microseconds) begin
      #PERIOD;
      compare(what);
      check({TEST_EN, TEST_SEL, TEST_HOLD, ATB_EN, PASS, FAIL} === frozen,
            {what, ": outputs hold"});
    end
    check(TEST_HOLD === 1'b1, {what, ": TEST_HOLD high"});
  endtask

  task automatic restart_clock();
    clock_on = 1'b1;
    cycles(1);
  endtask

  // RANDOM STIMULUS
  logic [31:0] lfsr = SEED;

  function automatic int draw(int span);
    lfsr ^= lfsr << 13;
    lfsr ^= lfsr >> 17;
    lfsr ^= lfsr << 5;
    return int'(lfsr % span);
  endfunction

  // CASES
  initial begin
    $timeformat(-9, 0, " ns", 12);
    $display("gvw_seq_tb: seed %0d", SEED);

    // Power-up with the supply good
    cycles(5);
    check({TEST_EN, TEST_SEL, TEST_HOLD, ATB_EN, PASS, FAIL} === 6'b0, "outputs low in reset");
    raise_ref_ok();
    cycles(10);
    check({TEST_EN, TEST_SEL, TEST_HOLD, ATB_EN, PASS, FAIL} === 6'b0, "outputs low after reset");

    // Passing test
    ST = 1'b1;
    cycles(40);
    check(PASS === 1'b1 && FAIL === 1'b0, "pass: PASS high, FAIL low");
    check(pass_rise_edge - st_rise_edge <= 64, "pass: PASS within 64 cycles of ST");
    $display("pass_cycles = %0d", pass_rise_edge - st_rise_edge);
    check(hold_rise_edge - st_rise_edge <= 3, "pass: TEST_HOLD rises once ST is synchronised");
    check(atb_rise_edge == en_fall_edge, "pass: ATB_EN rises on the edge TEST_EN falls");
    check(pass_rise_edge - atb_rise_edge == 7, "pass: result on the eighth cycle of ATB_EN");
    ST = 1'b0;
    wait_idle();
    check(hold_fall_edge - atb_fall_edge == 2, "pass: TEST_HOLD falls 2 cycles after ATB_EN");
    check(PASS === 1'b1 && FAIL === 1'b0, "pass: PASS holds after the test");
    cycles(5);

    // CMP_OK stuck low, a second test after a pass
    comparator = STUCK_LOW;
    ST = 1'b1;
    @(posedge TEST_HOLD);
    #100;
    check(PASS === 1'b0 && FAIL === 1'b0, "second test: result cleared at the start");
    cycles(40);
    ST = 1'b0;
    wait_idle();
    check(FAIL === 1'b1 && PASS === 1'b0, "stuck low: FAIL");
    cycles(5);

    // CMP_OK stuck high
    comparator = STUCK_HIGH;
    ST = 1'b1;
    @(posedge TEST_HOLD);
    #100;
    check(PASS === 1'b0 && FAIL === 1'b0, "test after a fail: result cleared at the start");
    cycles(40);
    ST = 1'b0;
    wait_idle();
    check(FAIL === 1'b1 && PASS === 1'b0, "stuck high: FAIL");
    cycles(5);

    // Brown-out on the high step, the supply back after the result
    comparator = GOOD;
    ST = 1'b1;
    @(posedge TEST_SEL);
    cycles(3);
    supply_good = 1'b0;
    cycles(20);
    supply_good = 1'b1;
    cycles(5);
    check(FAIL === 1'b1 && PASS === 1'b0, "CMP_OK falls on the high step: FAIL");
    ST = 1'b0;
    wait_idle();
    cycles(5);

    // ST dropped early
    ST = 1'b1;
    cycles(3);
    ST = 1'b0;
    @(negedge TEST_HOLD);
    cycles(1);
    check(PASS === 1'b1 && FAIL === 1'b0, "ST dropped early: PASS");
    check(atb_fall_edge - atb_rise_edge == 8, "ST dropped early: ATB_EN high 8 cycles");
    check(atb_fall_edge - pass_rise_edge == 1, "ST dropped early: ATB_EN falls after the result");
    check(hold_fall_edge - atb_fall_edge == 2, "ST dropped early: TEST_HOLD falls 2 cycles after ATB_EN");
    cycles(5);

    // ST held long after the result
    ST = 1'b1;
    cycles(200);
    check(ATB_EN === 1'b1 && TEST_HOLD === 1'b1 && PASS === 1'b1, "ST held: ATB_EN and TEST_HOLD high");
    check(TEST_EN === 1'b0, "ST held: TEST_EN low");
    ST = 1'b0;
    wait_idle();
    check(hold_fall_edge - atb_fall_edge == 2, "ST held: TEST_HOLD falls 2 cycles after ATB_EN");
    check(atb_fall_edge - st_rise_edge > 200, "ST held: ATB_EN falls only after ST");
    cycles(5);

    // REF_OK falls on the low step
    ST = 1'b1;
    @(posedge TEST_EN);
    cycles(3);
    drop_ref_ok("REF_OK falls on the low step");
    cycles(3);
    raise_ref_ok();
    ST = 1'b0;
    cycles(5);

    // REF_OK falls with ATB_EN and PASS high, ST still high as REF_OK rises
    ST = 1'b1;
    cycles(50);
    check(PASS === 1'b1 && ATB_EN === 1'b1, "ATB held with PASS before REF_OK falls");
    drop_ref_ok("REF_OK falls with ATB_EN and PASS high");
    cycles(3);
    hold_rises = 0;
    raise_ref_ok();
    cycles(60);
    check(hold_rises == 0 && TEST_HOLD === 1'b0, "ST high as REF_OK rises: no test");
    ST = 1'b0;
    cycles(5);
    check(TEST_HOLD === 1'b0, "ST falls after reset: no test");
    run_test(40);
    check(PASS === 1'b1 && hold_rises == 1, "new rise of ST after reset: one test, PASS");

    // CLK stopped on the low step, then restarted
    ST = 1'b1;
    @(posedge TEST_EN);
    cycles(2);
    hold_clock(50, "CLK stopped on the low step");
    restart_clock();
    cycles(40);
    check(PASS === 1'b1, "CLK restarted: the test ends with PASS");
    ST = 1'b0;
    wait_idle();
    cycles(5);

    // CLK stopped on the high step, then REF_OK falls with no clock
    ST = 1'b1;
    @(posedge TEST_SEL);
    cycles(2);
    hold_clock(100, "CLK stopped on the high step");
    drop_ref_ok("REF_OK falls with CLK stopped");
    #(10 * PERIOD);
    compare("CLK stopped, REF_OK low");
    ST = 1'b0;
    restart_clock();
    raise_ref_ok();
    run_test(40);
    check(PASS === 1'b1, "after CLK and REF_OK return: PASS");

    // Random requests, comparator faults, brown-outs, resets and clock stops
    repeat (RANDOM_RUNS) begin
      int kind;
      kind = draw(10);
      comparator = kind == 0 ? STUCK_LOW : kind == 1 ? STUCK_HIGH : GOOD;
      ST = 1'b1;
      if (kind == 2) begin
        cycles(3 + draw(30));
        supply_good = 1'b0;
        cycles(1 + draw(10));
        supply_good = 1'b1;
      end else if (kind == 3) begin
        cycles(1 + draw(40));
        REF_OK = 1'b0;
        cycles(1 + draw(3));
        REF_OK = 1'b1;
      end else if (kind == 4) begin
        cycles(1 + draw(30));
        clock_on = 1'b0;
        repeat (1 + draw(20)) #PERIOD;
        clock_on = 1'b1;
      end
      cycles(1 + draw(60));
      ST = 1'b0;
      cycles(1 + draw(40));
      ST = 1'b1;
      cycles(1 + draw(3));
      ST = 1'b0;
      wait_idle();
      cycles(4 + draw(8));
    end
    comparator = GOOD;
    cycles(5);

    // Whole-run invariants
    check(overlap_cycles == 0, "ATB_EN never high with TEST_EN");
    check(unheld_cycles == 0, "TEST_HOLD high whenever TEST_EN or ATB_EN is");
    check(both_results == 0, "PASS and FAIL never both high");

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("gvw_seq_tb: %0d tests, %0d ended in PASS and %0d in FAIL", tests, passes, fails);
    $display("gvw_seq_tb: end after %0d CLK rises", edges);
    $finish;
  end

endmodule
