// Band search, loop closing, lock detection and reference watchdog of the PLL.
module calib (
    input  logic       \ref ,
    input  logic       vco,
    input  logic       en,
    input  logic [4:0] n,
    output logic [3:0] band,
    output logic       hold,
    output logic       pfd_en,
    output logic       div_rst_n,
    output logic [4:0] n_div,
    output logic       lock
);

  // SEQUENCER STATES
  typedef enum logic [2:0] {
    IDLE      = 3'd0,
    SAMPLE    = 3'd1,
    PRECHARGE = 3'd2,
    SEARCH    = 3'd3,
    TRACK     = 3'd4
  } state_t;

  localparam logic [4:0] N_MIN = 5'd8;
  localparam logic [4:0] N_MAX = 5'd20;
  localparam logic [3:0] PRECHARGE_LAST = 4'd7;  // 8 reference periods
  localparam logic [3:0] STEP_LAST = 4'd9;  // 10 reference periods a search step
  localparam logic [3:0] WINDOW_LAST = 4'd8;  // 9 reference periods a tracking window
  localparam logic [2:0] EXTRA_STEP = 3'd4;  // counts band k+1 after the bit 0 step
  localparam logic [3:0] LOW_WINDOWS_MAX = 4'd8;
  localparam logic [6:0] WATCHDOG_LIMIT = 7'd64;

  function automatic logic [8:0] distance(input logic [8:0] a, input logic [8:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // ENABLE SYNCHRONISER
  logic en_meta, en_sync;

  always_ff @(posedge \ref or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // VCO DOMAIN: WINDOW SYNCHRONISER AND COUNTER
  // The low two bits of the count and of the watchdog take every falling VCO edge. Their upper bits
  // are clocked through a latch and OR gate only on the edges where they can change, which takes
  // three quarters of the clock power off those flip-flops.
  logic       window;  // reference domain
  logic       window_meta, window_sync, window_last;
  logic [8:0] count;
  logic [1:0] count_low;
  logic [6:0] count_high;
  logic       count_start, count_step;
  logic       count_high_enable, count_high_open, count_high_clock;

  assign count       = {count_high, count_low};
  assign count_start = window_sync && !window_last;
  assign count_step  = window_sync && window_last && count != 9'd511;

  always_ff @(negedge vco or negedge en) begin
    if (!en) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
      count_low   <= 2'd0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_last <= window_sync;
      if (count_start) count_low <= 2'd1;
      else if (count_step) count_low <= count_low + 2'd1;
    end
  end

  // COUNT CLOCK GATE
  // The latch is open while vco is high and holds the enable through the low phase, so the gated
  // clock cannot glitch. Saturation is left to the data path to keep the enable short.
  assign count_high_enable = window_sync && (!window_last || count_low == 2'd3);

  always_latch begin
    if (vco) count_high_open = count_high_enable;
  end

  assign count_high_clock = vco || !count_high_open;

  always_ff @(negedge count_high_clock or negedge en) begin
    if (!en) count_high <= 7'd0;
    else if (!window_last) count_high <= 7'd0;
    else if (count != 9'd511) count_high <= count_high + 7'd1;
  end

  // VCO DOMAIN: REFERENCE WATCHDOG
  logic       ref_meta, ref_sync, ref_last;
  logic [6:0] idle_cycles;
  logic [1:0] idle_low;
  logic [4:0] idle_high;
  logic       ref_rise, idle_step;
  logic       idle_high_enable, idle_high_open, idle_high_clock;
  logic       stalled;

  assign idle_cycles = {idle_high, idle_low};
  assign ref_rise    = ref_sync && !ref_last;
  assign idle_step   = idle_cycles != WATCHDOG_LIMIT;

  always_ff @(negedge vco or negedge en) begin
    if (!en) begin
      ref_meta <= 1'b0;
      ref_sync <= 1'b0;
      ref_last <= 1'b0;
      idle_low <= 2'd0;
    end else begin
      ref_meta <= \ref ;
      ref_sync <= ref_meta;
      ref_last <= ref_sync;
      if (ref_rise) idle_low <= 2'd0;
      else if (idle_step) idle_low <= idle_low + 2'd1;
    end
  end

  // WATCHDOG CLOCK GATE
  assign idle_high_enable = ref_rise || idle_low == 2'd3;  // idle_low is 0 at the limit

  always_latch begin
    if (vco) idle_high_open = idle_high_enable;
  end

  assign idle_high_clock = vco || !idle_high_open;

  always_ff @(negedge idle_high_clock or negedge en) begin
    if (!en) idle_high <= 5'd0;
    else if (ref_rise) idle_high <= 5'd0;
    else idle_high <= idle_high + 5'd1;
  end

  // The counter saturates at 64, so bit 6 is a clean flop output that can act as an asynchronous reset.
  assign stalled = idle_high[4];

  // SEQUENCER RESET
  // Asserted at once by en low or a stalled reference, released by two reference edges.
  logic reset_request, reset_meta, seq_reset;

  assign reset_request = stalled || !en;

  always_ff @(posedge \ref or posedge reset_request) begin
    if (reset_request) begin
      reset_meta <= 1'b1;
      seq_reset  <= 1'b1;
    end else begin
      reset_meta <= 1'b0;
      seq_reset  <= reset_meta;
    end
  end

  // N SAMPLING
  // n is asynchronous, and its first stage can take a mix of two codes while the pins move. The
  // sequence therefore goes on only when two consecutive samples out of the second stage agree, and
  // n_div loads that registered sample, never the pins. Every register here is cleared by en alone,
  // so a watchdog restart goes straight to precharge.
  logic [4:0] n_meta, n_sample, n_last;
  logic       n_valid;
  logic       n_accept;
  state_t     state;

  assign n_accept = (state == SAMPLE) && (n_sample == n_last);

  // SAMPLING CLOCK GATE
  // These registers are needed only in idle and sample, so their clock is gated as the step counts'
  // is, with the latch open while ref is low.
  logic n_enable, n_open, n_clock;

  assign n_enable = state == IDLE || state == SAMPLE;

  always_latch begin
    if (!\ref ) n_open = n_enable;
  end

  assign n_clock = \ref && n_open;

  always_ff @(posedge n_clock or negedge en) begin
    if (!en) begin
      n_meta   <= 5'd0;
      n_sample <= 5'd0;
      n_last   <= 5'd0;
      n_valid  <= 1'b0;
      n_div    <= N_MIN;
    end else begin
      n_meta   <= n;
      n_sample <= n_meta;
      n_last   <= n_sample;
      if (n_accept) begin
        n_valid <= 1'b1;
        if (n_sample < N_MIN) n_div <= N_MIN;
        else if (n_sample > N_MAX) n_div <= N_MAX;
        else n_div <= n_sample;
      end
    end
  end

  // SEQUENCER
  logic [3:0] timer;
  logic [2:0] step;
  logic [3:0] band_low;  // band k left by the bit steps
  logic [8:0] count_below;  // count of band k
  logic [8:0] count_above;  // count of band k+1
  logic       below_valid;
  logic       loop_closed;
  logic       last_hit;
  logic [3:0] low_windows;
  logic [8:0] target;
  logic       over;
  logic       hit;
  logic [3:0] bit_mask;
  logic [3:0] band_kept;
  logic       lock_next;
  logic [8:0] count_read;

  // The count reaches the comparators only while the window is closed, so they stay still while the
  // VCO counts. Every read comes a full reference period after the window closed.
  assign count_read = window ? 9'd0 : count;

  assign target    = {1'b0, n_div, 3'b000};
  assign over      = count_read > target;
  assign hit       = count_read == target;
  assign bit_mask  = 4'b1000 >> step[1:0];
  assign band_kept = over ? (band & ~bit_mask) : band;
  assign lock_next = (hit && last_hit) ? 1'b1 : (!hit && !last_hit) ? 1'b0 : lock;

  // STEP COUNTS
  // count_below and count_above load at most once a search step, so their clock is gated as in the
  // VCO domain, with the latch open while ref is low.
  logic count_load, count_load_open, count_load_clock;

  assign count_load = n_valid && state == SEARCH && timer == STEP_LAST && step < EXTRA_STEP;

  always_latch begin
    if (!\ref ) count_load_open = count_load;
  end

  assign count_load_clock = \ref && count_load_open;

  always_ff @(posedge count_load_clock or posedge seq_reset) begin
    if (seq_reset) begin
      count_below <= 9'd0;
      count_above <= 9'd0;
    end else if (over) begin
      count_above <= count_read;
    end else begin
      count_below <= count_read;
    end
  end

  always_ff @(posedge \ref or posedge seq_reset) begin
    if (seq_reset) begin
      state       <= IDLE;
      timer       <= 4'd0;
      step        <= 3'd0;
      band        <= 4'd0;
      band_low    <= 4'd0;
      below_valid <= 1'b0;
      window      <= 1'b0;
      loop_closed <= 1'b0;
      last_hit    <= 1'b0;
      low_windows <= 4'd0;
      lock        <= 1'b0;
    end else if (!n_valid && state != IDLE && state != SAMPLE) begin
      // A state upset before n was taken must not calibrate at the reset value of n_div
      state       <= IDLE;
      loop_closed <= 1'b0;
      lock        <= 1'b0;
      window      <= 1'b0;
    end else begin
      case (state)

        // wait for enable
        IDLE: begin
          timer       <= 4'd0;
          loop_closed <= 1'b0;
          lock        <= 1'b0;
          window      <= 1'b0;
          if (en_sync && n_valid) state <= PRECHARGE;
          else if (en_sync) state <= SAMPLE;
        end

        // two equal samples of n
        SAMPLE: begin
          loop_closed <= 1'b0;
          lock        <= 1'b0;
          window      <= 1'b0;
          if (n_accept) state <= PRECHARGE;
        end

        // hold vctrl at mid-rail
        PRECHARGE: begin
          loop_closed <= 1'b0;
          lock        <= 1'b0;
          window      <= 1'b0;
          if (timer == PRECHARGE_LAST) begin
            state       <= SEARCH;
            timer       <= 4'd0;
            step        <= 3'd0;
            band        <= 4'b1000;
            below_valid <= 1'b0;
          end else begin
            timer <= timer + 4'd1;
          end
        end

        // settle one period, count for eight, read one period later
        SEARCH: begin
          loop_closed <= 1'b0;
          lock        <= 1'b0;
          window      <= timer < 4'd8;
          if (step > EXTRA_STEP) begin
            // only an upset gets here, so the search starts again
            state <= PRECHARGE;
            timer <= 4'd0;
          end else if (timer != STEP_LAST) begin
            timer <= timer + 4'd1;
          end else begin
            timer <= 4'd0;
            step  <= step + 3'd1;

            if (step != EXTRA_STEP && !over) below_valid <= 1'b1;

            if (step < 3'd3) begin
              band <= band_kept | (bit_mask >> 1);
            end else if (step == 3'd3) begin
              // Band 0 is never counted by the bit steps, so with k = 0 the extra step
              // counts band 0 and band 1 keeps its count from the bit 0 step.
              band_low <= band_kept;
              if (band_kept == 4'd15) band <= 4'd15;
              else if (!over || below_valid) band <= band_kept + 4'd1;
              else band <= 4'd0;
            end else begin
              if (band_low == 4'd15) begin
                band <= 4'd15;
              end else if (!below_valid) begin
                band <= (distance(count_read, target) <= distance(count_above, target)) ? 4'd0 : 4'd1;
              end else begin
                band <= (distance(count_below, target) <= distance(count_read, target)) ? band_low : band;
              end
              state       <= TRACK;
              loop_closed <= 1'b1;
              window      <= 1'b1;
              last_hit    <= 1'b0;
              low_windows <= 4'd0;
            end
          end
        end

        // windows of eight periods every nine
        TRACK: begin
          window <= timer != (WINDOW_LAST - 4'd1);
          if (timer != WINDOW_LAST) begin
            timer <= timer + 4'd1;
          end else begin
            timer    <= 4'd0;
            last_hit <= hit;
            lock     <= lock_next;
            if (lock_next) begin
              low_windows <= 4'd0;
            end else if (low_windows == LOW_WINDOWS_MAX - 4'd1) begin
              state       <= PRECHARGE;
              timer       <= 4'd0;
              loop_closed <= 1'b0;
              window      <= 1'b0;
            end else begin
              low_windows <= low_windows + 4'd1;
            end
          end
        end

        default: begin
          state       <= IDLE;
          loop_closed <= 1'b0;
          lock        <= 1'b0;
          window      <= 1'b0;
        end
      endcase
    end
  end

  // LOOP CONTROLS
  assign hold      = !loop_closed;
  assign pfd_en    = loop_closed;
  assign div_rst_n = loop_closed;

endmodule
