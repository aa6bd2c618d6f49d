`timescale 1ns / 1fs

module logic_reset;

  localparam int SCENARIOS = 4;
  localparam int OUTPUT_BITS = 16;
  localparam realtime RESET_AT = 5.0;  // en driven low from unknown
  localparam realtime ENABLE_AT = 2000.0;  // 10 ns before a reference edge
  localparam realtime END_AT = ENABLE_AT + 2000.0;
  localparam int SAMPLES_IN_RESET = 6;
  localparam int SAMPLES_ENABLED = 20;

  // SCENARIOS
  // 0: reference running, VCO stopped low (the ring is off while en is low), n unknown
  // 1: both clocks stopped low until 1 us, n unknown
  // 2: both clocks running through the reset, n unknown
  // 3: both clocks unknown until 1 us, n floating
  string scenario_name[SCENARIOS] = '{"reference_only", "clocks_stopped", "clocks_running",
                                      "clocks_unknown"};

  logic       ref_clock[SCENARIOS];
  logic       vco[SCENARIOS];
  logic       en = 1'bx;
  logic [4:0] n[SCENARIOS];
  logic [3:0] band[SCENARIOS];
  logic       hold[SCENARIOS], pfd_en[SCENARIOS], div_rst_n[SCENARIOS], lock[SCENARIOS];
  logic [4:0] n_div[SCENARIOS];

  for (genvar s = 0; s < SCENARIOS; s++) begin : dut
    calib logic_core (
        .\ref      (ref_clock[s]),
        .vco       (vco[s]),
        .en        (en),
        .n         (n[s]),
        .band      (band[s]),
        .hold      (hold[s]),
        .pfd_en    (pfd_en[s]),
        .div_rst_n (div_rst_n[s]),
        .n_div     (n_div[s]),
        .lock      (lock[s])
    );
  end

  // CLOCKS
  // The reference has its rising edges 10 ns after each 100 ns mark. The VCO runs near 160 MHz
  // with no fixed phase to the reference. Its toggles also wake the selection below at 1 us.
  logic ref_free = 1'b0;
  logic vco_free = 1'b0;

  initial begin
    #10;
    forever begin
      ref_free = 1'b1;
      #50;
      ref_free = 1'b0;
      #50;
    end
  end

  initial begin
    #1.7;
    forever #3.125 vco_free = !vco_free;
  end

  always_comb begin
    ref_clock[0] = ref_free;
    vco[0]       = en === 1'b1 ? vco_free : 1'b0;
    ref_clock[1] = $realtime < 1000.0 ? 1'b0 : ref_free;
    vco[1]       = en === 1'b1 ? vco_free : 1'b0;
    ref_clock[2] = ref_free;
    vco[2]       = vco_free;
    ref_clock[3] = $realtime < 1000.0 ? 1'bx : ref_free;
    vco[3]       = $realtime < 1000.0 ? 1'bx : en === 1'b1 ? vco_free : 1'b0;
  end

  // N
  // Unknown or floating through the reset, and legal and stable from 300 ns before en rises.
  initial begin
    n[0] = 5'bxxxxx;
    n[1] = 5'bxxxxx;
    n[2] = 5'bxxxxx;
    n[3] = 5'bzzzzz;
    #(ENABLE_AT - 300.0);
    for (int s = 0; s < SCENARIOS; s++) n[s] = 5'd16;
  end

  // OUTPUT CHECK
  // Every output bit is watched without a break from the reset on, and also sampled at set times.
  bit checking = 1'b0;
  bit unknown_seen[SCENARIOS][OUTPUT_BITS];
  int samples = 0;

  function automatic logic [OUTPUT_BITS-1:0] outputs(input int s);
    return {lock[s], n_div[s], div_rst_n[s], pfd_en[s], hold[s], band[s]};
  endfunction

  function automatic string bit_name(input int index);
    if (index < 4) return $sformatf("band[%0d]", index);
    if (index == 4) return "hold";
    if (index == 5) return "pfd_en";
    if (index == 6) return "div_rst_n";
    if (index < 12) return $sformatf("n_div[%0d]", index - 7);
    return "lock";
  endfunction

  function automatic void check_outputs();
    logic [OUTPUT_BITS-1:0] value;
    if (!checking) return;
    for (int s = 0; s < SCENARIOS; s++) begin
      value = outputs(s);
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(value[i]) && !unknown_seen[s][i]) begin
          unknown_seen[s][i] = 1'b1;
          $display("%s: %s is %b at %.3f us", scenario_name[s], bit_name(i), value[i],
                   $realtime / 1000.0);
        end
    end
  endfunction

  always @(band[0] or hold[0] or pfd_en[0] or div_rst_n[0] or n_div[0] or lock[0] or
           band[1] or hold[1] or pfd_en[1] or div_rst_n[1] or n_div[1] or lock[1] or
           band[2] or hold[2] or pfd_en[2] or div_rst_n[2] or n_div[2] or lock[2] or
           band[3] or hold[3] or pfd_en[3] or div_rst_n[3] or n_div[3] or lock[3] or checking)
    check_outputs();

  // RESET AND ENABLE
  realtime reset_times[SAMPLES_IN_RESET] = '{10.0, 100.0, 500.0, 999.0, 1001.0, 1900.0};
  int      unknown_bits;

  initial begin
    for (int s = 0; s < SCENARIOS; s++)
      for (int i = 0; i < OUTPUT_BITS; i++) unknown_seen[s][i] = 1'b0;

    #(RESET_AT);
    en = 1'b0;
    #1;
    checking = 1'b1;
    check_outputs();

    foreach (reset_times[k]) begin
      #(reset_times[k] - $realtime);
      check_outputs();
      samples++;
    end

    #(ENABLE_AT - $realtime);
    en = 1'b1;
    repeat (SAMPLES_ENABLED) begin
      #100;
      check_outputs();
      samples++;
    end

    #(END_AT - $realtime);
    if (samples != SAMPLES_IN_RESET + SAMPLES_ENABLED) $fatal(1, "logic_reset: %0d samples taken", samples);
    if (hold[0] !== 1'b1 || n_div[0] !== 5'd16)
      $fatal(1, "logic_reset: the sequence did not start (hold %b, n_div %b)", hold[0], n_div[0]);

    unknown_bits = 0;
    for (int s = 0; s < SCENARIOS; s++) begin
      for (int i = 0; i < OUTPUT_BITS; i++) unknown_bits += unknown_seen[s][i];
    end
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
