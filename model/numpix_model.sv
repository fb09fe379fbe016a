// numpix pixel model
`timescale 1ns / 1ps

module numpix_model #(
  parameter int SEED = 1
) (
  input  logic power_on,
  input  logic inject,
  input  real  charge_e,
  input  real  enc_e,
  input  real  leakage_pa,
  input  real  threshold_shift_e,
  output logic hit,
  output real  outa_mv
);

  localparam real ELECTRON = 1.602176634e-19;
  localparam int MAX_POINTS = 64;

  // Characterised figures, read from the file named by +numpix_params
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

  // State: charge still held on the input, charge seen by the amplifier's output
  real q_held;
  real q_amp;
  real t_on;
  real t_edge;
  real trip_charge_e;
  real follow;
  logic edge_pending;
  int  seed_state;
  event wake;

  // Charge to output: the gain rises towards the trip and falls past the knee
  function real transfer(input real q);
    if (q <= transfer_q[0]) return transfer_v[0] * q / transfer_q[0];
    for (int i = 1; i < points; i++)
      if (q <= transfer_q[i])
        return transfer_v[i-1] + (transfer_v[i] - transfer_v[i-1]) * (q - transfer_q[i-1])
                                 / (transfer_q[i] - transfer_q[i-1]);
    return transfer_v[points-1];
  endfunction

  // Charge whose fast hit peaks at v: a fast hit peaks below the slow transfer while the bias lines recover
  function real peak_charge(input real v);
    if (v <= peak_v[0]) return peak_q[0] * v / peak_v[0];
    for (int i = 1; i < peaks; i++)
      if (v <= peak_v[i])
        return peak_q[i-1] + (peak_q[i] - peak_q[i-1]) * (v - peak_v[i-1]) / (peak_v[i] - peak_v[i-1]);
    return peak_q[peaks-1];
  endfunction

  function real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Read the parameter file
  task read_parameters();
    // Icarus reads %s into vectors only
    logic [8*256-1:0] path;
    logic [8*32-1:0] name;
    int fd, count;
    real value, voltage;
    logic [6:0] seen;

    if (!$value$plusargs("numpix_params=%s", path)) $fatal(1, "numpix_model: no +numpix_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "numpix_model: cannot open %s", path);
    points = 0;
    peaks = 0;
    seen = '0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s", name);
      if (count != 1) break;
      if (name == "transfer" || name == "peak") begin
        if ($fscanf(fd, "%f %f", value, voltage) != 2) $fatal(1, "numpix_model: %s: bad %0s row", path, name);
        if (name == "transfer") begin
          if (points == MAX_POINTS) $fatal(1, "numpix_model: %s: more than %0d transfer rows", path, MAX_POINTS);
          if (value <= 0.0 || (points > 0 && (value <= transfer_q[points-1] || voltage < transfer_v[points-1])))
            $fatal(1, "numpix_model: %s: transfer rows must rise in charge and not fall in voltage", path);
          transfer_q[points] = value;
          transfer_v[points] = voltage;
          points++;
        end else begin
          if (peaks == MAX_POINTS) $fatal(1, "numpix_model: %s: more than %0d peak rows", path, MAX_POINTS);
          if (value <= 0.0 || voltage <= 0.0 || (peaks > 0 && (value <= peak_q[peaks-1] || voltage <= peak_v[peaks-1])))
            $fatal(1, "numpix_model: %s: peak rows must rise in charge and voltage", path);
          peak_q[peaks] = value;
          peak_v[peaks] = voltage;
          peaks++;
        end
        continue;
      end
      if ($fscanf(fd, "%f", value) != 1) $fatal(1, "numpix_model: %s: no value for %s", path, name);
      case (name)
        "reset_pa":        begin reset_pa = value;        seen[0] = 1'b1; end
        "tau_ns":          begin tau_ns = value;          seen[1] = 1'b1; end
        "delay_ns":        begin delay_ns = value;        seen[2] = 1'b1; end
        "vtrip_mv":        begin vtrip_mv = value;        seen[3] = 1'b1; end
        "vrelease_mv":     begin vrelease_mv = value;     seen[4] = 1'b1; end
        "droop_mv_per_us": begin droop_mv_per_us = value; seen[5] = 1'b1; end
        "step_ns":         begin step_ns = value;         seen[6] = 1'b1; end
        default:           $fatal(1, "numpix_model: %s: unknown parameter %s", path, name);
      endcase
    end
    $fclose(fd);

    // Refuse a file that leaves a figure out
    if (seen !== '1) $fatal(1, "numpix_model: %s: %0d of 7 parameters given", path, $countones(seen));
    if (points < 2 || peaks < 2) $fatal(1, "numpix_model: %s: need at least 2 transfer and 2 peak rows", path);
    if (reset_pa <= 0.0 || tau_ns <= 0.0 || step_ns <= 0.0 || delay_ns < 0.0)
      $fatal(1, "numpix_model: %s: reset_pa, tau_ns and step_ns must be positive", path);
    if (vrelease_mv >= vtrip_mv || vtrip_mv >= peak_v[peaks-1])
      $fatal(1, "numpix_model: %s: release below trip below the highest peak, got %f, %f, %f", path,
             vrelease_mv, vtrip_mv, peak_v[peaks-1]);
  endtask

  function logic idle();
    return q_held <= 0.0 && q_amp == 0.0 && !hit && !edge_pending;
  endfunction

  task clear();
    q_held = 0.0;
    q_amp = 0.0;
    outa_mv = 0.0;
    hit = 1'b0;
    edge_pending = 1'b0;
  endtask

  initial begin
    seed_state = SEED;
    clear();
    read_parameters();
    follow = 1.0 - $exp(-step_ns / tau_ns);
    trip_charge_e = peak_charge(vtrip_mv) + threshold_shift_e;
  end

  // Trip of this pixel, moved by its own threshold shift
  always @(threshold_shift_e) if (peaks > 1) trip_charge_e = peak_charge(vtrip_mv) + threshold_shift_e;

  // Collected charge, with the front end's noise referred to the input
  always @(posedge inject) begin
    if (power_on === 1'b1) begin
      // a downward noise draw on a small hit leaves no negative charge behind
      q_held += charge_e + enc_e * gaussian();
      if (q_held < 0.0) q_held = 0.0;
      -> wake;
    end
  end

  always @(negedge power_on) clear();

  // Time step
  always begin
    if (power_on !== 1'b1 || idle()) @(wake or posedge power_on);
    else begin
      #(step_ns);
      if (power_on === 1'b1) advance();
    end
  end

  task advance();
    real level;

    // reset current minus leakage takes the held charge back
    if (q_held > 0.0) begin
      q_held -= (reset_pa - leakage_pa) * 1e-12 * step_ns * 1e-9 / ELECTRON;
      if (q_held < 0.0) q_held = 0.0;
    end

    // amplifier follows with its own time constant
    q_amp += (q_held - q_amp) * follow;
    if (q_held <= 0.0 && q_amp < 1e-3) q_amp = 0.0;
    outa_mv = transfer(q_amp);

    // discriminator: trips on the fast peak, releases on the slow output less the restorer's droop
    level = vrelease_mv + droop_mv_per_us * ($realtime - t_on) * 1e-3;
    if (!edge_pending && (hit ? outa_mv < level : q_amp > trip_charge_e)) begin
      edge_pending = 1'b1;
      // the release level is taken where hit falls, so only the trip waits for the chain's delay
      t_edge = $realtime + (hit ? 0.0 : delay_ns);
    end
    if (edge_pending && $realtime >= t_edge) begin
      edge_pending = 1'b0;
      hit = !hit;
      if (hit) t_on = $realtime;
    end
  endtask

endmodule
