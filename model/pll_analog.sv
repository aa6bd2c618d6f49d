// Real-number model of the analog loop: band-switched VCO, PFD, charge pump, loop filter and divider.
`timescale 1ns / 1fs

module pll_analog (
    input  logic       ref_clock,
    input  logic       en,
    input  logic [3:0] band,
    input  logic       hold,
    input  logic       pfd_en,
    input  logic       div_rst_n,
    input  logic [4:0] n_div,
    output logic       vco,
    output logic       fb,
    output logic       up,
    output logic       dn
);

  localparam int MAX_POINTS = 16;
  localparam int BANDS = 16;
  localparam int BITS = 5;
  localparam real MISSING = -1.0e30;

  // BLOCK FIGURES FROM THE PARAMETER FILE
  real vdd = MISSING;
  int  vctrl_points = 0;
  real vctrl_grid[MAX_POINTS];
  real band_table[BANDS*MAX_POINTS];  // Hz, row per code
  real drawn_table[BANDS*MAX_POINTS];  // the same with the process draw applied
  int  pump_points = 0;
  real pump_grid[MAX_POINTS];
  real up_table[BITS*MAX_POINTS];  // A, row per weight bit
  real dn_table[BITS*MAX_POINTS];
  real pfd_reset_s = MISSING;
  real filter_r = MISSING;
  real filter_c1 = MISSING;
  real filter_c2 = MISSING;
  real hold_v = MISSING;
  real sigma_ring = MISSING;
  real sigma_step = MISSING;
  real sigma_up = MISSING;
  real sigma_dn = MISSING;

  // PROCESS DRAW
  // f(k, v) = ring_scale * (f(0, v) + sum over j < k of step_scale[j] * (f(j+1, v) - f(j, v))),
  // set by the testbench and taken up by apply_draw
  real ring_scale = 1.0;
  real step_scale[BANDS-1];
  real up_scale = 1.0;
  real dn_scale = 1.0;

  // LOOP FILTER STATE
  real vctrl = 0.0;  // C2 node
  real vc1 = 0.0;  // C1 node, behind R
  real pump_current = 0.0;  // into vctrl
  real last_update = 0.0;  // ns

  initial begin
    for (int i = 0; i < BANDS * MAX_POINTS; i++) band_table[i] = MISSING;
    for (int i = 0; i < BITS * MAX_POINTS; i++) begin
      up_table[i] = MISSING;
      dn_table[i] = MISSING;
    end
    for (int k = 0; k < BANDS - 1; k++) step_scale[k] = 1.0;
  end

  // PARAMETER FILE
  function automatic real read_number(input int fd);
    real value;
    return ($fscanf(fd, "%f", value) == 1) ? value : MISSING;
  endfunction

  task automatic load(input string path);
    int fd, index;
    string key, rest;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key[0] == "#") begin
        void'($fgets(rest, fd));
      end else if (key == "vdd") begin
        void'($fscanf(fd, "%f", vdd));
      end else if (key == "vctrl_points") begin
        void'($fscanf(fd, "%d", vctrl_points));
        if (vctrl_points < 2 || vctrl_points > MAX_POINTS) $fatal(1, "model: bad vctrl_points");
        for (int i = 0; i < vctrl_points; i++) vctrl_grid[i] = read_number(fd);
      end else if (key == "pump_points") begin
        void'($fscanf(fd, "%d", pump_points));
        if (pump_points < 2 || pump_points > MAX_POINTS) $fatal(1, "model: bad pump_points");
        for (int i = 0; i < pump_points; i++) pump_grid[i] = read_number(fd);
      end else if (key == "band") begin
        void'($fscanf(fd, "%d", index));
        if (vctrl_points == 0 || index < 0 || index >= BANDS) $fatal(1, "model: band row out of place");
        for (int i = 0; i < vctrl_points; i++) band_table[index*MAX_POINTS+i] = read_number(fd);
      end else if (key == "pump_up" || key == "pump_dn") begin
        void'($fscanf(fd, "%d", index));
        if (pump_points == 0 || index < 0 || index >= BITS) $fatal(1, "model: pump row out of place");
        for (int i = 0; i < pump_points; i++)
          if (key == "pump_up") up_table[index*MAX_POINTS+i] = read_number(fd);
          else dn_table[index*MAX_POINTS+i] = read_number(fd);
      end else if (key == "pfd_reset_s") void'($fscanf(fd, "%f", pfd_reset_s));
      else if (key == "filter_r_ohm") void'($fscanf(fd, "%f", filter_r));
      else if (key == "filter_c1_f") void'($fscanf(fd, "%f", filter_c1));
      else if (key == "filter_c2_f") void'($fscanf(fd, "%f", filter_c2));
      else if (key == "hold_v") void'($fscanf(fd, "%f", hold_v));
      else if (key == "sigma_ring") void'($fscanf(fd, "%f", sigma_ring));
      else if (key == "sigma_step") void'($fscanf(fd, "%f", sigma_step));
      else if (key == "sigma_up") void'($fscanf(fd, "%f", sigma_up));
      else if (key == "sigma_dn") void'($fscanf(fd, "%f", sigma_dn));
      else void'($fgets(rest, fd));
    end
    $fclose(fd);
    check_loaded();
    apply_draw();
  endtask

  // Every figure must come from the file, so a missing one stops the run.
  task automatic check_loaded();
    if (vdd == MISSING || vctrl_points == 0 || pump_points == 0) $fatal(1, "model: grid or vdd missing");
    for (int k = 0; k < BANDS; k++)
      for (int i = 0; i < vctrl_points; i++)
        if (!(band_table[k*MAX_POINTS+i] > 0.0)) $fatal(1, "model: band %0d point %0d missing", k, i);
    for (int b = 0; b < BITS; b++)
      for (int i = 0; i < pump_points; i++)
        if (!(up_table[b*MAX_POINTS+i] > 0.0) || !(dn_table[b*MAX_POINTS+i] > 0.0))
          $fatal(1, "model: pump bit %0d point %0d missing", b, i);
    if (!(pfd_reset_s > 0.0) || !(filter_r > 0.0) || !(filter_c1 > 0.0) || !(filter_c2 > 0.0))
      $fatal(1, "model: PFD or filter figure missing");
    if (!(hold_v > 0.0)) $fatal(1, "model: hold level missing");
    if (!(sigma_ring >= 0.0) || !(sigma_step >= 0.0) || !(sigma_up >= 0.0) || !(sigma_dn >= 0.0))
      $fatal(1, "model: spread figure missing");
  endtask

  // TABLE LOOK-UP
  // Linear between points, and along the end segment beyond them.
  typedef enum {BAND_TABLE, DRAWN_TABLE, UP_TABLE, DN_TABLE} table_t;

  function automatic real lookup(input table_t which, input int row, input real x);
    int points, i;
    real x0, x1, y0, y1;
    points = (which == BAND_TABLE || which == DRAWN_TABLE) ? vctrl_points : pump_points;
    i = 0;
    while (i < points - 2 && x > grid_point(which, i + 1)) i++;
    x0 = grid_point(which, i);
    x1 = grid_point(which, i + 1);
    y0 = table_entry(which, row * MAX_POINTS + i);
    y1 = table_entry(which, row * MAX_POINTS + i + 1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real grid_point(input table_t which, input int i);
    return (which == BAND_TABLE || which == DRAWN_TABLE) ? vctrl_grid[i] : pump_grid[i];
  endfunction

  function automatic real table_entry(input table_t which, input int i);
    case (which)
      BAND_TABLE: return band_table[i];
      DRAWN_TABLE: return drawn_table[i];
      UP_TABLE: return up_table[i];
      default: return dn_table[i];
    endcase
  endfunction

  // The draw's band table is built once, so the VCO reads one row per half period.
  task automatic apply_draw();
    real f;
    for (int i = 0; i < vctrl_points; i++) begin
      f = band_table[i];
      drawn_table[i] = ring_scale * f;
      for (int k = 1; k < BANDS; k++) begin
        f += step_scale[k-1] * (band_table[k*MAX_POINTS+i] - band_table[(k-1)*MAX_POINTS+i]);
        drawn_table[k*MAX_POINTS+i] = ring_scale * f;
      end
    end
  endtask

  // The ring never stops while enabled, so the lowest point of the table bounds it from below.
  function automatic real vco_frequency(input int code, input real v);
    return lookup(DRAWN_TABLE, code, v < vctrl_grid[0] ? vctrl_grid[0] : v);
  endfunction

  // Sum of the units of the weight bits, from the UP or the DN table
  function automatic real pump_units(input table_t which, input logic [4:0] weights, input real v);
    real i;
    i = 0.0;
    for (int b = 0; b < BITS; b++)
      if (weights[b]) i += lookup(which, b, v);
    return i;
  endfunction

  // LOOP FILTER
  // C2 on vctrl, R in series with C1. With the pump current I constant over a step, the mean
  // voltage vm = (C1 vc1 + C2 vctrl) / (C1 + C2) ramps at I / (C1 + C2), and the difference
  // d = vctrl - vc1 relaxes to I R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2).
  task automatic advance();
    real dt, total, tau, vm, d, d_final;
    dt = ($realtime - last_update) * 1.0e-9;
    last_update = $realtime;
    if (hold || !en) begin
      vctrl = hold_v;
      vc1 = hold_v;
    end else if (dt > 0.0) begin
      total = filter_c1 + filter_c2;
      tau = filter_r * filter_c1 * filter_c2 / total;
      vm = (filter_c1 * vc1 + filter_c2 * vctrl) / total + pump_current * dt / total;
      d_final = pump_current * filter_r * filter_c1 / total;
      d = d_final + (vctrl - vc1 - d_final) * $exp(-dt / tau);
      vctrl = vm + d * filter_c1 / total;
      vc1 = vm - d * filter_c2 / total;
      if (vctrl > vdd) vctrl = vdd;
      if (vctrl < 0.0) vctrl = 0.0;
    end
  endtask

  task automatic set_pump();
    advance();
    pump_current = (up ? up_scale * pump_units(UP_TABLE, n_div, vctrl) : 0.0) -
                   (dn ? dn_scale * pump_units(DN_TABLE, n_div, vctrl) : 0.0);
  endtask

  // VCO
  // Each half period is taken from vctrl at its start.
  initial vco = 1'b0;

  always begin
    if (!en) begin
      vco = 1'b0;
      @(posedge en);
    end
    advance();
    #(0.5e9 / vco_frequency(band, vctrl)) vco = !vco;
  end

  // DIVIDER
  // Counts 1 to N and wraps on a match, with the match retimed, as the transistor divider does.
  logic [4:0] div_count;

  always @(posedge vco or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_count <= 5'd0;
      fb <= 1'b0;
    end else begin
      fb <= div_count == n_div;
      div_count <= (div_count == n_div) ? 5'd1 : div_count + 5'd1;
    end
  end

  // PFD AND PUMP
  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clock) if (pfd_en && !up) begin
    up = 1'b1;
    set_pump();
  end

  always @(posedge fb) if (pfd_en && !dn) begin
    dn = 1'b1;
    set_pump();
  end

  always @(posedge up or posedge dn) if (up && dn) begin
    #(pfd_reset_s * 1.0e9);
    up = 1'b0;
    dn = 1'b0;
    set_pump();
  end

  always @(negedge pfd_en) begin
    up = 1'b0;
    dn = 1'b0;
    set_pump();
  end

  always @(hold or n_div) set_pump();

  // CLOSING FREQUENCY
  // The VCO frequency of the chosen band at the hold level, where the loop starts.
  real closing_frequency = 0.0;

  always @(negedge hold) if (en) closing_frequency = vco_frequency(band, hold_v);

endmodule
