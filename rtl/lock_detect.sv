// Lock and loss-of-lock detector on the phase error.
module lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              clear,
  input  logic signed [5:0] error,      // half TDC cells
  input  logic              saturated,
  input  logic              walked,
  output logic              locked,
  output logic              locking,    // locked after the next edge
  output logic              lost
);

  logic [4:0] count;
  logic [1:0] saturated_count;
  logic [5:0] blank;
  logic       near_zero;

  assign near_zero = (error >= -6'sd2) && (error <= 6'sd2);

  // LOCK COUNT
  always_comb begin
    locking = locked;
    if (clear || !enable || lost)
      locking = 1'b0;
    else if (!locked && near_zero && count == 5'd31)
      locking = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      locked <= 1'b0;
    end else begin
      locked <= locking;
      if (clear || !enable || lost)
        count <= '0;
      else if (!locked) begin
        if (!near_zero)
          count <= '0;
        else if (count != 5'd31)
          count <= count + 5'd1;
      end
    end
  end

  // LOSS OF LOCK
  // A walk in lock moves the phase for a while, so the saturation count
  // rests for 32 cycles after it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      saturated_count <= '0;
      blank           <= '0;
    end else begin
      if (walked && locked)
        blank <= 6'd32;
      else if (blank != 0)
        blank <= blank - 6'd1;

      if (!locked || clear || blank != 0 || !saturated)
        saturated_count <= '0;
      else if (saturated_count != 2'd3)
        saturated_count <= saturated_count + 2'd1;
    end
  end

  assign lost = locked && enable && saturated && saturated_count == 2'd3 && blank == 0 && !clear;

endmodule
