// Conversion sequencer that steers the CTIA switches and stops the count at the trip.
module sairamp_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       tm,
  input  logic       cmp,
  input  logic [8:0] count,
  output logic       count_load,
  output logic [8:0] count_value,
  output logic       count_enable,
  output logic [8:0] code,
  output logic       done,
  output logic       ovr,
  output logic       rst_ctia,
  output logic       hold,
  output logic       bias_en,
  output logic       bridge_in,
  output logic       test_en,
  output logic       dis_in
);

  // PHASES AND COUNT MARKS
  typedef enum logic [1:0] {IDLE, RESET, FORWARD, BACK} phase_t;

  localparam logic [8:0] RESET_LAST     = 9'd124;
  localparam logic [8:0] RESET_SHORT    = 9'd100;
  localparam logic [8:0] FORWARD_LAST   = 9'd149;
  localparam logic [8:0] FIRST_DECISION = 9'd151;
  localparam logic [8:0] BIAS_LAST      = 9'd162;
  localparam logic [8:0] FULL_SCALE     = 9'd400;

  phase_t phase;
  logic   decision;   // cmp as decided at the previous rising edge

  // COMPARATOR SAMPLE
  // cmp settles a few ns after a rising edge and holds past the next one,
  // so it is taken on the falling edge in between.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      decision <= 1'b0;
    else
      decision <= cmp;

  // EVENTS
  logic launch, reset_end, trip, overrange;

  assign launch    = phase == IDLE && start;
  assign reset_end = phase == RESET && count == RESET_LAST;
  assign trip      = phase == BACK && count >= FIRST_DECISION && decision;
  assign overrange = phase == BACK && count == FULL_SCALE && !decision;

  // COUNTER CONTROL
  // The reset phase counts from 100 to 124 (25 clocks). After an overrange
  // it counts from 0 (125 clocks) so the clamped CTIA input can recover.
  assign count_load   = launch || reset_end;
  assign count_value  = launch && !ovr ? RESET_SHORT : 9'd0;
  assign count_enable = phase != IDLE || bias_en;

  // PHASE SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= IDLE;
      code      <= '0;
      done      <= 1'b0;
      ovr       <= 1'b0;
      rst_ctia  <= 1'b1;
      hold      <= 1'b1;
      bias_en   <= 1'b0;
      bridge_in <= 1'b0;
      test_en   <= 1'b0;
      dis_in    <= 1'b0;
    end else begin
      // The followers stay on for 0.5 us after count 150, also when the trip comes first.
      if (count == BIAS_LAST)
        bias_en <= 1'b0;

      case (phase)
        IDLE:
          if (launch) begin
            phase   <= RESET;
            code    <= '0;
            done    <= 1'b0;
            ovr     <= 1'b0;
            bias_en <= 1'b1;
          end

        RESET:
          if (reset_end) begin
            phase     <= FORWARD;
            rst_ctia  <= 1'b0;
            bridge_in <= !tm;
            test_en   <= tm;
          end

        FORWARD:
          if (count == FORWARD_LAST) begin
            phase     <= BACK;
            hold      <= 1'b0;
            bridge_in <= 1'b0;
            test_en   <= 1'b0;
            dis_in    <= 1'b1;
          end

        BACK:
          if (trip || overrange) begin
            phase    <= IDLE;
            done     <= 1'b1;
            ovr      <= overrange;
            rst_ctia <= 1'b1;
            hold     <= 1'b1;
            dis_in   <= 1'b0;
            // One count for the sampling pipeline and one for the OTA term.
            code     <= trip ? count - 9'd1 : FULL_SCALE;
          end

        default: phase <= IDLE;
      endcase
    end

endmodule
