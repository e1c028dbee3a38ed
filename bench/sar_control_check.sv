// Self-checking testbench of sar_control against the frame table, for the RTL and the mapped netlist.
`timescale 1ns / 1ps

module sar_control_check;

  localparam real CLOCK_NS = 625.0;
  // the comparator's decision time at 0.2 LSB overdrive, slow_cold
  localparam real DECISION_NS = 250.0;
  localparam int PEDESTAL = 24;
  localparam int READY_EDGE = 7;
  localparam int LAST_CLOCK = 15;
  localparam int IDLE = -1;
  localparam int RANDOM_FRAMES = 240;
  localparam int CYCLE_LIMIT = 12000;
  localparam int PRINT_LIMIT = 1000;
  localparam int DIRECTED_COUNT = 20;
  // gate detector: reports N's gate off this long after sample_n falls, and on at once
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

  assign #(DETECT_NS, 0) gate_off = !sample_n;

  always #(CLOCK_NS / 2) clk = !clk;

  // reference state, moved on each rising edge from the inputs just before it
  int          failures = 0;
  int          checks = 0;
  int          cycles = 0;
  int          frame = 0;
  int          frames_done = 0;
  int          edges = 0;
  int          clock_index = IDLE;
  bit          have_result = 1'b0;
  int          level = 0;
  int          result = 0;
  int unsigned random_state = 32'h2545_f491;
  bit          finished = 1'b0;

  function automatic int unsigned xorshift(int unsigned value);
    value = value ^ (value << 13);
    value = value ^ (value >> 17);
    value = value ^ (value << 5);
    return value;
  endfunction

  // ends of the range, the pedestal, the major carry and alternating bits
  int directed [DIRECTED_COUNT] = '{0, 1, 2, 1023, 1022, 24, 23, 25, 22, 26,
                                    511, 512, 510, 513, 341, 682, 0, 1023, 512, 511};

  function automatic int next_level(int index);
    if (index < DIRECTED_COUNT) return directed[index];
    random_state = xorshift(random_state);
    return random_state % 1024;
  endfunction

  always @(posedge pd) begin
    clock_index = IDLE;
    have_result = 1'b0;
    edges = 0;
  end

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      fail($sformatf("the run reached its limit of %0d clocks", CYCLE_LIMIT));
      finish_run();
    end
    if (pd === 1'b0) begin
      if (start && edges >= READY_EDGE && (clock_index == IDLE || clock_index == LAST_CLOCK)) begin
        level = next_level(frame);
        frame++;
        clock_index = 0;
      end else if (clock_index == LAST_CLOCK) begin
        clock_index = IDLE;
      end else if (clock_index != IDLE) begin
        clock_index++;
      end
      if (clock_index == LAST_CLOCK) begin
        result = level;
        have_result = 1'b1;
        frames_done++;
      end
      if (edges < 1000) edges++;
    end
  end

  // comparator: a kept bit means the level is at or above the trial code
  always @(posedge compare) decision <= #(DECISION_NS) (level >= code);

  // reporting
  function automatic string where(bit high_half);
    string half_name;
    half_name = high_half ? "high half" : "low half";
    if (pd !== 1'b0) return $sformatf("power-down, after frame %0d", frame);
    if (clock_index == IDLE)
      return $sformatf("idle after frame %0d, edge %0d after release, %s", frame, edges, half_name);
    return $sformatf("frame %0d (level %0d), clock %0d, %s", frame, level, clock_index, half_name);
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL at %.4f us: %s", $realtime / 1000.0, message);
    if (failures == PRINT_LIMIT) $display("further failures are counted but not printed");
  endtask

  task automatic expect_bit(string name, logic actual, logic expected, string place);
    checks++;
    if (actual !== expected) fail($sformatf("%s: %s is %b, expected %b", place, name, actual, expected));
  endtask

  task automatic expect_code(int expected, string place);
    checks++;
    if (code !== expected[9:0]) fail($sformatf("%s: code is %0d (%b), expected %0d", place, code, code, expected));
  endtask

  // The DAC shows the register once N's gate is off, and the pedestal while N tracks.
  task automatic expect_dac(int expected, string place);
    checks++;
    if (dac !== expected[9:0]) fail($sformatf("%s: dac is %0d (%b), expected %0d", place, dac, dac, expected));
  endtask

  function automatic int trial_code(int target, int clock);
    int trial_bit = 14 - clock;
    return ((target >> (trial_bit + 1)) << (trial_bit + 1)) | (1 << trial_bit);
  endfunction

  // outputs against the frame table, in the middle of each half clock
  task automatic check_outputs(bit high_half);
    string place = where(high_half);
    if (pd !== 1'b0) begin
      check_power_down(place);
    end else begin
      expect_bit("bias_on", bias_on, edges >= 1, place);
      expect_bit("ready", ready, edges >= READY_EDGE, place);
      if (clock_index == IDLE) begin
        // Tracking is only required once ready, since the synchroniser's edges leave it open.
        if (edges >= READY_EDGE) begin
          expect_bit("sample_p", sample_p, 1'b1, place);
          expect_bit("sample_n", sample_n, 1'b1, place);
        end
        expect_bit("compare", compare, 1'b0, place);
        expect_bit("valid", valid, have_result, place);
        expect_code(have_result ? result : 0, place);
        // Before ready, sample_n's rise is left to the synchroniser, so the DAC follows it.
        if (edges >= READY_EDGE || sample_n === 1'b1) expect_dac(PEDESTAL, place);
        else expect_dac(have_result ? result : 0, place);
      end else begin
        expect_bit("sample_p", sample_p, clock_index == 1 || (clock_index == 2 && high_half), place);
        expect_bit("sample_n", sample_n, clock_index >= 1 && clock_index <= 4, place);
        expect_bit("compare", compare, clock_index >= 5 && clock_index <= 14 && !high_half, place);
        expect_bit("valid", valid, clock_index == LAST_CLOCK, place);
        if (clock_index < 5) begin
          expect_code(PEDESTAL, place);
          expect_dac(PEDESTAL, place);
        end else if (clock_index < LAST_CLOCK) begin
          expect_code(trial_code(level, clock_index), place);
          expect_dac(trial_code(level, clock_index), place);
        end else begin
          expect_code(level, place);
          expect_dac(level, place);
        end
      end
    end
  endtask

  task automatic check_power_down(string place);
    expect_bit("sample_p", sample_p, 1'b0, place);
    expect_bit("sample_n", sample_n, 1'b0, place);
    expect_bit("compare", compare, 1'b0, place);
    expect_bit("bias_on", bias_on, 1'b0, place);
    expect_bit("ready", ready, 1'b0, place);
    expect_bit("valid", valid, 1'b0, place);
    expect_code(0, place);
    expect_dac(0, place);
  endtask

  always @(posedge clk) #(CLOCK_NS / 4) if (!finished) check_outputs(1'b1);
  always @(negedge clk) #(CLOCK_NS / 4) if (!finished) check_outputs(1'b0);

  // A strobe between the check points is caught here. Zero-width pulses at a clock edge are left
  // alone, because the mapped netlist has no delays and may race there.
  always @(posedge compare) begin
    #1;
    if (compare === 1'b1 && (clk !== 1'b0 || pd !== 1'b0 || clock_index < 5 || clock_index > 14)) begin
      checks++;
      fail($sformatf("%s: compare strobed outside the low half of a trial clock", where(clk)));
    end
  end

  // The DAC may leave the pedestal only once the detector reports N's gate off, which every change
  // of either is checked against. Zero-width steps inside one time step are left alone, as above.
  always @(dac or gate_off) begin
    #0.01;
    if (!finished && pd === 1'b0 && gate_off !== 1'b1) begin
      checks++;
      if (dac !== PEDESTAL[9:0])
        fail($sformatf("%s: dac is %0d with N's gate not yet off", where(clk), dac));
    end
  end

  task automatic finish_run();
    if (!finished) begin
      finished = 1'b1;
      $display("frames = %0d", frames_done);
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
    end
    $finish;
  endtask

  // stimulus, changed away from the rising edge
  task automatic wait_for_clock(int target, bit high_half);
    do begin
      @(posedge clk);
      #1;
    end while (clock_index != target);
    if (high_half) #(CLOCK_NS / 8 - 1);
    else begin
      @(negedge clk);
      #(CLOCK_NS / 8);
    end
  endtask

  task automatic wait_for_idle(int extra_clocks);
    do begin
      @(posedge clk);
      #1;
    end while (clock_index != IDLE);
    repeat (extra_clocks) @(posedge clk);
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic power_down_at(int target, bit high_half);
    string place;
    wait_for_clock(target, high_half);
    place = $sformatf("pd asserted in frame %0d, clock %0d, %s", frame, target,
                      high_half ? "high half" : "low half");
    pd = 1'b1;
    #1 check_power_down(place);
  endtask

  initial begin
    #1 pd = 1'b1;
    repeat (3) @(posedge clk);

    // power-up with start already high, so the first frame starts on the eighth edge
    @(negedge clk) start = 1'b1;
    #(CLOCK_NS / 8) pd = 1'b0;

    // back-to-back frames over the directed and random levels
    wait (frame == DIRECTED_COUNT + RANDOM_FRAMES);

    // start withdrawn in the middle of a frame, which still completes
    wait_for_clock(7, 1'b0);
    start = 1'b0;
    wait_for_idle(6);

    // one start pulse, then a pulse inside the frame that must be ignored
    pulse_start();
    wait_for_clock(8, 1'b0);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait_for_idle(4);

    // start held low: nothing begins
    repeat (40) @(posedge clk);

    // pd while idle with a result held
    @(negedge clk) #(CLOCK_NS / 8) pd = 1'b1;
    #1 check_power_down("pd asserted while idle");
    repeat (3) @(posedge clk);
    #(CLOCK_NS / 8) pd = 1'b0;
    repeat (10) @(posedge clk);

    // pd at every clock and half of a frame, each followed by a frame after release
    for (int target = 0; target <= LAST_CLOCK; target++) begin
      for (int half = 0; half < 2; half++) begin
        @(negedge clk) start = 1'b1;
        power_down_at(target, half == 1);
        if (target % 2 == 1) start = 1'b0;
        repeat (3) @(posedge clk);
        if (half == 1) @(negedge clk);
        #(CLOCK_NS / 8) pd = 1'b0;

        // Odd clocks request on the seventh edge alone, which must be refused, then on the ninth.
        if (target % 2 == 1) begin
          repeat (READY_EDGE - 1) @(posedge clk);
          pulse_start();
          pulse_start();
        end
        wait_for_clock(LAST_CLOCK, 1'b1);
      end
    end

    // last frame out, then idle
    @(negedge clk) start = 1'b0;
    wait_for_idle(4);
    finish_run();
  end

endmodule
