module velring_fb_counter #(
  parameter int Width = 12
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  output logic [Width-1:0] gray_o,
  output logic             toggle_o
);

  logic [Width-1:0] count_q;
  logic [Width-1:0] count_d;

  assign count_d = count_q + 1'b1;

  // gray from a register, so one bit moves per edge at the crossing
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
      gray_o  <= '0;
    end else begin
      count_q <= count_d;
      gray_o  <= count_d ^ (count_d >> 1);
    end
  end

  // binary lsb, flips on every edge
  assign toggle_o = count_q[0];

endmodule
