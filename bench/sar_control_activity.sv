// Activity of the mapped sar_control over four frames at 100 kS/s, for OpenSTA's power report.
// The comparator is modelled by the target codes, so the SAR walks to each of them in turn.
// With +standby the logic is held in power-down with the clock stopped, for its leakage state.
`timescale 1ns / 1ps

module sar_control_activity;

  localparam real CLOCK_NS = 625.0;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       start = 1'b0;
  logic       decision = 1'b0;
  logic       sample_p;
  logic       sample_n;
  logic       compare;
  logic       bias_on;
  logic       ready;
  logic       valid;
  logic [9:0] code;
  logic       gate_off;
  logic [9:0] dac;
  logic [9:0] targets [4];
  int         frame = 0;
  string      vcd_file;
  int         target;

  sar_control control (.*);

  // gate detector: N's gate off 20 ns after sample_n falls
  assign #(20, 0) gate_off = !sample_n;

  bit standby = 1'b0;

  always #(CLOCK_NS / 2) if (!standby) clk = !clk;

  // comparator: keep the trial bit while the register is not above the target
  always @(negedge clk) decision <= (code <= targets[frame]);

  // A frame that misses its target would make the activity wrong, so it stops the run. The code is
  // read on the falling edge in the output slot, clear of the edge that raises valid.
  logic valid_seen = 1'b0;

  always @(negedge clk) begin
    valid_seen <= valid;
    if (valid && !valid_seen) begin
      if (code != targets[frame]) begin
        $display("activity: frame %0d gave code %0d, target %0d", frame, code, targets[frame]);
        $fatal(1);
      end
      frame <= (frame + 1) % 4;
    end
  end

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "activity.vcd";
    if ($test$plusargs("standby")) begin
      standby = 1'b1;
      $dumpfile(vcd_file);
      $dumpvars(0, control);
      #(CLOCK_NS * 16.0);
      $finish;
    end
    for (int index = 0; index < 4; index++) begin
      if (!$value$plusargs($sformatf("code%0d=%%d", index), target)) begin
        $display("activity: missing +code%0d", index);
        $fatal(1);
      end
      targets[index] = target[9:0];
    end
    #(CLOCK_NS * 1.3) pd = 1'b0;
    #(CLOCK_NS * 7.0) start = 1'b1;
    @(posedge clk);
    @(negedge clk);
    $dumpfile(vcd_file);
    $dumpvars(0, control);
    #(CLOCK_NS * 64.0);
    $dumpoff;
    $finish;
  end

endmodule
