`timescale 1ns / 1fs

module logic_bench;

  localparam realtime PERIOD = 100.0;  // 10 MHz reference
  localparam realtime LOCK_LIMIT = 15000.0;
  localparam int TRACK_CODE = 4;
  localparam int IDLE_CODE = 0;
  localparam int SAMPLE_CODE = 1;
  localparam int PRECHARGE_CODE = 2;
  localparam int SEARCH_CODE = 3;
  localparam int CALIBRATION_PERIODS = 58;  // precharge and five search steps

  logic       ref_clock = 1'b0;
  logic       en = 1'b0;
  logic [4:0] n = 5'd16;
  logic [3:0] band;
  logic       hold, pfd_en, div_rst_n, lock, vco, fb, up, dn;
  logic [4:0] n_div;

  pll_loop dut (
      .ref_clock (ref_clock),
      .en        (en),
      .n         (n),
      .band      (band),
      .hold      (hold),
      .pfd_en    (pfd_en),
      .div_rst_n (div_rst_n),
      .n_div     (n_div),
      .lock      (lock),
      .vco       (vco),
      .fb        (fb),
      .up        (up),
      .dn        (dn)
  );

  // REFERENCE
  // Rising edges 10 ns after each 100 ns mark. A stopped reference rests at ref_rest.
  bit   ref_running = 1'b1;
  logic ref_rest = 1'b0;

  initial begin
    #10;
    forever begin
      ref_clock = ref_running ? 1'b1 : ref_rest;
      #(PERIOD / 2);
      ref_clock = ref_running ? 1'b0 : ref_rest;
      #(PERIOD / 2);
    end
  end

  // EDGE COUNTERS
  int      vco_falls = 0;
  int      falls_at_ref_edge = 0;
  realtime last_ref_edge = 0.0;

  always @(posedge ref_clock) begin
    last_ref_edge = $realtime;
    falls_at_ref_edge = vco_falls;
  end

  always @(negedge vco) vco_falls++;

  // CASE RECORD
  string case_name;
  int    case_errors;
  string first_error;
  int    failures = 0;
  int    epoch = 0;  // bumped by every deliberate disturbance

  function automatic void fail(input string what);
    if (case_errors == 0) first_error = what;
    case_errors++;
  endfunction

  task automatic begin_case(input string name);
    case_name   = name;
    case_errors = 0;
    first_error = "";
    epoch++;
  endtask

  task automatic end_case();
    if (case_errors == 0) begin
      $display("case %s: pass", case_name);
    end else begin
      failures++;
      if (case_errors == 1) $display("case %s: FAIL (%s)", case_name, first_error);
      else $display("case %s: FAIL (%s, and %0d more)", case_name, first_error, case_errors - 1);
    end
  endtask

  bit verbose = 1'b0;

  function automatic void detail(input string what);
    if (verbose) $display("  %s: %s", case_name, what);
  endfunction

  function automatic int limited(input int value);
    return value < 8 ? 8 : value > 20 ? 20 : value;
  endfunction

  // LOCK ONLY IN TRACKING
  // Judged 1 ns after every reference edge. A forced state is judged from the first edge after release.
  bit state_forced = 1'b0;

  always @(posedge ref_clock) begin
    #1;
    if (en && !state_forced && lock === 1'b1 && dut.logic_core.state !== TRACK_CODE)
      fail($sformatf("lock high in state %0d at %.1f us", dut.logic_core.state, $realtime / 1000.0));
    if (en && !state_forced && dut.logic_core.state > TRACK_CODE)
      fail($sformatf("unused state %0d held at %.1f us", dut.logic_core.state, $realtime / 1000.0));
  end

  // LOCK DETECTOR SCOREBOARD
  // Windows of 8 reference periods every 9 start at the edge that closes the loop. The bench counts
  // falling VCO edges in each window on its own, and predicts lock after each window: two counts of
  // exactly 8N raise it, two other counts drop it, and 8 windows in a row without lock reopen the loop.
  int windows_scored = 0;

  always @(negedge hold) if (en === 1'b1) score_track();

  task automatic score_track();
    int  my_epoch, target, start, count, low_windows, window;
    bit  hit, last_hit, lock_model, restart;
    my_epoch    = epoch;
    target      = 8 * n_div;
    last_hit    = 1'b0;
    lock_model  = 1'b0;
    low_windows = 0;
    start = vco_falls;
    for (window = 0;; window++) begin
      for (int period = 0; period < 8; period++) begin
        @(posedge ref_clock);
        if (period == 7) count = vco_falls - start;
        #1;
        if (epoch != my_epoch) return;
        if (hold !== 1'b0) begin
          fail($sformatf("loop reopened inside tracking window %0d at %.2f us", window,
                         $realtime / 1000.0));
          return;
        end
      end

      @(posedge ref_clock);
      start = vco_falls;
      #1;
      if (epoch != my_epoch) return;
      hit        = count == target;
      lock_model = (hit && last_hit) ? 1'b1 : (!hit && !last_hit) ? 1'b0 : lock_model;
      last_hit   = hit;
      low_windows = lock_model ? 0 : low_windows + 1;
      restart    = low_windows == 8;
      windows_scored++;

      if (lock !== lock_model) begin
        fail($sformatf("lock %b after tracking window %0d (count %0d, target %0d), expected %b",
                       lock, window, count, target, lock_model));
        lock_model = lock;
      end
      if (restart && hold !== 1'b1) begin
        fail($sformatf("loop still closed after 8 windows without lock at %.2f us", $realtime / 1000.0));
      end
      if (hold !== 1'b0) begin
        if (!restart)
          fail($sformatf("loop reopened after tracking window %0d at %.2f us", window,
                         $realtime / 1000.0));
        return;
      end
    end
  endtask

  // STATE TRACE
  int state_trace[$];

  always @(dut.logic_core.state) state_trace.push_back(dut.logic_core.state);

  function automatic int first_busy_state();
    foreach (state_trace[i]) if (state_trace[i] != IDLE_CODE) return state_trace[i];
    return -1;
  endfunction

  // N CHANGE LOG
  realtime n_change_time[$];
  int      n_change_new[$];

  task automatic set_n(input int value);
    n_change_time.push_back($realtime);
    n_change_new.push_back(value);
    n = value[4:0];
  endtask

  // An edge at the very instant that n changed may have seen either value.
  function automatic bit n_seen(input int value, input realtime t);
    int earlier, later;
    earlier = -1;
    later  = -1;
    foreach (n_change_time[i]) begin
      if (n_change_time[i] < t - 0.0001) begin
        earlier = n_change_new[i];
        later  = n_change_new[i];
      end else if (n_change_time[i] <= t + 0.0001) begin
        later = n_change_new[i];
      end
    end
    return value == earlier || value == later;
  endfunction

  // START OF A RUN
  // en low for 300 ns, then high 10 ns before a reference edge.
  realtime t_enable;

  task automatic start_run(input int n_value);
    prepare_run(n_value);
    state_trace.delete();
    t_enable = $realtime;
    en = 1'b1;
  endtask

  // Leaves en low on a 100 ns mark, one period before the next.
  task automatic prepare_run(input int n_value);
    en = 1'b0;
    ref_running = 1'b1;
    n_change_time.delete();
    n_change_new.delete();
    set_n(n_value);
    dut.loop.ring_scale = 1.0;
    dut.loop.apply_draw();
    #300;
    align();
  endtask

  task automatic align();
    #(PERIOD - ($realtime - PERIOD * $floor($realtime / PERIOD)));
  endtask

  // N TAKEN
  // A value held on two consecutive reference edges after en rose and no later than t
  function automatic bit n_held(input int value, input realtime t);
    realtime sample_time;
    sample_time = t_enable + 10.0;
    while (sample_time + PERIOD <= t + 0.0001) begin
      if (n_seen(value, sample_time) && n_seen(value, sample_time + PERIOD)) return 1'b1;
      sample_time += PERIOD;
    end
    return 1'b0;
  endfunction

  // n_div as the logic took it, judged when the sequence goes on
  task automatic check_n_taken(input realtime t_accept, input int first, input int second);
    int accepted;
    if (n_div < 8 || n_div > 20) fail($sformatf("n_div %0d outside 8 to 20", n_div));
    accepted = -1;
    for (int value = 0; value < 32; value++)
      if (limited(value) == n_div && n_held(value, t_accept)) accepted = value;
    if (accepted < 0)
      fail($sformatf("n_div %0d taken %.0f ns after en without two equal samples", n_div,
                     t_accept - t_enable));
    if (n_div != limited(first) && n_div != limited(second))
      fail($sformatf("n_div %0d is neither %0d nor %0d", n_div, first, second));
  endtask

  // WAITS WITH A LIMIT
  task automatic wait_lock(input realtime limit, output bit locked);
    locked = 1'b0;
    fork
      begin
        wait (lock === 1'b1);
        locked = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  task automatic wait_close(input realtime limit, output bit closed);
    closed = 1'b0;
    fork
      begin
        wait (hold === 1'b0);
        closed = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  // LOCKED LOOP CHECKS
  // n_div as asked, the band nearest the target at the hold level, vctrl inside the pump's window,
  // lock held for six windows, and exactly N falling VCO edges in each of eight reference periods.
  task automatic check_locked(input int ratio);
    real target_hz, best, error, low_hz, high_hz;
    int  chosen;

    if (n_div != ratio) fail($sformatf("n_div %0d, expected %0d", n_div, ratio));
    chosen    = band;
    target_hz = ratio * 1.0e7;
    best      = 1.0e30;
    for (int code = 0; code < 16; code++) begin
      error = dut.loop.vco_frequency(code, dut.loop.hold_v) - target_hz;
      if (error < 0.0) error = -error;
      if (error < best) best = error;
    end
    error = dut.loop.vco_frequency(chosen, dut.loop.hold_v) - target_hz;
    if (error < 0.0) error = -error;

    // Two counts of 1.25 MHz cover the phase of the counting window.
    if (error > best + 2.5e6)
      fail($sformatf("band %0d is %.2f MHz from %0d MHz at the hold level, nearest band %.2f MHz", chosen,
                     error / 1.0e6, ratio * 10, best / 1.0e6));
    low_hz  = dut.loop.vco_frequency(chosen, 0.35);
    high_hz = dut.loop.vco_frequency(chosen, 0.85);
    if (target_hz < low_hz || target_hz > high_hz)
      fail($sformatf("band %0d spans %.1f to %.1f MHz, not %0d MHz", chosen, low_hz / 1.0e6,
                     high_hz / 1.0e6, ratio * 10));
    check_track_lock(ratio);
  endtask

  task automatic check_track_lock(input int ratio);
    real vctrl_v;
    int  start, count;
    bit  dropped;

    dut.loop.advance();
    vctrl_v = dut.loop.vctrl;
    if (vctrl_v < 0.35 || vctrl_v > 0.85) fail($sformatf("vctrl %.3f V at lock", vctrl_v));
    detail($sformatf("lock %.2f us after en, band %0d, vctrl %.3f V, n_div %0d, %0d windows scored so far",
                     ($realtime - t_enable) / 1000.0, band, vctrl_v, n_div, windows_scored));

    dropped = 1'b0;
    fork
      begin
        @(negedge lock);
        dropped = 1'b1;
      end
      begin
        @(posedge ref_clock);
        start = vco_falls;
        for (int period = 0; period < 8; period++) begin
          @(posedge ref_clock);
          count = vco_falls - start;
          start = vco_falls;
          if (count != ratio)
            fail($sformatf("%0d VCO cycles in reference period %0d after lock, expected %0d", count,
                           period, ratio));
        end
        #(6 * 9 * PERIOD - 9 * PERIOD);
      end
    join_any
    disable fork;
    if (dropped) fail($sformatf("lock fell at %.2f us, within six windows of rising", $realtime / 1000.0));
  endtask

  // A full calibration: enable, lock within the limit, then the locked checks.
  task automatic lock_from(input realtime t_start, input int ratio, input string what);
    bit      locked;
    realtime left;
    left = LOCK_LIMIT - ($realtime - t_start);
    wait_lock(left > 0.0 ? left : 0.0, locked);
    if (!locked) begin
      fail($sformatf("no lock within 15 us of %s (band %0d)", what, band));
      return;
    end
    check_locked(ratio);
  endtask

  // Loop closing time, which shows that precharge and the whole search ran again.
  task automatic check_full_calibration(input realtime t_start, input string what);
    bit closed;
    wait_close(LOCK_LIMIT, closed);
    if (!closed) begin
      fail($sformatf("loop not closed within 15 us of %s", what));
      return;
    end
    detail($sformatf("loop closed %.2f us after %s", ($realtime - t_start) / 1000.0, what));
    if ($realtime - t_start < CALIBRATION_PERIODS * PERIOD)
      fail($sformatf("loop closed %.2f us after %s, too soon for precharge and search",
                     ($realtime - t_start) / 1000.0, what));
  endtask

  // EVERY LEGAL N
  task automatic case_every_n(input int ratio);
    begin_case($sformatf("n_%0d", ratio));
    start_run(ratio);
    lock_from(t_enable, ratio, "en");
    end_case();
  endtask

  // ILLEGAL N
  task automatic case_illegal_n(input int value);
    begin_case($sformatf("n_%0d_limited", value));
    start_run(value);
    repeat (6) @(posedge ref_clock);
    #1;
    if (dut.logic_core.state == SAMPLE_CODE || dut.logic_core.state == IDLE_CODE)
      fail("n not taken within six reference periods of en");
    if (n_div != limited(value)) fail($sformatf("n_div %0d, expected %0d", n_div, limited(value)));
    lock_from(t_enable, limited(value), "en");
    end_case();
  endtask

  // ENABLE DROPPED
  // Every output must go to its reset level at once and stay there while en is low.
  task automatic drop_enable(input realtime low_time);
    epoch++;
    en = 1'b0;
    #0.001;
    check_reset_outputs("at once");
    for (int i = 1; i <= 4; i++) begin
      #(low_time / 5);
      check_reset_outputs($sformatf("%.0f ns into en low", i * low_time / 5));
    end
    #(low_time / 5);
  endtask

  task automatic check_reset_outputs(input string when);
    if (lock !== 1'b0) fail($sformatf("lock %b %s", lock, when));
    if (hold !== 1'b1) fail($sformatf("hold %b %s", hold, when));
    if (pfd_en !== 1'b0) fail($sformatf("pfd_en %b %s", pfd_en, when));
    if (div_rst_n !== 1'b0) fail($sformatf("div_rst_n %b %s", div_rst_n, when));
  endtask

  task automatic enable_again(input bit aligned);
    if (aligned) align();
    else #37.3;
    state_trace.delete();
    t_enable = $realtime;
    en = 1'b1;
    fork
      check_full_calibration(t_enable, "en returning");
      lock_from(t_enable, 16, "en returning");
    join
    if (first_busy_state() != SAMPLE_CODE)
      fail($sformatf("state %0d first after en returned, expected n sampling", first_busy_state()));
  endtask

  task automatic case_enable_in_search();
    begin_case("en_low_during_search");
    start_run(16);
    #2345.6;
    if (hold !== 1'b1 || dut.logic_core.state != SEARCH_CODE) fail("search not running when en fell");
    drop_enable(250.0);
    enable_again(1'b0);
    end_case();
  endtask

  task automatic case_enable_locked();
    bit locked;
    begin_case("en_low_while_locked");
    start_run(16);
    wait_lock(LOCK_LIMIT, locked);
    if (!locked) fail("no first lock");
    #2017.3;
    drop_enable(250.0);
    enable_again(1'b1);
    end_case();
  endtask

  // REFERENCE STOPPED
  // The watchdog must reset the sequencer within 64 VCO cycles (plus its synchroniser) of the
  // last reference edge and within 1.3 us, hold it there while the reference is away, and restart
  // at precharge when the reference returns.
  task automatic stop_reference(input logic rest_level, input realtime away);
    realtime t_stop, step;
    int      cycles;
    bit      fired;
    epoch++;
    @(posedge ref_clock);
    #1;
    ref_rest    = rest_level;
    ref_running = 1'b0;
    t_stop      = $realtime;

    fired = 1'b0;
    fork
      begin
        wait (dut.logic_core.state == IDLE_CODE);
        fired = 1'b1;
      end
      #2000;
    join_any
    disable fork;
    #0.001;
    if (!fired) begin
      fail($sformatf("sequencer still in state %0d 2 us after the reference stopped", dut.logic_core.state));
    end else begin
      cycles = vco_falls - falls_at_ref_edge;
      if ($realtime - last_ref_edge > 1300.0)
        fail($sformatf("watchdog fired %.2f us after the last edge", ($realtime - last_ref_edge) / 1000.0));
      if (cycles < 64 || cycles > 68) fail($sformatf("watchdog fired after %0d VCO cycles", cycles));
      detail($sformatf("watchdog fired %.3f us and %0d VCO cycles after the last edge",
                       ($realtime - last_ref_edge) / 1000.0, cycles));
      check_reset_outputs("after the watchdog");
    end

    step = (away - ($realtime - t_stop)) / 4;
    repeat (4) begin
      #(step);
      check_reset_outputs("while the reference is stopped");
      if (dut.logic_core.state != IDLE_CODE)
        fail($sformatf("state %0d while the reference is stopped", dut.logic_core.state));
    end
  endtask

  task automatic resume_reference();
    realtime t_resume;
    align();
    state_trace.delete();
    ref_running = 1'b1;
    @(posedge ref_clock);
    t_resume = $realtime;
    fork
      check_full_calibration(t_resume, "the reference returning");
      lock_from(t_resume, 16, "the reference returning");
    join
    if (first_busy_state() != PRECHARGE_CODE)
      fail($sformatf("state %0d first after the reference returned, expected precharge",
                     first_busy_state()));
  endtask

  task automatic case_reference_in_search();
    begin_case("reference_stopped_during_search");
    start_run(16);
    #3000;
    if (dut.logic_core.state != SEARCH_CODE) fail("search not running when the reference stopped");
    stop_reference(1'b0, 3000.0);
    resume_reference();
    end_case();
  endtask

  task automatic case_reference_locked();
    bit locked;
    begin_case("reference_stopped_while_locked");
    start_run(16);
    wait_lock(LOCK_LIMIT, locked);
    if (!locked) fail("no first lock");
    #1500;
    stop_reference(1'b1, 3000.0);
    resume_reference();
    end_case();
  endtask

  // STATE ENCODINGS
  // The state register is forced 30 ns after a reference edge with the sequencer out of reset.
  // Unused codes must go to idle on the next edge, lock must stay low outside tracking from that
  // edge on, and the logic must end locked at the ratio that n asks for.
  logic [2:0] forced_code;

  // Icarus refuses to force an enum with a plain vector, and the bench cannot name the type
  // to cast to, so the code is deposited. It holds until the next reference edge, as a force
  // released before that edge would.
  task automatic force_state(input int code);
    epoch++;
    forced_code = code[2:0];
    #30;
    state_forced = 1'b1;
    $deposit(dut.logic_core.state, forced_code);
    #10;
    if (dut.logic_core.state !== forced_code) fail($sformatf("state %0d not taken", code));
    @(posedge ref_clock);
    #0.001;
    state_forced = 1'b0;
    if (code > TRACK_CODE && dut.logic_core.state != IDLE_CODE)
      fail($sformatf("unused code %0d went to state %0d", code, dut.logic_core.state));
  endtask

  task automatic wait_tracking_lock(input realtime limit, output bit locked);
    locked = 1'b0;
    fork
      begin
        wait (lock === 1'b1 && dut.logic_core.state == TRACK_CODE);
        locked = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  // Forced in the first period after the sequencer reset is released, before n is taken.
  task automatic case_power_up_state(input int code);
    bit locked;
    begin_case($sformatf("power_up_state_%0d", code));
    start_run(16);
    wait (dut.logic_core.seq_reset === 1'b0);
    force_state(code);

    // A forced search or tracking state may run out its own sequence and restart before locking.
    wait_tracking_lock(30000.0, locked);
    if (!locked) fail($sformatf("no lock within 30 us of release (state %0d)", dut.logic_core.state));
    else check_locked(16);
    end_case();
  endtask

  task automatic case_state_while_locked(input int code);
    bit locked;
    begin_case($sformatf("state_%0d_while_locked", code));
    start_run(16);
    wait_lock(LOCK_LIMIT, locked);
    if (!locked) fail("no first lock");
    repeat (21) @(posedge ref_clock);
    force_state(code);
    wait_tracking_lock(30000.0, locked);
    if (!locked) fail($sformatf("no lock within 30 us of release (state %0d)", dut.logic_core.state));
    else check_locked(16);
    end_case();
  endtask

  // N CHANGED NEAR EN
  // n moves from first to second at the given time from en's rise, which falls 10 ns before a
  // reference edge. The accepted value must be one the logic saw on two consecutive reference
  // edges, and the loop must lock at its legal ratio.
  task automatic case_n_change(input string name, input int first, input int second,
                               input realtime offset);
    realtime t_accept;
    begin_case(name);
    prepare_run(first);
    if (offset < 0.0) begin
      #(PERIOD + offset);
      set_n(second);
      #(-offset);
    end
    state_trace.delete();
    t_enable = $realtime;
    en = 1'b1;
    if (offset >= 0.0) begin
      #(offset);
      set_n(second);
    end

    wait_accept(t_accept);
    if (t_accept >= 0.0) check_n_taken(t_accept, first, second);
    lock_from(t_enable, n_div, "en");
    end_case();
  endtask

  // Leaves t_accept at the edge on which the sequence went on, or -1 if it did not within 3 us.
  task automatic wait_accept(output realtime t_accept);
    t_accept = -1.0;
    fork
      begin
        wait (dut.logic_core.state == PRECHARGE_CODE);
        t_accept = $realtime;
      end
      #3000;
    join_any
    disable fork;
    if (t_accept < 0.0) fail("n never accepted");
  endtask

  // N MOVING ACROSS A SAMPLING EDGE
  // The bits of n move in two groups that straddle the given reference edge after en by lead on
  // either side, so that edge alone sees the code in between (from 12 to 18 that is 30 or 0).
  task automatic case_n_skew(input string name, input int first, input int second, input int between,
                             input int edge_index, input realtime lead);
    realtime t_accept;
    begin_case(name);
    prepare_run(first);
    state_trace.delete();
    t_enable = $realtime;
    en = 1'b1;
    #(10.0 + (edge_index - 1) * PERIOD - lead);
    set_n(between);
    #(2 * lead);
    set_n(second);

    wait_accept(t_accept);
    if (t_accept >= 0.0) begin
      check_n_taken(t_accept, first, second);
      if (n_div == limited(between) && n_div != limited(first) && n_div != limited(second))
        fail($sformatf("n_div %0d taken from the code seen on one edge", n_div));
    end
    lock_from(t_enable, n_div, "en");
    end_case();
  endtask

  // N MOVING AFTER IT WAS TAKEN
  // n moves delay after the edge on which the sequence went on. n_div must keep the taken value
  // through the search and lock at it.
  task automatic case_n_after_accept(input string name, input int first, input int second,
                                     input realtime delay);
    realtime t_accept;
    int      taken;
    bit      moved;
    begin_case(name);
    start_run(first);
    wait_accept(t_accept);
    if (t_accept >= 0.0) begin
      check_n_taken(t_accept, first, first);
      taken = n_div;
      #(delay);
      set_n(second);

      moved = 1'b0;
      fork
        begin
          @(n_div);
          moved = 1'b1;
        end
        wait (lock === 1'b1);
        #(LOCK_LIMIT);
      join_any
      disable fork;
      if (moved) fail($sformatf("n_div moved from %0d to %0d after the sequence went on", taken, n_div));
      lock_from(t_enable, limited(first), "en");
    end
    end_case();
  endtask

  // VCO STEP AFTER LOCK
  // The ring moves by a fraction while locked, and lock must drop within three windows. A step
  // beyond the reach of the band must restart the sequence at precharge after 8 windows without
  // lock. A smaller step may instead be followed by the closed loop, and then vctrl at the new lock
  // must still lie inside the pump's window. Either way the loop must lock again.
  task automatic case_vco_step(input string name, input real scale, input bit must_restart);
    bit      locked, dropped, opened;
    realtime t_step, t_restart;
    begin_case(name);
    start_run(16);
    wait_lock(LOCK_LIMIT, locked);
    if (!locked) fail("no first lock");
    #1234.5;
    t_step = $realtime;
    dut.loop.ring_scale = scale;
    dut.loop.apply_draw();

    dropped = 1'b0;
    fork
      begin
        @(negedge lock);
        dropped = 1'b1;
      end
      #(3 * 9 * PERIOD);
    join_any
    disable fork;
    if (!dropped) fail("lock held for three windows after the step");
    else detail($sformatf("lock fell %.2f us after the step", ($realtime - t_step) / 1000.0));

    opened = 1'b0;
    fork
      begin
        wait (hold === 1'b1);
        opened = 1'b1;
      end
      wait (lock === 1'b1);
      #(10 * 9 * PERIOD);
    join_any
    disable fork;

    if (opened) begin
      t_restart = $realtime;
      detail($sformatf("sequence restarted %.2f us after the step", (t_restart - t_step) / 1000.0));
      if (dut.logic_core.state != PRECHARGE_CODE)
        fail($sformatf("state %0d after the restart, expected precharge", dut.logic_core.state));
      fork
        check_full_calibration(t_restart, "the restart");
        lock_from(t_restart, 16, "the restart");
      join
    end else if (must_restart) begin
      dut.loop.advance();
      fail($sformatf("no restart within ten windows of the step (lock %b, vctrl %.3f V)", lock,
                     dut.loop.vctrl));
    end else if (lock !== 1'b1) begin
      fail("neither lock nor a restart within ten windows of the step");
    end else begin
      dut.loop.advance();
      detail($sformatf("loop followed the step, lock again %.2f us after it, vctrl %.3f V",
                       ($realtime - t_step) / 1000.0, dut.loop.vctrl));
      check_track_lock(16);
    end
    end_case();
  endtask

  // CASE LIST
  string params;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "logic_bench: +params=FILE missing");
    verbose = $test$plusargs("verbose");
    dut.loop.load(params);

    for (int ratio = 8; ratio <= 20; ratio++) case_every_n(ratio);

    case_illegal_n(0);
    case_illegal_n(7);
    case_illegal_n(21);
    case_illegal_n(31);

    case_enable_in_search();
    case_enable_locked();

    case_reference_in_search();
    case_reference_locked();

    for (int code = 0; code < 8; code++) case_power_up_state(code);
    for (int code = 0; code < 8; code++) case_state_while_locked(code);

    case_n_change("n_change_edge_before_en", 12, 18, -90.0);
    case_n_change("n_change_edge_after_en", 12, 18, 10.0);
    case_n_change("n_change_first_sample", 12, 18, 210.0);
    case_n_change("n_change_second_sample", 12, 18, 310.0);
    case_n_change("n_change_between_samples", 12, 18, 260.0);
    case_n_change("n_change_to_illegal", 16, 27, 310.0);
    case_n_change("n_change_between_first_edges", 12, 18, 60.0);
    case_n_change("n_change_between_second_edges", 12, 18, 160.0);
    case_n_skew("n_skew_first_edge_high", 12, 18, 30, 1, 0.05);
    case_n_skew("n_skew_second_edge_high", 12, 18, 30, 2, 0.05);
    case_n_skew("n_skew_third_edge_high", 12, 18, 30, 3, 0.05);
    case_n_skew("n_skew_fourth_edge_high", 12, 18, 30, 4, 0.05);
    case_n_skew("n_skew_first_edge_low", 12, 18, 0, 1, 0.05);
    case_n_skew("n_skew_second_edge_low", 12, 18, 0, 2, 0.05);
    case_n_skew("n_skew_third_edge_low", 12, 18, 0, 3, 0.05);
    case_n_skew("n_skew_fourth_edge_low", 12, 18, 0, 4, 0.05);
    case_n_after_accept("n_after_accept_same_edge", 12, 18, 0.0);
    case_n_after_accept("n_after_accept_hold_window", 12, 30, 0.05);
    case_n_after_accept("n_after_accept_next_period", 12, 0, 60.0);

    case_vco_step("vco_step_up_8pct", 1.08, 1'b0);
    case_vco_step("vco_step_down_8pct", 0.92, 1'b0);
    case_vco_step("vco_step_up_40pct", 1.40, 1'b1);
    case_vco_step("vco_step_down_30pct", 0.70, 1'b1);

    if (windows_scored == 0) $fatal(1, "logic_bench: no tracking window was scored");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
