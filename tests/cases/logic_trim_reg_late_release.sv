// Trim register whose shift register leaves reset only at the first rising sclk after rst_n.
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

  logic       armed_q;
  logic [5:0] shift_q;
  logic [5:0] held_q;

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) armed_q <= 1'b0;
    else        armed_q <= 1'b1;
  end

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)       shift_q <= RESET_WORD;
    else if (armed_q) shift_q <= {shift_q[4:0], sdi};
  end

  always_ff @(posedge sle or negedge rst_n) begin
    if (!rst_n) held_q <= RESET_WORD;
    else        held_q <= shift_q;
  end

  assign {test_en, code} = held_q;
  assign sdo = shift_q[5];

endmodule
