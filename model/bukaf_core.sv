// Behavioural model of the analog core as the trim register sees it.
module bukaf_core (
  input  logic [4:0]  code,
  input  logic        test_en,
  output logic [20:0] cutoff_hz,   // rounded to 1 Hz
  output logic        buffers_on
);

  localparam int NOMINAL_HZ = 1_000_000;  // code 14 at nominal R C

  // The cutoff is an integer so that an unknown code gives an unknown cutoff. A real
  // output would read 0 and hide it from the reset test.
  assign cutoff_hz  = (NOMINAL_HZ * (34 + code) + 24) / 48;
  assign buffers_on = test_en;

endmodule
