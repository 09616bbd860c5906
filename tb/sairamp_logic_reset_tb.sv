// Reset test of sairamp_logic: no output pin may be unknown once rst_n has been applied.
`timescale 1ns / 1ps

module sairamp_logic_reset_tb;

  // DUT
  // clk stays low and the other inputs are known, so only rst_n can set a register before the
  // idle clocks at the end.
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       tm = 1'b0;
  logic       tsel = 1'b0;
  logic       cmp = 1'b0;
  logic [8:0] code;
  logic       done, ovr, rst_ctia, rst_fine, hold, hold_fine, bias_en, bridge_in, test_en, test_level, dis_in, cmp_en,
              valid;

  sairamp_logic dut (.*);

  // OUTPUT PINS
  localparam int PINS = 22;

  logic [PINS-1:0] pins;
  logic [PINS-1:0] unknown = '0;  // pins seen as X or Z at any sample after rst_n fell

  assign pins = {valid, cmp_en, dis_in, test_level, test_en, bridge_in, bias_en, hold_fine, hold, rst_fine, rst_ctia,
                 ovr, done, code};

  function automatic string pin_name(int index);
    case (index)
      21:      return "valid";
      20:      return "cmp_en";
      19:      return "dis_in";
      18:      return "test_level";
      17:      return "test_en";
      16:      return "bridge_in";
      15:      return "bias_en";
      14:      return "hold_fine";
      13:      return "hold";
      12:      return "rst_fine";
      11:      return "rst_ctia";
      10:      return "ovr";
      9:       return "done";
      default: return $sformatf("code[%0d]", index);
    endcase
  endfunction

  function automatic int unknown_pins(logic [PINS-1:0] value);
    int count = 0;
    for (int index = 0; index < PINS; index++)
      if (value[index] === 1'bx || value[index] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic sample();
    for (int index = 0; index < PINS; index++)
      if (pins[index] === 1'bx || pins[index] === 1'bz)
        unknown[index] = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    // Every output of the logic is a register, so each must still read X here. A pin that does not
    // would hide a missing reset from this test.
    #10;
    if (unknown_pins(pins) != PINS)
      $fatal(1, "%0d of %0d output pins are known before reset", PINS - unknown_pins(pins), PINS);

    // asserted and released with the clock stopped
    rst_n = 1'b0;
    #10 sample();
    #100 sample();
    rst_n = 1'b1;
    #10 sample();

    // idle clocks
    repeat (4) begin
      #20 clk = 1'b1;
      #20 clk = 1'b0;
      sample();
    end

    for (int index = 0; index < PINS; index++)
      if (unknown[index])
        $display("unknown after reset: %s", pin_name(index));
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
