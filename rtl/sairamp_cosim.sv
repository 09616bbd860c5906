// Single-vector wrapper of sairamp_logic for d_cosim.
module sairamp_cosim (
  input  logic [5:0]  din,    // clk, rst_n, start, tm, tsel, cmp
  output logic [19:0] dout    // code[8:0], done, ovr, rst_ctia, rst_fine, hold, bias_en, bridge_in, test_en, test_level, dis_in, cmp_en
);

  sairamp_logic core (
    .clk        (din[5]),
    .rst_n      (din[4]),
    .start      (din[3]),
    .tm         (din[2]),
    .tsel       (din[1]),
    .cmp        (din[0]),
    .code       (dout[19:11]),
    .done       (dout[10]),
    .ovr        (dout[9]),
    .rst_ctia   (dout[8]),
    .rst_fine   (dout[7]),
    .hold       (dout[6]),
    .bias_en    (dout[5]),
    .bridge_in  (dout[4]),
    .test_en    (dout[3]),
    .test_level (dout[2]),
    .dis_in     (dout[1]),
    .cmp_en     (dout[0])
  );

endmodule
