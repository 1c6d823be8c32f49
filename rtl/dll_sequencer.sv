`timescale 1ps/1ps

// Start-up sequencer, band search and lock detector of the quadrature DLL, run on clk_logic.
// From reset or a restart it holds the corrector at mid-scale, lets it settle once with the
// detector held and vctrl preset, and then freezes it until lock. The detector is released after
// each preset, and the search steps to the next band whenever vctrl stays below its window for K
// cycles, or retries the band after a stall. Lock follows LOCK_CYCLES clean logic cycles, after
// which the corrector runs again, and a stall, L flagged samples or L cycles outside the window
// drop it.
module dll_sequencer #(
  parameter int BIAS_WAIT      = 2,
  parameter int PRESET_WAIT    = 3,
  parameter int SETTLE_WAIT    = 9,
  parameter int RELEASE_BLANK  = 3,
  parameter int LOCK_CYCLES    = 3,
  parameter int K              = 16,
  parameter int L              = 20,
  parameter int SEARCH_TIMEOUT = 2048
) (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       early_seen,
  input  logic       late_seen,
  input  logic       stall_seen,
  input  logic       low_seen,
  input  logic       high_seen,
  input  logic [3:0] start_band,
  input  logic       start_direct,
  input  logic       auto_relock,
  input  logic       restart,
  output logic [3:0] band,
  output logic       pfd_release,
  output logic       dcc_hold,
  output logic       dcc_freeze,
  output logic       pump_preset,
  output logic       window_clear,
  output logic       locked,
  output logic       lock_lost,
  output logic       cal_fail
);

  // A restart holds the window clear for at least two cycles, so that no stall sample from
  // before the restart is still in the synchronisers when the detector is released.
  localparam int PRESET_CYCLES = (PRESET_WAIT < 2) ? 2 : PRESET_WAIT;
  localparam int WAIT_LONGER   = (BIAS_WAIT > PRESET_CYCLES) ? BIAS_WAIT : PRESET_CYCLES;
  localparam int WAIT_SETTLE   = (WAIT_LONGER > SETTLE_WAIT) ? WAIT_LONGER : SETTLE_WAIT;
  localparam int WAIT_MAX      = (WAIT_SETTLE > RELEASE_BLANK) ? WAIT_SETTLE : RELEASE_BLANK;

  typedef enum logic [2:0] {WAIT_BIAS, PRESET, SETTLE, ACQUIRE, TRACK, STOPPED} state_t;

  state_t state, state_next;
  logic [3:0] band_next, restart_band;
  logic lost_next, fail_next;

  logic [$clog2(WAIT_MAX + 1)-1:0] wait_count;
  logic [$clog2(LOCK_CYCLES + 1)-1:0] clean_run;
  logic [$clog2(K + 1)-1:0] low_run, high_run;
  logic [$clog2(L + 1)-1:0] phase_run, window_run;
  logic [$clog2(SEARCH_TIMEOUT + 1)-1:0] search_count;
  logic [1:0] blank, blank_next;
  logic late_in_run;

  logic release_next, clear_next;
  logic wait_done, blind, lock_now, step_band, slow_fail, fast_fail, timeout, loss_now;
  logic [$clog2(WAIT_MAX + 1)-1:0] wait_count_next;
  logic [$clog2(SEARCH_TIMEOUT + 1)-1:0] search_count_next;
  logic wait_done_next;

  // Clock gate
  // The gate opens whenever any register below could change, so a closed gate only ever
  // holds values that the logic would have kept anyway.
  logic gated_clk, active;

  assign active = (state != TRACK && state != STOPPED) || restart
                  || early_seen || late_seen || stall_seen || low_seen || high_seen
                  || blank != 2'd0 || phase_run != '0 || window_run != '0;

  sky130_fd_sc_hd__dlclkp gate (.CLK(clk_logic), .GATE(active), .GCLK(gated_clk));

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
    lock_now  = clean_now && (clean_run == LOCK_CYCLES - 1);
    step_band = !start_direct && low_seen && (low_run == K - 1) && (band != 4'd15);
    slow_fail = !start_direct && low_seen && (low_run == K - 1) && (band == 4'd15);
    fast_fail = !start_direct && high_seen && (high_run == K - 1) && (band == 4'd0)
                && (late_in_run || late_seen);
    loss_now  = (phase_dirty && (phase_run == L - 1)) || (!window_inside && (window_run == L - 1));
  end

  always_comb begin
    state_next = state;
    band_next  = band;
    lost_next  = lock_lost;
    fail_next  = cal_fail;

    if (restart) begin
      state_next = WAIT_BIAS;
      band_next  = restart_band;
      lost_next  = 1'b0;
      fail_next  = 1'b0;
    end else begin
      case (state)
        // The band is loaded from the first cycle, so a direct start runs the line at its
        // own band while the corrector settles.
        WAIT_BIAS: begin
          band_next = restart_band;
          if (wait_done) state_next = SETTLE;
        end

        // The corrector settles here, once after each restart. It moves ck_in's rising edge,
        // the detector's reference, so it must not run while the loop acquires.
        SETTLE:
          if (timeout) begin
            fail_next  = 1'b1;
            state_next = STOPPED;
          end else if (wait_done) begin
            state_next = PRESET;
          end

        PRESET:
          if (timeout) begin
            fail_next  = 1'b1;
            state_next = STOPPED;
          end else if (wait_done) begin
            state_next = ACQUIRE;
          end

        // A stall retries the same band from the preset, because a stall says nothing about
        // the band, and a return to band 0 would repeat the same stall.
        ACQUIRE:
          if (timeout || slow_fail || fast_fail) begin
            fail_next  = 1'b1;
            state_next = STOPPED;
          end else if (stall_seen) begin
            state_next = PRESET;
          end else if (lock_now) begin
            state_next = TRACK;
          end else if (step_band) begin
            band_next  = band + 4'd1;
            state_next = PRESET;
          end

        TRACK:
          if (stall_seen || loss_now) begin
            lost_next = 1'b1;
            if (auto_relock) begin
              band_next  = restart_band;
              state_next = PRESET;
            end else begin
              state_next = STOPPED;
            end
          end

        STOPPED: ;

        default:
          state_next = WAIT_BIAS;
      endcase
    end
  end

  // Window clear and sample blanking
  // The window is also held clear for RELEASE_BLANK cycles after the release. The loop settles
  // in that time, and the clear then starts the qualification at once instead of waiting for
  // the settling flags to come through the synchronisers.
  always_comb begin
    release_next = (state_next == ACQUIRE) || (state_next == TRACK);
    blind        = (state_next == ACQUIRE) && (state != ACQUIRE || !wait_done);
    clear_next   = !release_next || blind || phase_dirty;

    if (clear_next) blank_next = 2'd3;
    else if (blank != 2'd0) blank_next = blank - 2'd1;
    else blank_next = 2'd0;
  end

  // State and outputs
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= WAIT_BIAS;
      band         <= 4'd0;
      pfd_release  <= 1'b0;
      dcc_hold     <= 1'b1;
      pump_preset  <= 1'b0;
      window_clear <= 1'b1;
      locked       <= 1'b0;
      lock_lost    <= 1'b0;
      cal_fail     <= 1'b0;
      blank        <= 2'd3;
    end else begin
      state        <= state_next;
      band         <= band_next;
      pfd_release  <= release_next;
      dcc_hold     <= (state_next == WAIT_BIAS);
      // The preset is applied from the bias wait on, so a direct start also begins from the
      // preset and takes no extra cycles for it.
      pump_preset  <= (state_next == WAIT_BIAS) || (state_next == SETTLE) || (state_next == PRESET);
      window_clear <= clear_next;
      locked       <= (state_next == TRACK);
      lock_lost    <= lost_next;
      cal_fail     <= fail_next;
      blank        <= blank_next;
    end
  end

  // Wait counter and search time-out
  // Both ends are decoded from the next count into flip-flops, one cycle ahead, because the
  // decode of the count itself into the state logic did not fit a cycle at the slow corner.
  always_comb begin
    if (state_next != state || state_next == TRACK || state_next == STOPPED) wait_count_next = '0;
    else if (!wait_done) wait_count_next = wait_count + 1'b1;
    else wait_count_next = wait_count;

    case (state_next)
      WAIT_BIAS: wait_done_next = (wait_count_next == BIAS_WAIT - 1);
      SETTLE:    wait_done_next = (wait_count_next == SETTLE_WAIT - 1);
      ACQUIRE:   wait_done_next = (wait_count_next == RELEASE_BLANK - 1);
      default:   wait_done_next = (wait_count_next == PRESET_CYCLES - 1);
    endcase

    if (restart || state_next == WAIT_BIAS || state_next == TRACK || state_next == STOPPED)
      search_count_next = '0;
    else if (!timeout) search_count_next = search_count + 1'b1;
    else search_count_next = search_count;
  end

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count   <= '0;
      wait_done    <= (BIAS_WAIT == 1);
      search_count <= '0;
      timeout      <= 1'b0;
    end else begin
      wait_count   <= wait_count_next;
      wait_done    <= wait_done_next;
      search_count <= search_count_next;
      timeout      <= (search_count_next == SEARCH_TIMEOUT - 1);
    end
  end

  // Lock detect
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) clean_run <= '0;
    else if (state != ACQUIRE || !clean_now || lock_now) clean_run <= '0;
    else clean_run <= clean_run + 1'b1;
  end

  // Band search
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      low_run     <= '0;
      high_run    <= '0;
      late_in_run <= 1'b0;
    end else begin
      if (state != ACQUIRE || state_next != ACQUIRE || !low_seen) low_run <= '0;
      else if (low_run != K - 1) low_run <= low_run + 1'b1;

      if (state != ACQUIRE || state_next != ACQUIRE || !high_seen || band != 4'd0) begin
        high_run    <= '0;
        late_in_run <= 1'b0;
      end else begin
        if (high_run != K - 1) high_run <= high_run + 1'b1;
        if (late_seen) late_in_run <= 1'b1;
      end
    end
  end

  // Loss of lock
  // Skipped samples neither add to nor end a run of flagged samples, so a flag that persists
  // trips after L samples, which are four logic cycles apart.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_run  <= '0;
      window_run <= '0;
    end else if (state != TRACK || state_next != TRACK) begin
      phase_run  <= '0;
      window_run <= '0;
    end else begin
      if (phase_clean) phase_run <= '0;
      else if (phase_dirty) phase_run <= phase_run + 1'b1;

      if (window_inside) window_run <= '0;
      else window_run <= window_run + 1'b1;
    end
  end

  // Corrector freeze
  // The corrector runs only in SETTLE and in lock. Run one logic cycle in sixteen after lock, its
  // frozen control drifted and the duty fell to 38 to 40% within 200 cycles (loop bench).
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n)
      dcc_freeze <= 1'b1;
    else
      dcc_freeze <= (state_next != SETTLE) && (state_next != TRACK);
  end

endmodule
