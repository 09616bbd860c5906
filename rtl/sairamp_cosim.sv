// Single-vector wrapper of sairamp_logic for d_cosim.
module sairamp_cosim (
  input  logic [5:0]  din,    // clk, rst_n, start, tm, tsel, cmp
  output logic [17:0] dout    // code[8:0], done, ovr, rst_ctia, hold, bias_en, bridge_in, test_en, dis_in, cmp_en
);

  sairamp_logic core (
    .clk       (din[5]),
    .rst_n     (din[4]),
    .start     (din[3]),
    .tm        (din[2]),
    .tsel      (din[1]),
    .cmp       (din[0]),
    .code      (dout[17:9]),
    .done      (dout[8]),
    .ovr       (dout[7]),
    .rst_ctia  (dout[6]),
    .hold      (dout[5]),
    .bias_en   (dout[4]),
    .bridge_in (dout[3]),
    .test_en   (dout[2]),
    .dis_in    (dout[1]),
    .cmp_en    (dout[0])
  );

endmodule
