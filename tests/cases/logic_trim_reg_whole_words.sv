// Trim register that ignores sle unless a whole number of six-bit words has been shifted since reset.
module trim_reg (
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       sdi,
  input  logic       sle,
  output logic       sdo,
  output logic       test_en,
  output logic [4:0] code
);

  localparam logic [5:0] RESET_WORD = {1'b0, 5'd14};

  logic [5:0] shift_q;
  logic [5:0] held_q;
  logic [2:0] bits_q;   // bits shifted since the last whole word

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      shift_q <= RESET_WORD;
      bits_q  <= '0;
    end else begin
      shift_q <= {shift_q[4:0], sdi};
      bits_q  <= (bits_q == 3'd5) ? 3'd0 : bits_q + 3'd1;
    end
  end

  always_ff @(posedge sle or negedge rst_n) begin
    if (!rst_n)              held_q <= RESET_WORD;
    else if (bits_q == 3'd0) held_q <= shift_q;
  end

  assign {test_en, code} = held_q;
  assign sdo = shift_q[5];

endmodule
