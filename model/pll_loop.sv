// The calibration logic closed around the real-number model of the analog loop.
`timescale 1ns / 1fs

module pll_loop (
    input  logic       ref_clock,
    input  logic       en,
    input  logic [4:0] n,
    output logic [3:0] band,
    output logic       hold,
    output logic       pfd_en,
    output logic       div_rst_n,
    output logic [4:0] n_div,
    output logic       lock,
    output logic       vco,
    output logic       fb,
    output logic       up,
    output logic       dn
);

  // The routed netlist names its reference port ref, a keyword in SystemVerilog, so it is reached
  // by its escaped name, as in the RTL.
  calib logic_core (
      .\ref      (ref_clock),
      .vco       (vco),
      .en        (en),
      .n         (n),
      .band      (band),
      .hold      (hold),
      .pfd_en    (pfd_en),
      .div_rst_n (div_rst_n),
      .n_div     (n_div),
      .lock      (lock)
  );

  pll_analog loop (
      .ref_clock (ref_clock),
      .en        (en),
      .band      (band),
      .hold      (hold),
      .pfd_en    (pfd_en),
      .div_rst_n (div_rst_n),
      .n_div     (n_div),
      .vco       (vco),
      .fb        (fb),
      .up        (up),
      .dn        (dn)
  );

endmodule
