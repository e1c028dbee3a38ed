// Cosimulation wrapper: one input and one output vector, because vlnggen reorders ports.
module kusan_logic (
  input  logic [3:0]  digital_in,
  output logic [15:0] digital_out
);

  sar_control control (
    .clk      (digital_in[3]),
    .pd       (digital_in[2]),
    .start    (digital_in[1]),
    .decision (digital_in[0]),
    .sample_p (digital_out[15]),
    .sample_n (digital_out[14]),
    .compare  (digital_out[13]),
    .bias_on  (digital_out[12]),
    .ready    (digital_out[11]),
    .valid    (digital_out[10]),
    .code     (digital_out[9:0])
  );

endmodule
