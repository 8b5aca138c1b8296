// Self-checking testbench of the serial trim register.
`timescale 1ns / 1ps

module trim_reg_tb;

  localparam logic [5:0] RESET_WORD = 6'b001110;
  localparam int WORDS = 200;
  localparam real HALF_PERIOD = 500.0;  // 1 MHz sclk

  logic       rst_n = 1'b1;
  logic       sclk  = 1'b0;
  logic       sdi   = 1'b0;
  logic       sle   = 1'b0;
  logic       sdo;
  logic       test_en;
  logic [4:0] code;

  int failures = 0;
  int checks = 0;
  int seed = 1;
  bit checking_x = 1'b0;
  logic [5:0] held;
  logic [5:0] shifted;

  trim_reg dut (
    .rst_n  (rst_n),
    .sclk   (sclk),
    .sdi    (sdi),
    .sle    (sle),
    .sdo    (sdo),
    .test_en(test_en),
    .code   (code)
  );

  // CHECKS
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  task automatic expect_outputs(input logic [5:0] word, input string what);
    checks++;
    if ({test_en, code} !== word)
      fail($sformatf("%s: {test_en, code} = %b, expected %b", what, {test_en, code}, word));
  endtask

  task automatic expect_sdo(input logic bit_value, input string what);
    checks++;
    if (sdo !== bit_value)
      fail($sformatf("%s: sdo = %b, expected %b", what, sdo, bit_value));
  endtask

  // The outputs must never go unknown once reset has been applied.
  always @(sdo or test_en or code) begin
    if (checking_x && ^{sdo, test_en, code} === 1'bx)
      fail($sformatf("unknown output sdo=%b test_en=%b code=%b", sdo, test_en, code));
  end

  // STIMULUS
  task automatic apply_reset();
    #(HALF_PERIOD) rst_n = 1'b0;
    #(HALF_PERIOD);
    checking_x = 1'b1;
    expect_outputs(RESET_WORD, "during reset");
    expect_sdo(RESET_WORD[5], "sdo during reset");
    #(HALF_PERIOD) rst_n = 1'b1;
    #(HALF_PERIOD);
    expect_outputs(RESET_WORD, "after reset release");
    held = RESET_WORD;
    shifted = RESET_WORD;
  endtask

  // The previous shift register content must come out on sdo, MSB first,
  // sampled just ahead of each rising sclk edge.
  task automatic shift_word(input logic [5:0] word);
    for (int position = 5; position >= 0; position--) begin
      sdi = word[position];
      #(HALF_PERIOD);
      expect_sdo(shifted[5], $sformatf("read-back before bit %0d", position));
      sclk = 1'b1;
      shifted = {shifted[4:0], word[position]};
      #(HALF_PERIOD);
      sclk = 1'b0;
      expect_outputs(held, $sformatf("held word moved while shifting bit %0d", position));
    end
    expect_sdo(word[5], "sdo after the word");
  endtask

  task automatic latch_word();
    #(HALF_PERIOD) sle = 1'b1;
    #(HALF_PERIOD) sle = 1'b0;
    held = shifted;
    expect_outputs(held, "after sle");
  endtask

  initial begin
    logic [5:0] word;

    $timeformat(-9, 0, " ns", 0);
    apply_reset();

    // RANDOM WORDS
    for (int count = 0; count < WORDS; count++) begin
      word = $random(seed);
      shift_word(word);
      #(HALF_PERIOD);
      expect_outputs(held, "before sle");
      latch_word();
      #(HALF_PERIOD);
      expect_outputs(held, "after sle low");
    end

    // RESET AFTER A LOADED WORD
    shift_word(6'b110001);
    latch_word();
    apply_reset();
    shift_word(6'b101010);

    // TWO WORDS BETWEEN LATCHES
    shift_word(6'b011111);
    shift_word(6'b100000);
    latch_word();

    $display("trim_reg_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
