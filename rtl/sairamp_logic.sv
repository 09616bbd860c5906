// Conversion logic of the sairamp channel: sequencer and counter.
module sairamp_logic (
  input  logic       clk,
  input  logic       rst_n,       // asynchronous, active low
  input  logic       start,
  input  logic       tm,
  input  logic       tsel,
  input  logic       cmp,
  output logic [8:0] code,
  output logic       done,
  output logic       ovr,
  output logic       rst_ctia,
  output logic       rst_fine,
  output logic       hold,
  output logic       hold_fine,   // ctiaout on vhold rather than the coarse hold line
  output logic       bias_en,
  output logic       bridge_in,
  output logic       test_en,
  output logic       test_level,  // tsel captured at start
  output logic       dis_in,
  output logic       cmp_en,      // dis_in retimed to the falling edge
  output logic       valid        // one clock with each new code
);

  logic       count_load;
  logic [8:0] count_value;
  logic       count_enable;
  logic [8:0] count;

  sairamp_counter counter (
    .clk        (clk),
    .rst_n      (rst_n),
    .load       (count_load),
    .load_value (count_value),
    .enable     (count_enable),
    .count      (count)
  );

  sairamp_sequencer sequencer (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (start),
    .tm           (tm),
    .tsel         (tsel),
    .cmp          (cmp),
    .count        (count),
    .count_load   (count_load),
    .count_value  (count_value),
    .count_enable (count_enable),
    .code         (code),
    .done         (done),
    .ovr          (ovr),
    .rst_ctia     (rst_ctia),
    .rst_fine     (rst_fine),
    .hold         (hold),
    .hold_fine    (hold_fine),
    .bias_en      (bias_en),
    .bridge_in    (bridge_in),
    .test_en      (test_en),
    .test_level   (test_level),
    .dis_in       (dis_in),
    .valid        (valid)
  );

  // COMPARATOR CLOCK ENABLE
  // The channel gates the comparator clock with cmp_en. Taken on the falling edge, it only changes
  // while the clock is low, so the gate passes whole pulses from edge 151 to the trip edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      cmp_en <= 1'b0;
    else
      cmp_en <= dis_in;

endmodule
