// SAR conversion and power sequencing for one column.
// A frame is sixteen clocks: clear, sample the reset level on P, sample the signal level on N,
// ten bit trials and an output slot. The comparator is strobed in the low half of each trial clock
// and its decision is taken on the next rising edge. The DAC bits show the pedestal until the gate
// detector reports N's sampling gate off, and the register after that. pd stops everything at
// once, and its release walks through a two-flop synchroniser and a short warm-up count.
module sar_control (
  input  logic       clk,
  input  logic       pd,
  input  logic       start,
  input  logic       decision,
  input  logic       gate_off,
  output logic       sample_p,
  output logic       sample_n,
  output logic       compare,
  output logic       bias_on,
  output logic       ready,
  output logic       valid,
  output logic [9:0] code,
  output logic [9:0] dac
);

  localparam logic [3:0] LAST_CLOCK = 4'd15;
  localparam logic [3:0] FIRST_TRIAL = 4'd5;
  localparam logic [3:0] LAST_TRIAL = 4'd14;
  localparam logic [2:0] WARM_COUNT = 3'd5;
  // The DAC holds this code while a side samples, and the register starts from it, so nothing
  // moves when N's sampling gate opens.
  localparam logic [9:0] PEDESTAL = 10'd24;

  logic [1:0] release_sync;
  logic [2:0] warm;
  logic       busy;
  logic [3:0] phase;
  logic       hold_p;

  // power-down release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      release_sync <= 2'b00;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
    end
  end

  assign bias_on = release_sync[0];

  // The synchroniser's two edges count towards the eight that ready may take.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      warm <= '0;
    end else if (release_sync[1] && warm != WARM_COUNT) begin
      warm <= warm + 3'd1;
    end
  end

  assign ready = (warm == WARM_COUNT);

  // frame counter
  logic frame_next;
  assign frame_next = start && ready && (!busy || phase == LAST_CLOCK);

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      busy  <= 1'b0;
      phase <= '0;
    end else if (frame_next) begin
      busy  <= 1'b1;
      phase <= '0;
    end else if (busy && phase == LAST_CLOCK) begin
      busy  <= 1'b0;
    end else if (busy) begin
      phase <= phase + 4'd1;
    end
  end

  // SAR register and output slot
  logic [3:0] trial_bit;
  assign trial_bit = LAST_TRIAL - phase;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      code  <= '0;
      valid <= 1'b0;
    end else if (frame_next) begin
      code  <= PEDESTAL;
      valid <= 1'b0;
    end else if (busy) begin
      if (phase == FIRST_TRIAL - 4'd1) begin
        code <= 10'b10_0000_0000;
      end else if (phase >= FIRST_TRIAL && phase <= LAST_TRIAL) begin
        code[trial_bit] <= decision;
        if (phase != LAST_TRIAL) begin
          code[trial_bit - 4'd1] <= 1'b1;
        end else begin
          valid <= 1'b1;
        end
      end
    end
  end

  // sampling switches
  // Both sides follow the column while the column is powered and idle, so no frame starts from a
  // stale level. N closes for clocks 1 to 4; P is cut on the falling edge in clock 2.
  logic track_next;
  logic [3:0] phase_next;
  assign phase_next = frame_next ? 4'd0 : phase + 4'd1;
  assign track_next = frame_next || (busy && phase != LAST_CLOCK)
                      ? (phase_next >= 4'd1 && phase_next <= 4'd4)
                      : release_sync[1];

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sample_n <= 1'b0;
    end else begin
      sample_n <= track_next;
    end
  end

  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      hold_p <= 1'b0;
    end else begin
      hold_p <= busy && phase >= 4'd2 && phase <= 4'd4;
    end
  end

  assign sample_p = sample_n && !hold_p;

  // DAC bits
  // gate_off comes from the analog gate detector on N's sampling gate, so this path is
  // combinational and timed by its own max delay. N's gate is on whenever P's is, so holding
  // while N tracks or its gate is not yet off keeps every plate still while its top plate is
  // connected. In power-down the plates park at code 0.
  assign dac = pd ? '0 : (sample_n || !gate_off) ? PEDESTAL : code;

  // comparator strobe, low half of each trial clock
  assign compare = busy && phase >= FIRST_TRIAL && phase <= LAST_TRIAL && !clk;

endmodule
