// Reset test of trim_reg and the model of the analog core from unknown inputs.
`timescale 1ns / 1ps

module reset_bench;

  localparam int OUTPUTS = 9;

  logic       rst_n;   // every input is unknown at power-up
  logic       sclk;
  logic       sdi;
  logic       sle;
  wire        sdo;
  wire        test_en;
  wire [4:0]  code;
  wire [20:0] cutoff_hz;
  wire        buffers_on;

  logic [OUTPUTS-1:0] unknown_at_power_up;
  logic [OUTPUTS-1:0] unknown_after_reset = '0;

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

  // UNKNOWN OUTPUTS
  // x and z both count. The cutoff counts once, whatever number of its bits is unknown.
  function automatic logic [OUTPUTS-1:0] unknown_outputs();
    return {^sdo === 1'bx, ^test_en === 1'bx,
            ^code[4] === 1'bx, ^code[3] === 1'bx, ^code[2] === 1'bx,
            ^code[1] === 1'bx, ^code[0] === 1'bx,
            ^cutoff_hz === 1'bx, ^buffers_on === 1'bx};
  endfunction

  // SEQUENCE
  // rst_n falls while the other inputs are still unknown. They settle to their idle
  // levels before rst_n rises.
  initial begin
    #100;
    unknown_at_power_up = unknown_outputs();
    rst_n = 1'b0;
    #2000;
    unknown_after_reset |= unknown_outputs();
    sclk = 1'b0;
    sdi = 1'b0;
    sle = 1'b0;
    #1000;
    unknown_after_reset |= unknown_outputs();
    rst_n = 1'b1;
    #1000;
    unknown_after_reset |= unknown_outputs();

    $display("outputs = %0d", OUTPUTS);
    $display("unknown_at_power_up = %0d", $countones(unknown_at_power_up));
    $display("unknown_outputs = %0d", $countones(unknown_after_reset));
    $finish;
  end

endmodule
