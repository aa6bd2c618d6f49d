// Single-vector wrapper of calib for the d_cosim model in ngspice.
module calib_cosim (
    input  logic [7:0]  pins_in,
    output logic [12:0] pins_out
);

  // d_cosim maps the first pin of each bracket list to the vector's MSB.
  logic       ref_clock, vco, en;
  logic [4:0] n;
  logic [3:0] band;
  logic       hold, pfd_en, div_rst_n, lock;
  logic [4:0] n_div;

  assign {ref_clock, vco, en, n[0], n[1], n[2], n[3], n[4]} = pins_in;

  calib core (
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

  assign pins_out = {band[0], band[1], band[2], band[3], hold, pfd_en, div_rst_n,
                     n_div[0], n_div[1], n_div[2], n_div[3], n_div[4], lock};

endmodule
