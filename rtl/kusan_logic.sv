// Cosimulation wrapper: one input and one output vector, because vlnggen reorders ports.
module kusan_logic (
  input  logic [4:0]  digital_in,
  output logic [25:0] digital_out
);

  sar_control control (
    .clk      (digital_in[4]),
    .pd       (digital_in[3]),
    .start    (digital_in[2]),
    .decision (digital_in[1]),
    .gate_off (digital_in[0]),
    .sample_p (digital_out[25]),
    .sample_n (digital_out[24]),
    .compare  (digital_out[23]),
    .bias_on  (digital_out[22]),
    .ready    (digital_out[21]),
    .valid    (digital_out[20]),
    .code     (digital_out[19:10]),
    .dac      (digital_out[9:0])
  );

endmodule
