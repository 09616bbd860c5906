// Single-vector wrapper of sairamp_logic for d_cosim.
module sairamp_cosim (
  input  logic [5:0]  din,    // clk, rst_n, start, tm, tsel, cmp
  output logic [21:0] dout    // code[8:0], done, ovr, rst_ctia, rst_fine, hold, hold_fine, bias_en, bridge_in, test_en, test_level, dis_in, cmp_en, valid
);

  sairamp_logic core (
    .clk        (din[5]),
    .rst_n      (din[4]),
    .start      (din[3]),
    .tm         (din[2]),
    .tsel       (din[1]),
    .cmp        (din[0]),
    .code       (dout[21:13]),
    .done       (dout[12]),
    .ovr        (dout[11]),
    .rst_ctia   (dout[10]),
    .rst_fine   (dout[9]),
    .hold       (dout[8]),
    .hold_fine  (dout[7]),
    .bias_en    (dout[6]),
    .bridge_in  (dout[5]),
    .test_en    (dout[4]),
    .test_level (dout[3]),
    .dis_in     (dout[2]),
    .cmp_en     (dout[1]),
    .valid      (dout[0])
  );

endmodule
