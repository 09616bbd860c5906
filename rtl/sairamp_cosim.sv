// Single-vector wrapper of sairamp_logic for d_cosim.
module sairamp_cosim (
  input  logic [5:0]  din,    // clk, rst_n, start, tm, tsel, cmp
  output logic [16:0] dout    // code[8:0], done, ovr, rst_ctia, hold, bias_en, bridge_in, test_en, dis_in
);

  sairamp_logic core (
    .clk       (din[5]),
    .rst_n     (din[4]),
    .start     (din[3]),
    .tm        (din[2]),
    .tsel      (din[1]),
    .cmp       (din[0]),
    .code      (dout[16:8]),
    .done      (dout[7]),
    .ovr       (dout[6]),
    .rst_ctia  (dout[5]),
    .hold      (dout[4]),
    .bias_en   (dout[3]),
    .bridge_in (dout[2]),
    .test_en   (dout[1]),
    .dis_in    (dout[0])
  );

endmodule
