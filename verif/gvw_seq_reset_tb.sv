`timescale 1ns / 1ps

module gvw_seq_reset_tb;

  localparam int PERIOD       = 1000;  // ns, 1 MHz
  localparam int SAMPLE_NS    = 100;
  localparam int SAMPLE_COUNT = 1200;  // 120 us

  // REF_OK starts unknown and is driven low by a nonblocking assignment at
  // time 0, so the fall reaches both instances after their processes have started.
  logic REF_OK;
  logic ST = 1'b0;

  initial REF_OK <= 1'b0;

  // CLOCKS
  // One instance is clocked from time 0, the other only from 20 us, after REF_OK rises.
  logic clock_running = 1'b0;
  logic clock_late    = 1'b0;
  logic late_on       = 1'b0;

  always #(PERIOD / 2) clock_running = !clock_running;
  always #(PERIOD / 2) clock_late = late_on ? !clock_late : 1'b0;

  // INSTANCES
  // Each comparator reads low on the low test tap only, so a test can pass.
  wire [5:0] running_out, late_out;  // {TEST_EN, TEST_SEL, TEST_HOLD, ATB_EN, PASS, FAIL}
  wire       running_cmp = !(running_out[5] && !running_out[4]);
  wire       late_cmp    = !(late_out[5] && !late_out[4]);

  gvw_seq running (
    .CLK      (clock_running),
    .REF_OK   (REF_OK),
    .ST       (ST),
    .CMP_OK   (running_cmp),
    .TEST_EN  (running_out[5]),
    .TEST_SEL (running_out[4]),
    .TEST_HOLD(running_out[3]),
    .ATB_EN   (running_out[2]),
    .PASS     (running_out[1]),
    .FAIL     (running_out[0])
  );

  gvw_seq late (
    .CLK      (clock_late),
    .REF_OK   (REF_OK),
    .ST       (ST),
    .CMP_OK   (late_cmp),
    .TEST_EN  (late_out[5]),
    .TEST_SEL (late_out[4]),
    .TEST_HOLD(late_out[3]),
    .ATB_EN   (late_out[2]),
    .PASS     (late_out[1]),
    .FAIL     (late_out[0])
  );

  // SAMPLING
  // Samples fall 50 ns off every clock edge, from the first one after time 0.
  int samples  = 0;
  int unknowns = 0;

  function automatic int unknown_bits(logic [5:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  initial begin
    #(SAMPLE_NS / 2);
    repeat (SAMPLE_COUNT) begin
      unknowns += unknown_bits(running_out) + unknown_bits(late_out);
      samples  += 12;
      #SAMPLE_NS;
    end
  end

  // SEQUENCE
  initial begin
    #(10 * PERIOD + 100);
    REF_OK = 1'b1;           // 10.1 us, the late clock still stopped
    #(10 * PERIOD);
    late_on = 1'b1;          // 20.1 us
    #(20 * PERIOD);
    ST = 1'b1;               // 40.1 us, a test on both
    #(40 * PERIOD);
    ST = 1'b0;
    #(40 * PERIOD);
    if (samples != 12 * SAMPLE_COUNT)
      $fatal(1, "%0d output samples taken, %0d expected", samples, 12 * SAMPLE_COUNT);
    if (running_out[1] !== 1'b1 || late_out[1] !== 1'b1)
      $fatal(1, "the test after reset did not reach PASS on both instances");
    $display("unknown_outputs = %0d", unknowns);
    $display("output_samples = %0d", samples);
    $display("gvw_seq_reset_tb: end");
    $finish;
  end

endmodule
