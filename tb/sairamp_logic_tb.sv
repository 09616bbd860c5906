// Self-checking testbench of sairamp_logic around a behavioural model of the channel.
`timescale 1ns / 1ps

module sairamp_logic_tb;

  // CLOCK AND DUT
  localparam real PERIOD = 40.0;
  localparam int  FINE_CLOCKS = 8;    // rst_ctia falls this many clocks before count 0
  localparam int  HOLD_CLOCKS = 3;    // hold_fine rises this many clocks before count 0 and falls after it
  localparam int  BIAS_CLOCKS = 163;  // followers on until count 162

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       tm = 1'b0;
  logic       tsel = 1'b0;
  logic       cmp = 1'b0;
  logic [8:0] code;
  logic       done, ovr, rst_ctia, rst_fine, hold, hold_fine, bias_en, bridge_in, test_en, test_level, dis_in, cmp_en,
              valid;

  always #(PERIOD / 2) clk = !clk;

  sairamp_logic dut (.*);

  // CHANNEL MODEL
  // The input node integrates I_in from count 0 to 150 and the discharge current ramps it back, so the
  // output crosses the threshold 150 (1 + I_in / I_dis) clocks after count 0.
  localparam real I_DIS = 300.0;        // nA
  localparam real I_TEST_LOW = 125.0;   // I_ref / 8
  localparam real I_TEST_HIGH = 375.0;  // 3 I_ref / 8
  localparam real RAMP_CLOCKS = 150.0;
  localparam int  DELAY_COUNTS = 7;     // the OTA term, the preamplifier's lag and its offset

  function automatic real input_current(real bridge_na, bit test_mode, bit level);
    if (!test_mode)
      return bridge_na;
    return level ? I_TEST_HIGH : I_TEST_LOW;
  endfunction

  function automatic real crossing_clocks(real current_na);
    return RAMP_CLOCKS * (1.0 + current_na / I_DIS);
  endfunction

  // ideal transfer, clipped to 150 and 400
  function automatic int ideal_code(real crossing_at);
    if (crossing_at <= 150.0)
      return 150;
    if (crossing_at > 400.0)
      return 400;
    return int'($ceil(crossing_at));
  endfunction

  // COMPARATOR
  // The clocked comparator decides 3 ns after each rising edge. From edge 150 on it is high once the
  // crossing lies DELAY_COUNTS or more counts behind the edge. Before edge 150 its input sits near the
  // threshold, so it decides at random there. With glitch it also reads high at edges 150 to 156, as
  // the preamplifier does while it still holds the forward ramp's input.
  int     edge_index = 0;
  int     count0_edge = 1 << 30;
  real    crossing = 1.0e9;
  bit     glitch = 1'b0;
  integer seed = 1;

  function automatic bit decide(int k);
    integer draw;
    if (k < 150) begin
      draw = $random(seed);
      return draw[16];
    end
    if (glitch && k < 150 + DELAY_COUNTS)
      return 1'b1;
    return real'(k - DELAY_COUNTS) >= crossing;
  endfunction

  always @(posedge clk) begin
    edge_index <= edge_index + 1;
    #3 cmp = decide(edge_index - count0_edge);
  end

  // CHECKS
  int         failures = 0;
  int         checks = 0;
  int         conversions = 0;
  logic [8:0] held_code = '0;  // the last result, as the output register must hold it
  bit         held_ovr = 1'b0;

  task automatic fail(string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %t: %s", $realtime, what);
  endtask

  task automatic check(string where, logic [8:0] code_exp, bit done_exp, bit ovr_exp, bit valid_exp,
                       bit rst_ctia_exp, bit rst_fine_exp, bit hold_exp, bit hold_fine_exp, bit bias_en_exp,
                       bit bridge_in_exp, bit test_en_exp, bit test_level_exp, bit dis_in_exp);
    logic [21:0] seen, expected;
    seen = {code, done, ovr, valid, rst_ctia, rst_fine, hold, hold_fine, bias_en, bridge_in, test_en, test_level,
            dis_in};
    expected = {code_exp, done_exp, ovr_exp, valid_exp, rst_ctia_exp, rst_fine_exp, hold_exp, hold_fine_exp,
                bias_en_exp, bridge_in_exp, test_en_exp, test_level_exp, dis_in_exp};
    checks++;
    if (seen !== expected)
      fail($sformatf("%s: outputs %b, expected %b", where, seen, expected));
  endtask

  task automatic check_idle(string where);
    check(where, 9'd0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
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
  // The coarse and fine reset switches must never be closed together, and ctiaout must never be on
  // vhold while S_rst is closed or S_hold open.
  always @(negedge clk) begin
    if (rst_n === 1'b1 && rst_ctia === 1'b1 && rst_fine === 1'b1)
      fail("rst_ctia and rst_fine both high");
    if (rst_n === 1'b1 && hold_fine === 1'b1 && (rst_ctia !== 1'b0 || hold !== 1'b1))
      fail("hold_fine high with rst_ctia high or hold low");
  end

  // HELD RESULT AND VALID STROBE
  // Watched at every falling edge, also between conversions: code and ovr change only with valid or
  // in reset, valid lasts one clock, and every valid pulse belongs to a finished conversion.
  logic [9:0] result_before = 'x;
  logic       valid_before = 1'b0;
  bit         reset_seen = 1'b1;
  int         valid_pulses = 0;

  always @(rst_n)
    if (rst_n !== 1'b1)
      reset_seen = 1'b1;

  always @(negedge clk) begin
    if (!reset_seen && {code, ovr} !== result_before && valid !== 1'b1)
      fail($sformatf("code and ovr changed to %0d, %b without valid", code, ovr));
    if (valid === 1'b1 && valid_before === 1'b1)
      fail("valid high for more than one clock");
    if (valid === 1'b1 && valid_before !== 1'b1)
      valid_pulses++;
    result_before = {code, ovr};
    valid_before = valid;
    reset_seen = rst_n !== 1'b1;
  end

  // RESET
  task automatic apply_reset();
    @(negedge clk);
    #7 rst_n = 1'b0;
    #1 check_idle("asynchronous reset");
    repeat (3) @(negedge clk);
    check_idle("held in reset");
    rst_n = 1'b1;
    held_code = '0;
    held_ovr = 1'b0;
    repeat (2) @(negedge clk);
    check_idle("idle after reset");
  endtask

  // CONVERSION
  // Runs one conversion of a bridge current in nA, or of the test source when test_mode is set, and
  // checks every output after every rising edge. start_cycles holds start as a level, and late_start
  // pulses it again at that edge. toggle_pins inverts tm and tsel after every edge from the start on,
  // and flip_at inverts them once at that edge. abort_at applies rst_n one clock after that edge.
  // With chain, start rises right after the trip, so the next conversion starts on the first edge
  // that the logic accepts.
  task automatic convert(real bridge_na, bit test_mode = 1'b0, bit level = 1'b0, bit glitch_150 = 1'b0,
                         int start_cycles = 1, int late_start = -1, bit toggle_pins = 1'b0, int flip_at = -1,
                         int abort_at = -1, bit chain = 1'b0);
    int reset_clocks, trip_edge, last_edge, e, c, code_exp;
    bit ovr_exp;

    // a chained conversion finds start already high at this falling edge
    if (start !== 1'b1)
      @(negedge clk);
    crossing = crossing_clocks(input_current(bridge_na, test_mode, level));
    glitch = glitch_150;
    tm = test_mode;
    tsel = level;
    start = 1'b1;
    reset_clocks = held_ovr ? 125 : 25;
    count0_edge = edge_index + 1 + reset_clocks;

    // The trip is taken on the edge after the deciding one, and no trip by edge 406 ends the
    // conversion on edge 407 with 400 and ovr.
    code_exp = ideal_code(crossing);
    ovr_exp = code_exp == 400;
    trip_edge = reset_clocks + (ovr_exp ? 407 : code_exp + DELAY_COUNTS + 1);
    if (chain)
      last_edge = trip_edge;
    else if (trip_edge + 8 > reset_clocks + BIAS_CLOCKS + 8)
      last_edge = trip_edge + 8;
    else
      last_edge = reset_clocks + BIAS_CLOCKS + 8;
    if (abort_at >= 0)
      last_edge = abort_at;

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
      check($sformatf("%0.3f nA, tm %b, tsel %b, edge %0d", bridge_na, test_mode, level, e),
            e >= trip_edge ? 9'(code_exp) : held_code,
            e >= trip_edge,
            e >= trip_edge ? ovr_exp : held_ovr,
            e == trip_edge,
            !(c >= -FINE_CLOCKS && e < trip_edge),
            c >= -FINE_CLOCKS + 1 && c < 0,
            !(c >= 150 && e < trip_edge),
            c >= -HOLD_CLOCKS && c < 1,
            c < BIAS_CLOCKS,
            !test_mode && c >= 0 && c < 150,
            test_mode && c >= 0 && c < 150,
            level,
            c >= 150 && e < trip_edge);
    end

    count0_edge = 1 << 30;
    if (abort_at >= 0) begin
      start = 1'b0;
      apply_reset();
    end else begin
      conversions++;
      held_code = 9'(code_exp);
      held_ovr = ovr_exp;
      start = chain;
    end
    if (!start)
      tm = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 0, " ns", 10);

    // the model's own codes at zero, both test levels and full scale
    if (ideal_code(crossing_clocks(0.0)) != 150 || ideal_code(crossing_clocks(-300.0)) != 150
        || ideal_code(crossing_clocks(I_TEST_LOW)) != 213 || ideal_code(crossing_clocks(I_TEST_HIGH)) != 338
        || ideal_code(crossing_clocks(300.0)) != 300 || ideal_code(crossing_clocks(500.0)) != 400)
      fail("the channel model misses its known codes");

    rst_n = 1'b0;
    #1 check_idle("reset at power-up");
    repeat (3) @(negedge clk);
    check_idle("held in reset");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check_idle("idle after reset");

    // zero, reversed and small currents
    convert(0.0);
    convert(-60.0);
    convert(-1100.0);
    convert(0.0, .glitch_150(1'b1));
    convert(-2.0);
    convert(1.0);
    convert(2.02);

    // decisions before edge 157 are ignored
    convert(300.0, .glitch_150(1'b1));
    convert(-1100.0, .glitch_150(1'b1));

    // the counts for the comparator's delay, on both sides of a whole count
    convert(226.0);
    convert(226.002);
    convert(225.998);

    // mid scale and both test levels, the bridge current ignored in test mode
    convert(113.4);
    convert(0.0, 1'b1, 1'b0);
    convert(0.0, 1'b1, 1'b1);
    convert(450.0, 1'b1, 1'b0);
    convert(-200.0, 1'b1, 1'b1);
    convert(250.0, .toggle_pins(1'b1));

    // tm and tsel changed during a conversion act on the next one
    convert(0.0, 1'b1, 1'b0, .toggle_pins(1'b1));
    convert(0.0, 1'b1, 1'b1, .flip_at(100));
    convert(0.0, 1'b1, 1'b0, .flip_at(20));
    convert(378.0, 1'b0, 1'b1, .flip_at(300));
    convert(0.0, 1'b1, 1'b1, .flip_at(0));

    // full scale and overrange
    convert(496.0);
    convert(497.0);
    convert(498.0);
    convert(498.5);
    convert(500.0);
    convert(100.4);
    convert(1200.0, 1'b1, 1'b1);
    convert(0.0, 1'b1, 1'b0);
    convert(2.0);
    convert(2000.0);
    convert(-2000.0);

    // start as a level, and start during a conversion
    convert(144.4, .start_cycles(3));
    convert(366.6, .late_start(60));
    convert(0.0, 1'b1, 1'b0, .late_start(200));
    convert(20.0, .late_start(10));
    convert(80.0, .late_start(300));

    // back to back, through an overrange and its long reset
    convert(50.0, .chain(1'b1));
    convert(0.0, 1'b1, 1'b1, .chain(1'b1));
    convert(700.0, .chain(1'b1));
    convert(0.0, .chain(1'b1));
    convert(-50.0, .chain(1'b1));
    convert(0.0, 1'b1, 1'b0, .chain(1'b1));
    convert(499.0, .chain(1'b1));
    convert(350.0);

    // rst_n in the reset phase, the long reset, the forward ramp, the back ramp and after an
    // overrange's done; it clears the held result, the long reset and the test level
    convert(260.0, .abort_at(10));
    convert(900.0, 1'b0, 1'b1);
    convert(260.0, 1'b1, 1'b1, .abort_at(100));
    convert(200.0);
    convert(260.0, 1'b1, 1'b1, .abort_at(100));
    convert(200.0);
    convert(400.0, .abort_at(250));
    convert(401.4, 1'b1);
    convert(900.0, .abort_at(420));
    convert(600.0, 1'b1, 1'b1);
    apply_reset();
    convert(90.0);

    // every valid pulse belongs to a finished conversion
    repeat (4) @(negedge clk);
    if (valid_pulses != conversions)
      fail($sformatf("%0d valid pulses for %0d conversions", valid_pulses, conversions));

    $display("conversions = %0d", conversions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
