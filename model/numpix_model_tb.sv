// numpix model bench
`timescale 1ns / 1ps

module numpix_model_tb;

  localparam real ELECTRON = 1.602176634e-19;
  localparam int MAX_POINTS = 64;
  localparam real GAP_NS = 2000.0;
  localparam real POWER_NS = 2000.0;
  localparam real HOLD_NS = 1000.0;

  // Tolerances: time over threshold and its leakage ratio as fractions, charge either side of a firing point
  localparam real TOT_TOLERANCE = 0.01;
  localparam real RATIO_TOLERANCE = 0.01;
  localparam real MARGIN_E = 5.0;

  logic power_on = 1'b0;
  logic inject = 1'b0;
  real charge_e = 0.0;
  real enc_e = 0.0;
  real leakage_pa = 0.0;
  real threshold_shift_e = 0.0;
  logic hit;
  real outa_mv;

  numpix_model dut (
    .power_on, .inject, .charge_e, .enc_e, .leakage_pa, .threshold_shift_e, .hit, .outa_mv
  );

  // Figures from the model's file
  real reset_pa;
  real tau_ns;
  real delay_ns;
  real vtrip_mv;
  real vrelease_mv;
  real droop_mv_per_us;
  real step_ns;
  real transfer_q[MAX_POINTS];
  real transfer_v[MAX_POINTS];
  int  points;
  real peak_q[MAX_POINTS];
  real peak_v[MAX_POINTS];
  int  peaks;

  int passed = 0;
  int failed = 0;

  // Watch hit and outa
  int  unknown_hits = 0;
  int  rises = 0;
  real t_rise = -1.0;
  real t_fall = -1.0;
  real t_cross = -1.0;
  logic armed = 1'b0;
  real outa_peak = 0.0;

  always @(hit) begin
    if (hit !== 1'b0 && hit !== 1'b1) begin
      unknown_hits++;
      $display("numpix_model_tb: hit is %b at %0.3f ns", hit, $realtime);
    end
  end

  always @(posedge hit) begin
    rises++;
    t_rise = $realtime;
    armed = 1'b1;
  end

  always @(negedge hit) t_fall = $realtime;

  // Release crossing: outa below the release level, droop counted from the rise of hit
  always @(outa_mv) begin
    if ((outa_mv < 0.0 ? -outa_mv : outa_mv) > outa_peak) outa_peak = outa_mv < 0.0 ? -outa_mv : outa_mv;
    if (armed && outa_mv < vrelease_mv + droop_mv_per_us * ($realtime - t_rise) * 1e-3) begin
      armed = 1'b0;
      t_cross = $realtime;
    end
  end

  task check(input logic ok, input string what);
    if (ok) begin
      passed++;
      $display("numpix_model_tb: PASS %s", what);
    end else begin
      failed++;
      $display("numpix_model_tb: FAIL %s", what);
    end
  endtask

  task read_parameters();
    // Icarus reads %s into vectors only
    logic [8*256-1:0] path;
    logic [8*32-1:0] name;
    int fd;
    real value, voltage;

    if (!$value$plusargs("numpix_params=%s", path)) $fatal(1, "numpix_model_tb: no +numpix_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "numpix_model_tb: cannot open %s", path);
    points = 0;
    peaks = 0;
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name == "transfer" || name == "peak") begin
        if ($fscanf(fd, "%f %f", value, voltage) != 2) $fatal(1, "numpix_model_tb: %s: bad %0s row", path, name);
        if (name == "transfer") begin
          transfer_q[points] = value;
          transfer_v[points] = voltage;
          points++;
        end else begin
          peak_q[peaks] = value;
          peak_v[peaks] = voltage;
          peaks++;
        end
        continue;
      end
      if ($fscanf(fd, "%f", value) != 1) $fatal(1, "numpix_model_tb: %s: no value for %0s", path, name);
      case (name)
        "reset_pa":        reset_pa = value;
        "tau_ns":          tau_ns = value;
        "delay_ns":        delay_ns = value;
        "vtrip_mv":        vtrip_mv = value;
        "vrelease_mv":     vrelease_mv = value;
        "droop_mv_per_us": droop_mv_per_us = value;
        "step_ns":         step_ns = value;
        default:           $fatal(1, "numpix_model_tb: %s: unknown parameter %0s", path, name);
      endcase
    end
    $fclose(fd);
  endtask

  // Reference equations
  function real transfer(input real q);
    if (q <= transfer_q[0]) return transfer_v[0] * q / transfer_q[0];
    for (int i = 1; i < points; i++)
      if (q <= transfer_q[i])
        return transfer_v[i-1] + (transfer_v[i] - transfer_v[i-1]) * (q - transfer_q[i-1])
                                 / (transfer_q[i] - transfer_q[i-1]);
    return transfer_v[points-1];
  endfunction

  function real peak_charge(input real v);
    if (v <= peak_v[0]) return peak_q[0] * v / peak_v[0];
    for (int i = 1; i < peaks; i++)
      if (v <= peak_v[i])
        return peak_q[i-1] + (peak_q[i] - peak_q[i-1]) * (v - peak_v[i-1]) / (peak_v[i] - peak_v[i-1]);
    return peak_q[peaks-1];
  endfunction

  function real drain_rate(input real leakage);
    return (reset_pa - leakage) * 1e-12 / ELECTRON * 1e-9;
  endfunction

  // Amplifier charge s ns after q lands: the lagged ramp, then the lagged decay once the input is empty
  function automatic real amp_charge(input real q, input real rate, input real s);
    real empty;

    empty = q / rate;
    if (s > empty) return amp_charge(q, rate, empty) * $exp(-(s - empty) / tau_ns);
    return q * (1.0 - $exp(-s / tau_ns)) - rate * (s - tau_ns * (1.0 - $exp(-s / tau_ns)));
  endfunction

  function automatic real trip_time(input real q, input real rate, input real trip);
    real low, high, middle;

    low = 0.0;
    high = tau_ns * $ln(1.0 + q / (rate * tau_ns));
    if (amp_charge(q, rate, high) <= trip) return -1.0;
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (amp_charge(q, rate, middle) > trip) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  function automatic real release_time(input real q, input real rate, input real rise);
    real low, high, middle;

    low = rise;
    high = q / rate + 20.0 * tau_ns;
    repeat (60) begin
      middle = (low + high) / 2.0;
      if (transfer(amp_charge(q, rate, middle)) < vrelease_mv + droop_mv_per_us * (middle - rise) * 1e-3)
        high = middle;
      else low = middle;
    end
    return high;
  endfunction

  function automatic real expected_tot(input real q, input real rate, input real trip);
    real rise;

    rise = trip_time(q, rate, trip) + delay_ns;
    return release_time(q, rate, rise) - rise;
  endfunction

  // Smallest charge whose lagged peak passes the trip: the reset drains rate * tau * ln(1 + q / (rate * tau)) first
  function automatic real firing_charge(input real trip, input real rate);
    real q;

    q = trip;
    repeat (50) q = trip + rate * tau_ns * $ln(1.0 + q / (rate * tau_ns));
    return q;
  endfunction

  function automatic real limit_ns(input real q);
    return 4.0 * q / drain_rate(leakage_pa) + 20.0 * tau_ns + 2.0 * delay_ns + 10.0 * step_ns;
  endfunction

  function real difference(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // Wait for the pixel at rest, cycling the power if it does not settle
  task automatic rest(input real limit);
    fork
      wait (hit === 1'b0 && outa_mv == 0.0);
      #(limit);
    join_any
    disable fork;
    if (!(hit === 1'b0 && outa_mv == 0.0)) begin
      $display("numpix_model_tb: not at rest after %0.1f ns, power cycled", limit);
      power_on = 1'b0;
      #100 power_on = 1'b1;
    end
    #(GAP_NS);
  endtask

  // Inject one charge and wait for hit to rise
  task automatic strike(input real charge, input real limit, output logic fired, output real rise_ns);
    real t_inject;

    armed = 1'b0;
    t_cross = -1.0;
    charge_e = charge;
    t_inject = $realtime;
    inject = 1'b1;
    fork
      @(posedge hit);
      #(limit);
    join_any
    disable fork;
    inject = 1'b0;
    fired = hit === 1'b1;
    rise_ns = fired ? $realtime - t_inject : -1.0;
  endtask

  // Fire one charge from rest: whether hit rose, how soon after the inject, and for how long
  task automatic shot(input real charge, output logic fired, output real rise_ns, output real tot_ns);
    real limit, t_on;

    limit = limit_ns(charge);
    rest(limit);
    strike(charge, limit, fired, rise_ns);
    tot_ns = -1.0;
    if (fired) begin
      t_on = $realtime;
      fork
        wait (hit !== 1'b1);
        #(limit);
      join_any
      disable fork;
      if (hit === 1'b0) tot_ns = $realtime - t_on;
    end

    // Let the monitors of this time step run before their times are read
    #1;
  endtask

  initial begin
    logic fired;
    real rate, trip, fire_e, rise_ns, tot_ns, tot_clean_ns, tot_leak_ns, t_off;
    real rise_expected, tot_expected, tot_leak_expected, ratio, ratio_expected, shifted_e;

    // Read the file after the model has, so a bad file is the model's refusal
    #0.5;
    read_parameters();
    rate = drain_rate(0.0);
    trip = peak_charge(vtrip_mv);
    fire_e = firing_charge(trip, rate);

    // Check the power off at the start
    #0.5;
    check(hit === 1'b0 && outa_mv == 0.0, $sformatf("power off: hit %b, outa_mv %0.3f mV, expected 0 and 0", hit,
                                                    outa_mv));

    // Inject with the power off
    charge_e = 1200.0;
    #100 inject = 1'b1;
    #100 inject = 1'b0;
    #(HOLD_NS);
    check(hit === 1'b0 && outa_mv == 0.0 && rises == 0,
          $sformatf("inject with power off: hit %b, %0d rises, outa_mv %0.3f mV, expected 0, 0 and 0", hit, rises,
                    outa_mv));

    // Power on with no charge held
    rises = 0;
    outa_peak = 0.0;
    power_on = 1'b1;
    #(POWER_NS);
    check(hit === 1'b0 && rises == 0 && outa_peak == 0.0,
          $sformatf("power on after that inject: hit %b, %0d rises, outa_mv peak %0.3f mV, expected 0, 0 and 0", hit,
                    rises, outa_peak));

    // Fire a known charge
    rise_expected = trip_time(1200.0, rate, trip) + delay_ns;
    tot_expected = expected_tot(1200.0, rate, trip);
    shot(1200.0, fired, rise_ns, tot_clean_ns);
    check(fired && difference(rise_ns, rise_expected) <= step_ns,
          $sformatf("1200 e-: hit rises %0.1f ns after the inject, expected %0.1f ns within one %0g ns step", rise_ns,
                    rise_expected, step_ns));
    check(fired && difference(tot_clean_ns, tot_expected) <= TOT_TOLERANCE * tot_expected,
          $sformatf("1200 e-: time over threshold %0.4f us, expected %0.4f us within %0g %%", tot_clean_ns * 1e-3,
                    tot_expected * 1e-3, 100.0 * TOT_TOLERANCE));
    check(fired && t_cross >= 0.0 && t_fall >= t_cross && t_fall - t_cross <= step_ns,
          $sformatf("1200 e-: hit falls %0.1f ns after outa_mv passes the release level, expected 0 within %0g ns",
                    t_fall - t_cross, step_ns));

    // Try charges either side of the trip
    shot(trip - 50.0, fired, rise_ns, tot_ns);
    check(!fired, $sformatf("%0.1f e- (trip %0.1f e- less 50 e-) stays silent", trip - 50.0, trip));
    shot(fire_e - MARGIN_E, fired, rise_ns, tot_ns);
    check(!fired, $sformatf("%0.1f e- (%0g e- below the firing point %0.1f e-) stays silent", fire_e - MARGIN_E,
                            MARGIN_E, fire_e));
    shot(fire_e + MARGIN_E, fired, rise_ns, tot_ns);
    check(fired, $sformatf("%0.1f e- (%0g e- above the firing point %0.1f e-) fires", fire_e + MARGIN_E, MARGIN_E,
                           fire_e));

    // Add leakage against the reset current
    leakage_pa = 3.0;
    tot_leak_expected = expected_tot(1200.0, drain_rate(leakage_pa), trip);
    shot(1200.0, fired, rise_ns, tot_leak_ns);
    ratio = tot_clean_ns > 0.0 && tot_leak_ns > 0.0 ? tot_leak_ns / tot_clean_ns : -1.0;
    ratio_expected = tot_leak_expected / tot_expected;
    check(difference(ratio, ratio_expected) <= RATIO_TOLERANCE * ratio_expected,
          $sformatf("3 pA leakage: time over threshold %0.4f us, %0.4f times as long, expected %0.4f within %0g %%",
                    tot_leak_ns * 1e-3, ratio, ratio_expected, 100.0 * RATIO_TOLERANCE));
    leakage_pa = 0.0;

    // Shift this pixel's threshold
    threshold_shift_e = 100.0;
    shifted_e = firing_charge(trip + threshold_shift_e, rate);
    shot(shifted_e - MARGIN_E, fired, rise_ns, tot_ns);
    check(!fired, $sformatf("+100 e- shift: %0.1f e- (%0g e- below the firing point, moved %0.1f e-) stays silent",
                            shifted_e - MARGIN_E, MARGIN_E, shifted_e - fire_e));
    shot(shifted_e + MARGIN_E, fired, rise_ns, tot_ns);
    check(fired, $sformatf("+100 e- shift: %0.1f e- (%0g e- above the moved firing point %0.1f e-) fires",
                           shifted_e + MARGIN_E, MARGIN_E, shifted_e));
    threshold_shift_e = 0.0;

    // Cut the power during a hit
    rest(limit_ns(1200.0));
    strike(1200.0, limit_ns(1200.0), fired, rise_ns);
    #(HOLD_NS);
    fired = hit === 1'b1;
    power_on = 1'b0;
    t_off = $realtime;
    #0.001;
    check(fired && hit === 1'b0 && t_fall == t_off && outa_mv == 0.0,
          $sformatf("power off during a hit: hit %b, fell %0.3f ns after power_on, outa_mv %0.3f mV, %s", hit,
                    t_fall - t_off, outa_mv, "expected 0, 0 and 0"));

    // Power back on with the cut charge gone
    #(HOLD_NS);
    rises = 0;
    outa_peak = 0.0;
    power_on = 1'b1;
    #(POWER_NS);
    check(hit === 1'b0 && rises == 0 && outa_peak == 0.0,
          $sformatf("power back on: hit %b, %0d rises, outa_mv peak %0.3f mV, expected 0, 0 and 0", hit, rises,
                    outa_peak));

    // Check hit was never x or z
    check(unknown_hits == 0, $sformatf("hit x or z %0d times from time 0, expected never", unknown_hits));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "numpix_model_tb: %0d of %0d checks failed", failed, passed + failed);
    $finish;
  end

endmodule
