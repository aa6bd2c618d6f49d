// Calibration and lock of the modelled loop over every N and over process draws.
`timescale 1ns / 1fs

module model_sweep;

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
  // 10 MHz with its rising edges 10 ns after each 100 ns mark, where en rises.
  initial begin
    #10;
    forever begin
      ref_clock = 1'b1;
      #50;
      ref_clock = 1'b0;
      #50;
    end
  end

  // ONE CALIBRATION
  // Lock time runs from en to the first rise of lock, or to limit_us without one.
  real limit_us;

  task automatic run_once(input int n_value, output bit locked, output real lock_us,
                          output real vctrl_v, output int band_code, output real closing_pct);
    real t_enable;
    en = 1'b0;
    n = n_value[4:0];
    #300;
    #(100.0 - ($realtime - 100.0 * $floor($realtime / 100.0)));
    t_enable = $realtime;
    en = 1'b1;
    fork
      @(posedge lock);
      #(1000.0 * limit_us);
    join_any
    disable fork;
    locked = lock;
    lock_us = ($realtime - t_enable) / 1000.0;
    dut.loop.advance();
    vctrl_v = dut.loop.vctrl;
    band_code = band;
    closing_pct = (dut.loop.closing_frequency / (n_div * 10.0e6) - 1.0) * 100.0;
  endtask

  // PROCESS DRAW
  // Draw 0 is the corner itself.
  int seed;

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic set_draw(input int draw);
    dut.loop.ring_scale = 1.0;
    dut.loop.up_scale = 1.0;
    dut.loop.dn_scale = 1.0;
    for (int k = 0; k < 15; k++) dut.loop.step_scale[k] = 1.0;
    if (draw > 0) begin
      dut.loop.ring_scale = 1.0 + dut.loop.sigma_ring * gauss();
      for (int k = 0; k < 15; k++) dut.loop.step_scale[k] = 1.0 + dut.loop.sigma_step * gauss();
      dut.loop.up_scale = 1.0 + dut.loop.sigma_up * gauss();
      dut.loop.dn_scale = 1.0 + dut.loop.sigma_dn * gauss();
    end
    dut.loop.apply_draw();
  endtask

  // SWEEP
  // Draw 0 runs every N. A process draw stops at its first failing N, where a run fails when it
  // has not locked, locked later than lock_limit_us, or locked with vctrl outside vctrl_low to
  // vctrl_high. The printed values are read back and judged, so that the stop agrees with the
  // bench's own reading of the records.
  string params, record;
  int draws, n_first, n_last, band_code;
  bit locked, fails;
  real lock_us, vctrl_v, closing_pct, lock_limit_us, vctrl_low, vctrl_high;
  real printed_lock_us, printed_vctrl_v;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_sweep: +params=FILE missing");
    if (!$value$plusargs("draws=%d", draws)) draws = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("n_first=%d", n_first)) n_first = 8;
    if (!$value$plusargs("n_last=%d", n_last)) n_last = 20;
    if (!$value$plusargs("lock_limit_us=%f", lock_limit_us)) lock_limit_us = 15.0;
    if (!$value$plusargs("vctrl_low=%f", vctrl_low)) vctrl_low = 0.35;
    if (!$value$plusargs("vctrl_high=%f", vctrl_high)) vctrl_high = 0.85;
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 16.0;
    dut.loop.load(params);

    for (int draw = 0; draw <= draws; draw++) begin
      set_draw(draw);
      for (int n_value = n_first; n_value <= n_last; n_value++) begin
        run_once(n_value, locked, lock_us, vctrl_v, band_code, closing_pct);
        record = $sformatf("run draw=%0d n=%0d locked=%0d lock_us=%.4f vctrl_v=%.5f band=%0d closing_pct=%.3f",
                           draw, n_value, locked, lock_us, vctrl_v, band_code, closing_pct);
        $display("%s", record);
        if ($sscanf(record, "run draw=%*d n=%*d locked=%*d lock_us=%f vctrl_v=%f",
                    printed_lock_us, printed_vctrl_v) != 2)
          $fatal(1, "model_sweep: cannot read back %s", record);
        fails = !locked || printed_lock_us > lock_limit_us ||
                printed_vctrl_v < vctrl_low || printed_vctrl_v > vctrl_high;
        if (draw > 0 && fails) break;
      end
    end
    $display("done");
    $finish;
  end

endmodule
