// Self-checking testbench of trim_reg driving the model of the analog core.
`timescale 1ns / 1ps

module trim_reg_bench;

  localparam real SCLK_PERIOD = 1000.0;   // 1 MHz, the fastest the port allows
  localparam real DRIVE_DELAY = 20.0;     // sdi moves this long after the falling sclk edge
  localparam real SAMPLE_LEAD = 10.0;     // sdo is read this long before the rising sclk edge
  localparam real SLE_WIDTH = 250.0;      // shortest sle pulse
  localparam real RECOVERY = 500.0;       // rst_n release to the first rising sclk, least
  localparam real REMOVAL = 100.0;        // rising sclk in reset to rst_n release, least
  localparam logic [5:0] RESET_WORD = {1'b0, 5'd14};
  localparam int RESET_CUTOFF_HZ = 1_000_000;
  localparam int RANDOM_WORDS = 200;
  localparam int RANDOM_SEED = 7;

  logic       rst_n;          // unknown until the power-up reset
  logic       sclk  = 1'b0;
  logic       sdi   = 1'b0;
  logic       sle   = 1'b0;
  wire        sdo;
  wire        test_en;
  wire [4:0]  code;
  wire [20:0] cutoff_hz;
  wire        buffers_on;

  int seed = RANDOM_SEED;
  int checks = 0;
  int failures = 0;
  bit monitoring = 1'b0;
  bit outputs_may_move = 1'b0;
  logic [5:0] expected_shift = RESET_WORD;
  logic [5:0] expected_held = RESET_WORD;

  // MACRO WIRING
  trim_reg dut (
    .rst_n  (rst_n),
    .sclk   (sclk),
    .sdi    (sdi),
    .sle    (sle),
    .sdo    (sdo),
    .test_en(test_en),
    .code   (code)
  );

  bukaf_core core (
    .code      (code),
    .test_en   (test_en),
    .cutoff_hz (cutoff_hz),
    .buffers_on(buffers_on)
  );

  // CHECKS
  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic int law_cutoff_hz(input logic [4:0] value);
    return $rtoi(RESET_CUTOFF_HZ * (34.0 + value) / 48.0 + 0.5);
  endfunction

  task automatic check_outputs(input logic [5:0] word, input string what);
    check({test_en, code} === word,
          $sformatf("%s: test_en, code = %b %b, expected %b %b",
                    what, test_en, code, word[5], word[4:0]));
    check(cutoff_hz === law_cutoff_hz(word[4:0]),
          $sformatf("%s: cutoff %0d Hz, expected %0d Hz", what, cutoff_hz, law_cutoff_hz(word[4:0])));
    check(buffers_on === word[5],
          $sformatf("%s: buffers_on = %b, expected %b", what, buffers_on, word[5]));
  endtask

  task automatic check_sdo(input logic expected, input string what);
    check(sdo === expected, $sformatf("%s: sdo = %b, expected %b", what, sdo, expected));
  endtask

  // OUTPUT MONITOR
  // Outputs may move only at a rising sle or a falling rst_n, and never go unknown
  // once the first reset is over.
  always @(test_en, code, cutoff_hz, buffers_on)
    if (monitoring && !outputs_may_move)
      check(1'b0, $sformatf("outputs moved without sle or reset: test_en, code = %b %b",
                            test_en, code));

  // Icarus 13 takes $isunknown of a concatenation as true inside an if, so the
  // unknown test is a reduction instead.
  always @(sdo, test_en, code, cutoff_hz, buffers_on)
    if (monitoring && ^{sdo, test_en, code, cutoff_hz, buffers_on} === 1'bx)
      check(1'b0, $sformatf("unknown output: sdo %b, test_en %b, code %b, cutoff %b, buffers_on %b",
                            sdo, test_en, code, cutoff_hz, buffers_on));

  // SERIAL PORT
  // Each bit takes one sclk period starting with sclk low. The previous content of
  // the shift register is read on sdo just ahead of each rising edge.
  task automatic shift_bit(input logic value, input string what);
    #(DRIVE_DELAY) sdi = value;
    #(SCLK_PERIOD / 2 - DRIVE_DELAY - SAMPLE_LEAD);
    check_sdo(expected_shift[5], {what, " read-back"});
    #(SAMPLE_LEAD) sclk = 1'b1;
    expected_shift = {expected_shift[4:0], value};
    #(SCLK_PERIOD / 2 - SAMPLE_LEAD);
    check_outputs(expected_held, {what, " before sle"});
    #(SAMPLE_LEAD) sclk = 1'b0;
  endtask

  task automatic shift_word(input logic [5:0] word);
    for (int position = 5; position >= 0; position--)
      shift_bit(word[position], $sformatf("word %b bit %0d", word, position));
  endtask

  task automatic shift_bits(input logic [6:0] bits, input int length, input string what);
    for (int position = length - 1; position >= 0; position--)
      shift_bit(bits[position], $sformatf("%s bit %0d", what, position));
  endtask

  task automatic load(input string what);
    #(DRIVE_DELAY);
    check_outputs(expected_held, {what, " before sle"});
    check_sdo(expected_shift[5], {what, " before sle"});
    #(SCLK_PERIOD / 2 - DRIVE_DELAY);
    outputs_may_move = 1'b1;
    sle = 1'b1;
    expected_held = expected_shift;
    #(SCLK_PERIOD / 4);
    outputs_may_move = 1'b0;
    check_outputs(expected_held, {what, " after sle"});
    #(SCLK_PERIOD / 4) sle = 1'b0;
    #(SCLK_PERIOD / 2);
  endtask

  // LOAD WITH SCLK RUNNING
  // Called at a falling sclk edge alongside the next shift, so that sle rises the given
  // time into the low phase and the clock keeps its full rate.
  task automatic pulse_sle(input real delay, input string what);
    #(delay);
    outputs_may_move = 1'b1;
    sle = 1'b1;
    expected_held = expected_shift;
    #(SLE_WIDTH / 2);
    outputs_may_move = 1'b0;
    check_outputs(expected_held, {what, " after sle"});
    #(SLE_WIDTH / 2) sle = 1'b0;
  endtask

  task automatic check_reset_state(input string what);
    check_outputs(RESET_WORD, what);
    check(cutoff_hz === RESET_CUTOFF_HZ, $sformatf("%s: reset cutoff %0d Hz", what, cutoff_hz));
    check_sdo(RESET_WORD[5], what);
  endtask

  // RESET IN THE MIDDLE OF A WORD
  // rst_n falls while sclk is high after the given number of bits. Clocks and a load
  // pulse during reset must change nothing, and rst_n rises with sclk and sle low.
  task automatic reset_mid_word(input logic [5:0] word, input int bits);
    for (int position = 5; position > 5 - bits; position--)
      shift_bit(word[position], $sformatf("partial word %b bit %0d", word, position));
    #(DRIVE_DELAY) sdi = word[5 - bits];
    #(SCLK_PERIOD / 2 - DRIVE_DELAY) sclk = 1'b1;
    #(SCLK_PERIOD / 4);
    outputs_may_move = 1'b1;
    rst_n = 1'b0;
    expected_shift = RESET_WORD;
    expected_held = RESET_WORD;
    #(SCLK_PERIOD / 8);
    outputs_may_move = 1'b0;
    check_reset_state("reset mid-word");
    #(SCLK_PERIOD / 8) sclk = 1'b0;

    repeat (3) begin
      #(DRIVE_DELAY) sdi = ~sdi;
      #(SCLK_PERIOD / 2 - DRIVE_DELAY) sclk = 1'b1;
      #(SCLK_PERIOD / 2) sclk = 1'b0;
    end
    #(SCLK_PERIOD / 2) sle = 1'b1;
    #(SCLK_PERIOD / 2) sle = 1'b0;
    check_reset_state("clocked in reset");
    #(SCLK_PERIOD / 2) rst_n = 1'b1;
    #(SCLK_PERIOD / 2);
    check_reset_state("reset released");
  endtask

  // RESET RELEASED NEAR THE FIRST WORD
  // Starts at a falling sclk edge. sclk keeps running through reset with sdi high, rst_n is
  // released the given time after the last rising edge in reset, and the word starts at the
  // next rising edge.
  task automatic reset_before_word(input real release_delay, input logic [5:0] word);
    string what = $sformatf("word %b, rst_n released %0.0f ns after sclk", word, release_delay);

    #(DRIVE_DELAY);
    outputs_may_move = 1'b1;
    rst_n = 1'b0;
    sdi = 1'b1;
    expected_shift = RESET_WORD;
    expected_held = RESET_WORD;
    #(SCLK_PERIOD / 4);
    outputs_may_move = 1'b0;
    check_reset_state({what, ", in reset"});

    #(SCLK_PERIOD / 4 - DRIVE_DELAY) sclk = 1'b1;
    #(SCLK_PERIOD / 2) sclk = 1'b0;
    #(SCLK_PERIOD / 2) sclk = 1'b1;
    #(release_delay) rst_n = 1'b1;
    #(SCLK_PERIOD / 2 - release_delay);
    check_reset_state({what, ", released"});
    sclk = 1'b0;

    shift_word(word);
    load(what);
    check_outputs(word, {what, ", held word"});
  endtask

  // SEQUENCE
  initial begin
    logic [5:0] word;

    $timeformat(-9, 0, " ns", 0);

    #(DRIVE_DELAY) rst_n = 1'b0;
    #(2 * SCLK_PERIOD);
    check_reset_state("in power-up reset");
    rst_n = 1'b1;
    #(SCLK_PERIOD);
    check_reset_state("power-up reset released");
    monitoring = 1'b1;

    // EVERY WORD
    for (int value = 0; value < 64; value++) begin
      word = value;
      shift_word(word);
      load($sformatf("word %b", word));
    end

    // RANDOM WORDS
    for (int count = 0; count < RANDOM_WORDS; count++) begin
      word = $random(seed);
      shift_word(word);
      load($sformatf("random word %b", word));
    end

    // LOADS WITHOUT A NEW WORD
    shift_word(6'b100101);
    load("word 100101");
    repeat (3) load("repeated sle");

    // RESET IN THE MIDDLE OF A WORD
    shift_word(6'b110001);
    load("word 110001");
    reset_mid_word(6'b101011, 3);
    load("sle after reset");
    shift_word(6'b011011);
    load("word 011011 after reset");

    // SHORT AND LONG WORDS
    // sle loads the last six bits shifted, so a short word takes its test_en from the word
    // before and a long word loses its first bit.
    shift_word(6'b110101);
    load("word 110101");
    shift_bits(7'b0000011, 5, "short word 00011");
    load("short word 00011");
    check_outputs(6'b100011, "short word 00011 after 110101");
    shift_word(6'b001010);
    load("word 001010");
    shift_bits(7'b0011111, 5, "short word 11111");
    load("short word 11111");
    check_outputs(6'b011111, "short word 11111 after 001010");
    shift_bits(7'b1011001, 7, "long word 1011001");
    load("long word 1011001");
    check_outputs(6'b011001, "long word 1011001");
    shift_bits(7'b0100110, 7, "long word 0100110");
    load("long word 0100110");
    check_outputs(6'b100110, "long word 0100110");

    // LOADS WITH SCLK RUNNING
    // sle rises at the falling sclk edge, the earliest, and SLE_WIDTH before the next rising
    // edge, the latest, while the next word is shifted at the full rate.
    shift_word(6'b101100);
    fork
      pulse_sle(0.0, "word 101100, sle at the falling sclk edge");
      shift_word(6'b010011);
    join
    check_outputs(6'b101100, "word 101100, sle at the falling sclk edge");
    fork
      pulse_sle(SCLK_PERIOD / 2 - SLE_WIDTH, "word 010011, sle ending at the rising sclk edge");
      shift_word(6'b110010);
    join
    check_outputs(6'b010011, "word 010011, sle ending at the rising sclk edge");
    load("word 110010");

    // RESET RELEASED NEAR THE FIRST WORD
    reset_before_word(SCLK_PERIOD - RECOVERY, 6'b110110);
    reset_before_word(REMOVAL, 6'b101001);

    // TWO WORDS BETWEEN LOADS
    shift_word(6'b111111);
    shift_word(6'b000001);
    load("second of two words");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
