// Single-vector wrapper of sairamp_logic for d_cosim.
module sairamp_cosim (
  input  logic [5:0]  din,    // clk, rst_n, start, tm, tsel, cmp
  output logic [20:0] dout    // code[8:0], done, ovr, rst_ctia, rst_fine, hold, bias_en, bridge_in, test_en, test_level, dis_in, cmp_en, valid
);

  sairamp_logic core (
    .clk        (din[5]),
    .rst_n      (din[4]),
    .start      (din[3]),
    .tm         (din[2]),
    .tsel       (din[1]),
    .cmp        (din[0]),
    .code       (dout[20:12]),
    .done       (dout[11]),
    .ovr        (dout[10]),
    .rst_ctia   (dout[9]),
    .rst_fine   (dout[8]),
    .hold       (dout[7]),
    .bias_en    (dout[6]),
    .bridge_in  (dout[5]),
    .test_en    (dout[4]),
    .test_level (dout[3]),
    .dis_in     (dout[2]),
    .cmp_en     (dout[1]),
    .valid      (dout[0])
  );

endmodule
