// Nine-bit conversion counter with a synchronous load.
module sairamp_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [8:0] load_value,
  input  logic       enable,
  output logic [8:0] count
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else if (load)
      count <= load_value;
    else if (enable)
      count <= count + 9'd1;

endmodule
