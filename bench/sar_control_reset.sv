// Reset test of sar_control: no output may be unknown in power-down or after its release.
`timescale 1ns / 1ps

module sar_control_reset;

  localparam real CLOCK_NS = 625.0;
  localparam int  OUTPUT_BITS = 26;
  localparam real DETECT_NS = 20.0;

  logic       clk = 1'b0;
  logic       pd;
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

  sar_control control (.*);

  // gate detector on N's sampling gate
  assign #(DETECT_NS, 0) gate_off = !sample_n;

  bit clock_on = 1'b0;

  always #(CLOCK_NS / 2) if (clock_on) clk = !clk;

  logic [OUTPUT_BITS - 1:0] outputs;
  logic [OUTPUT_BITS - 1:0] unknown = '0;
  int                       checks = 0;

  assign outputs = {sample_p, sample_n, compare, bias_on, ready, valid, code, dac};

  function automatic string bit_name(int index);
    case (index)
      25: return "sample_p";
      24: return "sample_n";
      23: return "compare";
      22: return "bias_on";
      21: return "ready";
      20: return "valid";
      default: return index >= 10 ? $sformatf("code[%0d]", index - 10) : $sformatf("dac[%0d]", index);
    endcase
  endfunction

  task automatic check_known(string place);
    for (int index = 0; index < OUTPUT_BITS; index++) begin
      checks++;
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("UNKNOWN at %.4f us: %s is %b, %s", $realtime / 1000.0, bit_name(index),
                 outputs[index], place);
      end
    end
  endtask

  // The pin is undriven for the first nanosecond, so pd's rise is an edge as on the chip.
  initial begin
    #1 pd = 1'b1;

    // power-down with the clock stopped
    repeat (20) begin
      #(CLOCK_NS / 8);
      check_known("pd held, clock stopped");
    end

    // power-down with the clock running
    clock_on = 1'b1;
    repeat (8) begin
      @(clk);
      #(CLOCK_NS / 4);
      check_known("pd held, clock running");
    end

    // release in the low half, then every half clock up to well past ready, start held low
    @(negedge clk) #(CLOCK_NS / 8) pd = 1'b0;
    #1 check_known("just after release");
    for (int half = 0; half < 24; half++) begin
      @(clk);
      #(CLOCK_NS / 4);
      check_known($sformatf("after release, half clock %0d", half + 1));
    end

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
