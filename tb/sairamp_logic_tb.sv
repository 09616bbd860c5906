// Self-checking testbench of sairamp_logic with a behavioural comparator.
`timescale 1ns / 1ps

module sairamp_logic_tb;

  // CLOCK AND DUT
  localparam real PERIOD = 40.0;
  localparam real OTA_TERM = 6.0;   // counts by which the comparator sees the crossing late
  localparam int  FINE_CLOCKS = 8;  // rst_ctia falls this many clocks before count 0

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       tm = 1'b0;
  logic       tsel = 1'b0;
  logic       cmp = 1'b0;
  logic [8:0] code;
  logic       done, ovr, rst_ctia, rst_fine, hold, bias_en, bridge_in, test_en, test_level, dis_in, cmp_en;

  always #(PERIOD / 2) clk = !clk;

  sairamp_logic dut (.*);

  // COMPARATOR MODEL
  // A decision at edge k counts the OTA term, so it is high once k >= crossing + OTA_TERM.
  // Before edge 150 the output sits near the threshold and may be random.
  int  edge_index = 0;
  int  count0_edge = 1 << 30;
  real crossing = 1.0e9;
  bit  high_at_150 = 1'b0;
  bit  noisy = 1'b0;

  function automatic bit decide(int k);
    if (k < 150)
      return noisy ? 1'($urandom % 2) : 1'b0;
    if (k < 150 + OTA_TERM && high_at_150)
      return 1'b1;
    return real'(k) >= crossing + OTA_TERM;
  endfunction

  always @(posedge clk) begin
    edge_index <= edge_index + 1;
    #3 cmp = decide(edge_index - count0_edge);
  end

  // CHECKS
  int failures = 0;
  int unknown_outputs = 0;
  bit last_ovr = 1'b0;

  task automatic fail(string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %t: %s", $realtime, what);
  endtask

  task automatic check(string phase, logic [8:0] code_exp, bit done_exp, bit ovr_exp, bit rst_ctia_exp,
                       bit rst_fine_exp, bit hold_exp, bit bias_en_exp, bit bridge_in_exp, bit test_en_exp,
                       bit test_level_exp, bit dis_in_exp);
    logic [19:0] seen, expected;
    seen = {code, done, ovr, rst_ctia, rst_fine, hold, bias_en, bridge_in, test_en, test_level, dis_in};
    expected = {code_exp, done_exp, ovr_exp, rst_ctia_exp, rst_fine_exp, hold_exp, bias_en_exp, bridge_in_exp,
                test_en_exp, test_level_exp, dis_in_exp};
    if (seen !== expected)
      fail($sformatf("%s: outputs %b, expected %b", phase, seen, expected));
  endtask

  task automatic check_idle(string phase);
    // Icarus 13 misreports $isunknown inside nested automatic tasks, so the XOR reduction is used.
    if ((^{code, done, ovr, rst_ctia, rst_fine, hold, bias_en, bridge_in, test_en, test_level, dis_in,
           cmp_en}) === 1'bx)
      unknown_outputs++;
    check(phase, 9'd0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  // COMPARATOR CLOCK ENABLE
  // cmp_en must follow dis_in half a clock later, so it never changes while the clock is high.
  always @(negedge clk) begin
    #5;
    if (rst_n === 1'b1 && cmp_en !== dis_in)
      fail($sformatf("cmp_en %b after the falling edge, dis_in %b", cmp_en, dis_in));
  end

  logic cmp_en_at_rise;

  always @(posedge clk) begin
    cmp_en_at_rise = cmp_en;
    #15;
    if (rst_n === 1'b1 && cmp_en !== cmp_en_at_rise)
      fail("cmp_en changed while the clock was high");
  end

  // RESET SWITCHES
  // The coarse and fine reset switches must never be closed together.
  always @(negedge clk)
    if (rst_n === 1'b1 && rst_ctia === 1'b1 && rst_fine === 1'b1)
      fail("rst_ctia and rst_fine both high");

  // CONVERSION
  // Runs one conversion and checks every output after every rising edge. start_cycles holds start
  // as a level, and late_start pulses it again at that edge. toggle_pins inverts tm and tsel after
  // every edge from the start on, and flip_at inverts them once at that edge and leaves them.
  task automatic convert(real crossing_clocks, bit test_mode, bit level = 1'b0, bit glitch = 1'b0,
                         bit noise = 1'b0, int start_cycles = 1, int late_start = -1, bit toggle_pins = 1'b0,
                         int flip_at = -1);
    int  reset_clocks, start_edge, deciding_edge, trip_edge, last_edge, e, c;
    int  code_exp;
    bit  ovr_exp;

    @(negedge clk);
    crossing = crossing_clocks;
    high_at_150 = glitch;
    noisy = noise;
    tm = test_mode;
    tsel = level;
    start = 1'b1;
    start_edge = edge_index + 1;
    reset_clocks = last_ovr ? 125 : 25;
    count0_edge = start_edge + reset_clocks;

    // ideal transfer, clipped to 150 and 400
    if (crossing_clocks <= 150.0)
      code_exp = 150;
    else if (crossing_clocks > 399.0)
      code_exp = 400;
    else
      code_exp = int'($ceil(crossing_clocks));
    ovr_exp = crossing_clocks > 399.0;

    // The first valid decision is at edge 150 + OTA_TERM, the last at edge 399 + OTA_TERM, and the trip
    // or the overrange is taken on the edge after it.
    deciding_edge = int'($ceil(crossing_clocks + OTA_TERM));
    if (deciding_edge < 150 + int'(OTA_TERM))
      deciding_edge = 150 + int'(OTA_TERM);
    trip_edge = reset_clocks + (ovr_exp ? 400 + int'(OTA_TERM) : deciding_edge + 1);
    last_edge = trip_edge > reset_clocks + 163 ? trip_edge + 8 : reset_clocks + 171;

    for (e = 0; e <= last_edge; e++) begin
      @(negedge clk);
      if (e + 1 >= start_cycles)
        start = 1'b0;
      if (e + 1 == late_start)
        start = 1'b1;
      if (toggle_pins || e == flip_at) begin
        tm = !tm;
        tsel = !tsel;
      end

      c = e - reset_clocks;
      check($sformatf("crossing %0.3f edge %0d", crossing_clocks, e),
            e >= trip_edge ? 9'(code_exp) : 9'd0,
            e >= trip_edge,
            e >= trip_edge && ovr_exp,
            !(c >= -FINE_CLOCKS && e < trip_edge),
            c >= -FINE_CLOCKS + 1 && c < 0,
            !(c >= 150 && e < trip_edge),
            c < 163,
            !test_mode && c >= 0 && c < 150,
            test_mode && c >= 0 && c < 150,
            level,
            c >= 150 && e < trip_edge);
    end

    start = 1'b0;
    tm = 1'b0;
    last_ovr = ovr_exp;
    count0_edge = 1 << 30;
  endtask

  task automatic apply_reset();
    @(negedge clk);
    #7 rst_n = 1'b0;
    #1 check_idle("asynchronous reset");
    repeat (3) @(negedge clk);
    check_idle("held in reset");
    rst_n = 1'b1;
    last_ovr = 1'b0;
    repeat (2) @(negedge clk);
    check_idle("idle after reset");
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 0, " ns", 10);
    rst_n = 1'b0;
    #1 check_idle("reset at power-up");
    repeat (3) @(negedge clk);
    check_idle("held in reset");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check_idle("idle after reset");

    // zero, negative and small inputs
    convert(150.0, 1'b0);
    convert(120.0, 1'b0, .noise(1'b1));
    convert(-400.0, 1'b1, .noise(1'b1));
    convert(150.0, 1'b0, .glitch(1'b1));
    convert(149.0, 1'b0);
    convert(150.5, 1'b0);
    convert(151.01, 1'b0);

    // decision at edge 150 is ignored
    convert(300.0, 1'b0, .glitch(1'b1), .noise(1'b1));

    // the counts for the OTA term, pinned on both sides of a whole count
    convert(263.0, 1'b0);
    convert(263.001, 1'b0);
    convert(262.999, 1'b1, .level(1'b1));

    // mid scale, both modes and both test levels
    convert(263.4, 1'b1);
    convert(275.0, 1'b1, .level(1'b1));
    convert(275.0, 1'b0, .toggle_pins(1'b1));

    // tm and tsel changed during a conversion act on the next one
    convert(213.0, 1'b1, .level(1'b0), .toggle_pins(1'b1));
    convert(339.0, 1'b1, .level(1'b1), .flip_at(100));
    convert(213.0, 1'b1, .level(1'b0), .flip_at(20));
    convert(339.0, 1'b0, .level(1'b1), .flip_at(300));

    // top of the range and overrange
    convert(398.0, 1'b0);
    convert(398.5, 1'b0);
    convert(399.0, 1'b0);
    convert(399.5, 1'b0);
    convert(200.2, 1'b0);
    convert(1000.0, 1'b1, .level(1'b1));
    convert(151.0, 1'b1);
    convert(151.0, 1'b0);

    // start as a level, and start while busy
    convert(222.2, 1'b0, .start_cycles(3));
    convert(333.3, 1'b0, .late_start(60));
    convert(180.0, 1'b1, .late_start(200));
    convert(160.0, 1'b0, .late_start(10));

    // reset clears an overrange and the test level, and aborts a conversion
    convert(450.0, 1'b0, .level(1'b1));
    apply_reset();
    convert(250.0, 1'b0);
    @(negedge clk);
    tsel = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (100) @(negedge clk);
    apply_reset();
    convert(350.7, 1'b1);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
