// numpix model charge scan
`timescale 1ns / 1ps

module numpix_scan;

  // A hit must come this soon after the charge, as in the yield bench
  localparam real WINDOW_NS = 1000.0;
  localparam real GAP_NS = 2000.0;

  logic power_on = 1'b0;
  logic inject = 1'b0;
  real charge_e = 0.0;
  real enc_e = 0.0;
  real leakage_pa = 0.0;
  real threshold_shift_e = 0.0;
  logic hit;
  real outa_mv;
  real t_rise, t_fall;

  numpix_model #(.SEED(7)) dut (
    .power_on, .inject, .charge_e, .enc_e, .leakage_pa, .threshold_shift_e, .hit, .outa_mv
  );

  always @(posedge hit) t_rise = $realtime;
  always @(negedge hit) t_fall = $realtime;

  // One injection: 1 if the pixel fired in the window, with its time over threshold
  task automatic trial(input real charge, output logic fired, output real tot_ns);
    wait (!hit && outa_mv == 0.0);
    #(GAP_NS);
    charge_e = charge;
    inject = 1'b1;
    fork
      @(posedge hit);
      #(WINDOW_NS);
    join_any
    disable fork;
    inject = 1'b0;
    fired = hit;
    tot_ns = 0.0;
    if (fired) begin
      wait (!hit);
      tot_ns = t_fall - t_rise;
    end
  endtask

  initial begin
    string stimulus, results;
    int in_fd, out_fd, rows, trials, fired_count;
    real shift, noise, leakage, charge, tot_sum, tot_ns;
    logic fired;

    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "numpix_scan: no +stimulus=FILE");
    if (!$value$plusargs("results=%s", results)) $fatal(1, "numpix_scan: no +results=FILE");
    in_fd = $fopen(stimulus, "r");
    if (in_fd == 0) $fatal(1, "numpix_scan: cannot open %s", stimulus);
    out_fd = $fopen(results, "w");
    if (out_fd == 0) $fatal(1, "numpix_scan: cannot write %s", results);
    $fdisplay(out_fd, "# shift_e enc_e leakage_pa charge_e trials fired tot_mean_us");

    // Power up with no charge
    #100 power_on = 1'b1;
    if (hit !== 1'b0) $fatal(1, "numpix_scan: hit is %b after power-up", hit);

    // Each row: pixel shift, noise and leakage, then the charge and how often to inject it
    rows = 0;
    while ($fscanf(in_fd, "%f %f %f %f %d", shift, noise, leakage, charge, trials) == 5) begin
      threshold_shift_e = shift;
      enc_e = noise;
      leakage_pa = leakage;
      fired_count = 0;
      tot_sum = 0.0;
      for (int i = 0; i < trials; i++) begin
        trial(charge, fired, tot_ns);
        if (fired === 1'bx) $fatal(1, "numpix_scan: hit unknown after %0g e-", charge);
        fired_count += fired;
        tot_sum += tot_ns;
      end
      $fdisplay(out_fd, "%.4f %.4f %.4f %.4f %0d %0d %.6f", shift, noise, leakage, charge, trials, fired_count,
                fired_count > 0 ? tot_sum / fired_count * 1e-3 : 0.0);
      rows++;
    end
    if (!$feof(in_fd)) $fatal(1, "numpix_scan: %s: unreadable row after %0d rows", stimulus, rows);
    if (rows == 0) $fatal(1, "numpix_scan: %s has no rows", stimulus);
    $fclose(in_fd);
    $fclose(out_fd);
    $display("numpix_scan: %0d rows written to %s", rows, results);
    $finish;
  end

endmodule
