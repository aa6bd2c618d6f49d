// Switching activity of the routed calib netlist in the locked loop, driven by the loop model.
`timescale 1ns / 1fs

module activity_tb;

  logic       ref_clock = 1'b0;
  logic       en = 1'b0;
  logic [4:0] n = 5'd16;
  wire  [3:0] band;
  wire        hold, pfd_en, div_rst_n, lock;
  wire  [4:0] n_div;
  logic       vco, fb, up, dn;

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
  // 10 MHz with its rising edges 10 ns after each 100 ns mark
  initial begin
    #10;
    forever begin
      ref_clock = 1'b1;
      #50;
      ref_clock = 1'b0;
      #50;
    end
  end

  // RUN
  localparam real REFERENCE_NS = 100.0;
  localparam int WINDOW_PERIODS = 9;

  string params, sdf, vcd;
  int windows;
  real limit_ns = 16000.0;
  real t_enable, t_lock;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "activity_tb: +params=FILE missing");
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "activity_tb: +vcd=FILE missing");
    if (!$value$plusargs("windows=%d", windows)) windows = 2;
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut.logic_core);
    dut.loop.load(params);

    // en rises 10 ns before a reference edge
    #300;
    t_enable = $realtime;
    en = 1'b1;

    fork
      @(posedge lock);
      #(limit_ns);
    join_any
    disable fork;
    if (lock !== 1'b1) $fatal(1, "activity_tb: no lock within %.0f ns of en", limit_ns);
    t_lock = $realtime;
    $display("lock_us = %.4f band = %0d n_div = %0d", (t_lock - t_enable) / 1000.0, band, n_div);

    // LOCKED INTERVAL
    // Lock rises as a tracking window ends, so the dump spans whole windows from there.
    // Depth 2 takes the cells' pins, which the power report annotates.
    $dumpfile(vcd);
    $dumpvars(2, dut.logic_core);
    fork
      #(windows * WINDOW_PERIODS * REFERENCE_NS);
      @(negedge lock) $fatal(1, "activity_tb: lock fell at %.1f ns", $realtime);
    join_any
    disable fork;
    $dumpflush;

    if ((^{band, hold, pfd_en, div_rst_n, n_div, lock}) === 1'bx)
      $fatal(1, "activity_tb: unknown output while locked");
    if (n_div !== 5'd16) $fatal(1, "activity_tb: n_div is %0d, not 16", n_div);
    $display("dump_ns = %.1f windows = %0d", $realtime - t_lock, windows);
    $finish;
  end

endmodule
