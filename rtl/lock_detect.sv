// Lock detector that asserts after 32 consecutive cycles of |e| <= 1.
module lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              clear,
  input  logic signed [4:0] error,
  output logic              locked
);

  logic [4:0] count;
  logic       near_zero;

  assign near_zero = (error >= -5'sd1) && (error <= 5'sd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      locked <= 1'b0;
    end else if (clear || !enable) begin
      count  <= '0;
      locked <= 1'b0;
    end else if (!locked) begin
      if (!near_zero)
        count <= '0;
      else if (count == 5'd31)
        locked <= 1'b1;
      else
        count <= count + 5'd1;
    end
  end

endmodule
