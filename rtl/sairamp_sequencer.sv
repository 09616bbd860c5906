// Conversion sequencer that steers the CTIA switches and stops the count at the trip.
module sairamp_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       tm,
  input  logic       tsel,
  input  logic       cmp,
  input  logic [8:0] count,
  output logic       count_load,
  output logic [8:0] count_value,
  output logic       count_enable,
  output logic [8:0] code,
  output logic       done,
  output logic       ovr,
  output logic       rst_ctia,
  output logic       rst_fine,
  output logic       hold,
  output logic       hold_fine,
  output logic       bias_en,
  output logic       bridge_in,
  output logic       test_en,
  output logic       test_level,
  output logic       dis_in,
  output logic       valid
);

  // PHASES AND COUNT MARKS
  typedef enum logic [1:0] {IDLE, RESET, FORWARD, BACK} phase_t;

  localparam int         FINE_CLOCKS    = 8;     // rst_ctia opens this many clocks before count 0
  localparam int         HOLD_CLOCKS    = 3;     // ctiaout on the clean vhold from this many clocks before count 0
  localparam logic [8:0] RESET_LAST     = 9'd124;
  localparam logic [8:0] RESET_SHORT    = 9'd100;
  localparam logic [8:0] COARSE_LAST    = RESET_LAST - 9'(FINE_CLOCKS);
  localparam logic [8:0] HOLD_FIRST     = RESET_LAST - 9'(HOLD_CLOCKS);
  localparam logic [8:0] FORWARD_LAST   = 9'd149;
  localparam logic [8:0] BIAS_LAST      = 9'd162;
  localparam logic [8:0] ZERO_CODE      = 9'd150;
  localparam logic [8:0] FULL_SCALE     = 9'd400;
  localparam logic [8:0] DELAY_COUNTS   = 9'd7;  // OTA term, comparator lag and offset at the back ramp's slope
  localparam logic [8:0] FIRST_DECISION = ZERO_CODE + DELAY_COUNTS;  // reads 150
  localparam logic [8:0] LAST_DECISION  = FULL_SCALE + DELAY_COUNTS - 9'd1;  // reads 399

  phase_t phase;
  logic   decision;    // cmp as decided at the previous rising edge
  logic   test_mode;   // tm captured at start

  // COMPARATOR SAMPLE
  // cmp settles a few ns after a rising edge and holds past the next one,
  // so it is taken on the falling edge in between.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      decision <= 1'b0;
    else
      decision <= cmp;

  // EVENTS
  logic launch, coarse_end, fine_start, hold_start, reset_end, trip, overrange;

  assign launch     = phase == IDLE && start;
  assign coarse_end = phase == RESET && count == COARSE_LAST;
  assign fine_start = phase == RESET && count == COARSE_LAST + 9'd1;
  assign hold_start = phase == RESET && count == HOLD_FIRST;
  assign reset_end  = phase == RESET && count == RESET_LAST;
  assign trip       = phase == BACK && count >= FIRST_DECISION && decision;
  assign overrange  = phase == BACK && count == LAST_DECISION && !decision;

  // COUNTER CONTROL
  // The reset phase counts from 100 to 124 (25 clocks). After an overrange
  // it counts from 0 (125 clocks) so the clamped CTIA input can recover.
  assign count_load   = launch || reset_end;
  assign count_value  = launch && !ovr ? RESET_SHORT : 9'd0;
  assign count_enable = phase != IDLE || bias_en;

  // TRIP CODE
  // At the trip edge the count still holds the index of the deciding edge. The comparator sees the
  // crossing DELAY_COUNTS late (the OTA term, the preamplifier's lag and the comparator's offset),
  // so they are taken off.
  // Decisions before FIRST_DECISION are ignored: the preamplifier still holds the forward ramp's
  // input then, when the coupling current through S_hold lifts ctiaout a few mV above vth.
  logic [8:0] trip_code;
  assign trip_code = count - DELAY_COUNTS;

  // PHASE SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      code       <= '0;
      done       <= 1'b0;
      ovr        <= 1'b0;
      rst_ctia   <= 1'b1;
      rst_fine   <= 1'b0;
      hold       <= 1'b1;
      hold_fine  <= 1'b0;
      bias_en    <= 1'b0;
      bridge_in  <= 1'b0;
      test_en    <= 1'b0;
      test_mode  <= 1'b0;
      test_level <= 1'b0;
      dis_in     <= 1'b0;
      valid      <= 1'b0;
    end else begin
      valid <= 1'b0;

      // The followers stay on for 0.5 us after count 150, also when the trip comes first.
      if (count == BIAS_LAST)
        bias_en <= 1'b0;

      case (phase)
        IDLE:
          if (launch) begin
            phase      <= RESET;
            done       <= 1'b0;
            bias_en    <= 1'b1;
            test_mode  <= tm;
            test_level <= tsel;
          end

        // The coarse switch opens one clock before the fine one closes, so the two
        // never connect vref to its filtered copy. ctiaout moves from the coarse hold line to
        // vhold only once ctiain has settled on vref_f, because the charge of that settling
        // would otherwise pass through C_int into vhold.
        RESET: begin
          if (coarse_end)
            rst_ctia <= 1'b0;
          if (fine_start)
            rst_fine <= 1'b1;
          if (hold_start)
            hold_fine <= 1'b1;
          if (reset_end) begin
            phase     <= FORWARD;
            rst_fine  <= 1'b0;
            bridge_in <= !test_mode;
            test_en   <= test_mode;
          end
        end

        // ctiaout returns to the coarse hold line one clock after the fine switch opened, so vhold
        // carries none of the forward ramp's current through C_int.
        FORWARD: begin
          if (count == 9'd0)
            hold_fine <= 1'b0;
          if (count == FORWARD_LAST) begin
            phase     <= BACK;
            hold      <= 1'b0;
            bridge_in <= 1'b0;
            test_en   <= 1'b0;
            dis_in    <= 1'b1;
          end
        end

        // code and ovr hold the result until the next conversion ends, so the column readout
        // can take it while that conversion runs. ovr also selects the long reset at the next start.
        BACK:
          if (trip || overrange) begin
            phase    <= IDLE;
            done     <= 1'b1;
            valid    <= 1'b1;
            ovr      <= overrange;
            rst_ctia <= 1'b1;
            hold     <= 1'b1;
            dis_in   <= 1'b0;
            code     <= trip ? trip_code : FULL_SCALE;
          end

        default: phase <= IDLE;
      endcase
    end

endmodule
