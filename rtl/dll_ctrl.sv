`timescale 1ps/1ps

// Start-up sequencer and lock detector of the quadrature DLL, run on clk_logic.
// After the bias wait it sets the band and presets vctrl with the detector held in reset, lets
// the duty-cycle corrector settle for SETTLE_WAIT cycles with the detector still held, then
// releases the detector, and it declares lock after LOCK_CYCLES clean logic cycles.
// A stall, a phase flag on L consecutive samples or vctrl outside its window for L cycles
// drops lock and starts again from the preset. In a cold start, vctrl held low for K cycles
// steps to the next band.
module dll_ctrl #(
  parameter int BIAS_WAIT   = 4,
  parameter int PRESET_WAIT = 4,
  parameter int SETTLE_WAIT = 2,
  parameter int LOCK_CYCLES = 3,
  parameter int K           = 16,
  parameter int L           = 4
) (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       early,
  input  logic       late,
  input  logic       stall,
  input  logic       low,
  input  logic       high,
  input  logic [3:0] start_band,
  input  logic       start_direct,
  output logic [3:0] band,
  // release is a Verilog keyword, so the detector's release port is named pfd_release here
  output logic       pfd_release,
  output logic       dcc_hold,
  output logic       pump_hold,
  output logic       pump_preset,
  output logic       window_clear,
  output logic       locked,
  output logic       lock_lost
);

  // A restart holds the window clear for at least two cycles, so that no stall sample from
  // before the restart is still in the synchronisers when the detector is released.
  localparam int PRESET_CYCLES = (PRESET_WAIT < 2) ? 2 : PRESET_WAIT;
  localparam int WAIT_LONGER = (BIAS_WAIT > PRESET_CYCLES) ? BIAS_WAIT : PRESET_CYCLES;
  localparam int WAIT_MAX = (WAIT_LONGER > SETTLE_WAIT) ? WAIT_LONGER : SETTLE_WAIT;

  typedef enum logic [2:0] {WAIT_BIAS, PRESET, SETTLE, ACQUIRE, TRACK} state_t;

  state_t state, state_next;
  logic [3:0] band_next, restart_band;
  logic lost_next;

  logic [$clog2(WAIT_MAX + 1)-1:0] wait_count;
  logic [$clog2(LOCK_CYCLES + 1)-1:0] clean_run;
  logic [$clog2(K + 1)-1:0] low_run;
  logic [$clog2(L + 1)-1:0] phase_run, window_run;
  logic [1:0] blank, blank_next;

  logic release_next, clear_next;
  logic wait_done, lock_now, step_band, loss_now;

  // Flag synchronisers
  logic [4:0] flags_meta, flags_sync;
  logic early_seen, late_seen, stall_seen, low_seen, high_seen;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      flags_meta <= '0;
      flags_sync <= '0;
    end else begin
      flags_meta <= {early, late, stall, low, high};
      flags_sync <= flags_meta;
    end
  end

  assign {early_seen, late_seen, stall_seen, low_seen, high_seen} = flags_sync;

  // Sample qualification
  // The sticky flags are cleared only once a set flag has come through the synchronisers, so
  // no event is lost. The three samples that follow a clear are skipped, because two were
  // taken before it and one while it was held, and none of them can show a clean cycle.
  logic sample_valid, phase_flagged, phase_dirty, phase_clean, window_inside, clean_now;

  assign sample_valid  = (blank == 2'd0);
  assign phase_flagged = early_seen | late_seen;
  assign phase_dirty   = sample_valid & phase_flagged;
  assign phase_clean   = sample_valid & ~phase_flagged;
  assign window_inside = ~low_seen & ~high_seen;
  assign clean_now     = phase_clean & window_inside;

  // Sequencer
  assign restart_band = start_direct ? start_band : 4'd0;

  always_comb begin
    case (state)
      WAIT_BIAS: wait_done = (wait_count == BIAS_WAIT - 1);
      SETTLE:    wait_done = (wait_count == SETTLE_WAIT - 1);
      default:   wait_done = (wait_count == PRESET_CYCLES - 1);
    endcase
    lock_now  = clean_now && (clean_run == LOCK_CYCLES - 1);
    step_band = !start_direct && low_seen && (low_run == K - 1) && (band != 4'd15);
    loss_now  = (phase_dirty && (phase_run == L - 1)) || (!window_inside && (window_run == L - 1));
  end

  always_comb begin
    state_next = state;
    band_next  = band;
    lost_next  = lock_lost;

    case (state)
      WAIT_BIAS:
        if (wait_done) begin
          band_next = restart_band;
          if (start_direct) state_next = SETTLE;
          else state_next = PRESET;
        end

      PRESET:
        if (wait_done) state_next = SETTLE;

      // A line that swallows a short input pulse gives the detector no feedback edge, which
      // reads as a stall, so the corrector runs before the detector is released.
      SETTLE:
        if (wait_done) state_next = ACQUIRE;

      ACQUIRE:
        if (stall_seen) begin
          band_next  = restart_band;
          state_next = PRESET;
        end else if (lock_now) begin
          state_next = TRACK;
        end else if (step_band) begin
          band_next  = band + 4'd1;
          state_next = PRESET;
        end

      TRACK:
        if (stall_seen || loss_now) begin
          band_next  = restart_band;
          lost_next  = 1'b1;
          state_next = PRESET;
        end

      default:
        state_next = WAIT_BIAS;
    endcase
  end

  // Window clear and sample blanking
  always_comb begin
    release_next = (state_next == ACQUIRE) || (state_next == TRACK);
    clear_next   = !release_next || phase_dirty;

    if (clear_next) blank_next = 2'd3;
    else if (blank != 2'd0) blank_next = blank - 2'd1;
    else blank_next = 2'd0;
  end

  // State and outputs
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      state        <= WAIT_BIAS;
      band         <= 4'd0;
      pfd_release  <= 1'b0;
      dcc_hold     <= 1'b1;
      pump_preset  <= 1'b0;
      window_clear <= 1'b1;
      locked       <= 1'b0;
      lock_lost    <= 1'b0;
      blank        <= 2'd3;
    end else begin
      state        <= state_next;
      band         <= band_next;
      pfd_release  <= release_next;
      dcc_hold     <= !release_next && (state_next != SETTLE);
      pump_preset  <= (state_next == PRESET);
      window_clear <= clear_next;
      locked       <= (state_next == TRACK);
      lock_lost    <= lost_next;
      blank        <= blank_next;
    end
  end

  assign pump_hold = 1'b0;

  // Wait counter
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) wait_count <= '0;
    else if (state_next != state) wait_count <= '0;
    else if (!wait_done) wait_count <= wait_count + 1'b1;
  end

  // Lock detect
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) clean_run <= '0;
    else if (state != ACQUIRE || !clean_now || lock_now) clean_run <= '0;
    else clean_run <= clean_run + 1'b1;
  end

  // Band search
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) low_run <= '0;
    else if (state != ACQUIRE || !low_seen || step_band) low_run <= '0;
    else if (low_run != K - 1) low_run <= low_run + 1'b1;
  end

  // Loss of lock
  // Skipped samples neither add to nor end a run of flagged samples, so a flag that persists
  // trips after L samples, which are four logic cycles apart.
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      phase_run  <= '0;
      window_run <= '0;
    end else if (state != TRACK) begin
      phase_run  <= '0;
      window_run <= '0;
    end else begin
      if (phase_clean) phase_run <= '0;
      else if (phase_dirty) phase_run <= phase_run + 1'b1;

      if (window_inside) window_run <= '0;
      else window_run <= window_run + 1'b1;
    end
  end

endmodule
