// Serial trim register holding the cutoff code and the test enable.
module trim_reg (
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       sdi,
  input  logic       sle,
  output logic       sdo,
  output logic       test_en,
  output logic [4:0] code
);

  // {test_en, code[4:0]}
  localparam logic [5:0] RESET_WORD = {1'b0, 5'd14};

  logic [5:0] shift_q;
  logic [5:0] held_q;

  // SHIFT REGISTER
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) shift_q <= RESET_WORD;
    else        shift_q <= {shift_q[4:0], sdi};
  end

  // HELD REGISTER
  always_ff @(posedge sle or negedge rst_n) begin
    if (!rst_n) held_q <= RESET_WORD;
    else        held_q <= shift_q;
  end

  assign {test_en, code} = held_q;

  // sdo is shift_q[5], the first bit shifted in, so a word reads back MSB first
  // while the next word is shifted in.
  assign sdo = shift_q[5];

endmodule
