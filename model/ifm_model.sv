// ifm_model: real-number model of the appifm modulator (Icarus, -g2012).
//
//   C_int dVINT/dt = I_ped + i_ota(t)                 VINT free
//   tau_g di_ota/dt = I_out(v_in + v_n) - i_ota        the OTA's lag (R4)
//   fire_k  = VINT(kT) - VTH - v_os,cmp + v_n,cmp > 0  at each rising CLK edge
//   under_k = VINT(kT) - VRST < v_under
//   fire_k, SUB low:  VINT held at VRST from kT + t_rst_on to (k+1)T + tau_r
//   fire_k, SUB high: C_int dVINT/dt gains -I_sink from kT + t_spike to the
//                     first edge without a spike, plus t_spike (FIRE's cycle)
//   SPIKE = fire_k and UNDER = under_k from kT + t_spike / t_under for one cycle
//
// I_out(v) is the OTA's measured DC transfer (a table from ota_dc, offset
// and odd and even order terms included, held at its ends beyond the
// sweep), I_ped its pedestal; every constant comes from the parameter file
// (+params=FILE, written by model/fit_params.py from the blocks' own runs).
// i_sink, the sink's mean current over FIRE's cycle (the sub bench's packet
// times C_int / T), is needed with SUB high only.
// Noise (+noise=1, +seed=N): v_n is white with the OTA's in-band density,
// drawn every t_noise; v_n,cmp is drawn once a decision.
// The model integrates exactly between events (VINT's charge and the lag's
// state in closed form), with v_in held between the bench's steps.
`timescale 1ns/1ps
module ifm_model (
  input  wire  clk,
  input  wire  sub,       // charge-subtracting reset; left open, the basic reset
  input  real  vin,       // differential input, V
  output logic spike,
  output logic under,
  output real  vint
);
  localparam int MAX_POINTS = 2048;

  // ---- parameters, from the file
  real t_clk, vth, vrst, vdd, c_int, i_ped, tau_g, tau_r, t_rst_on;
  real v_os_cmp, t_spike, t_under, v_under;
  real vn_ota, vn_cmp, t_noise;
  real i_sink;
  logic have_sink;
  real ota_v [MAX_POINTS];
  real ota_i [MAX_POINTS];
  int  ota_n;

  // ---- state
  real i_lag;         // OTA output current behind its lag, A
  real t_last;        // time of the last update, s
  real v_held;        // input held since t_last
  real v_noise;       // OTA input noise held since t_last
  logic resetting;    // VINT held at VRST
  logic sinking;      // the sink takes i_sink off VINT
  logic sink_q;
  logic rst_on_q, rst_off_q;
  int  edge_k;         // rising edges since time 0 (the first is edge 0)
  logic fire_k, under_k; // this edge's decisions, as the spike log has them
  int  noise_on, seed;
  int  log_fd;

  function automatic real i_out(input real v);
    int lo, hi, mid;
    if (v <= ota_v[0]) return ota_i[0];
    if (v >= ota_v[ota_n - 1]) return ota_i[ota_n - 1];
    lo = 0; hi = ota_n - 1;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (ota_v[mid] <= v) lo = mid; else hi = mid;
    end
    return ota_i[lo] + (ota_i[hi] - ota_i[lo]) * (v - ota_v[lo]) / (ota_v[hi] - ota_v[lo]);
  endfunction

  function automatic real normal();   // N(0, 1), seeded
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // advance VINT and the lag from t_last to now
  task automatic advance();
    real t_now, dt, target, decay, charge;
    t_now = $realtime * 1e-9;
    dt = t_now - t_last;
    if (dt > 0.0) begin
      target = i_out(v_held + v_noise);
      decay = $exp(-dt / tau_g);
      charge = i_ped * dt + target * dt + (i_lag - target) * tau_g * (1.0 - decay);
      if (sinking) charge = charge - i_sink * dt;
      i_lag = target + (i_lag - target) * decay;
      if (resetting) vint = vrst;
      else vint = vint + charge / c_int;
      if (vint < 0.0) vint = 0.0;       // the OTA's output stops at the rails
      if (vint > vdd) vint = vdd;
      t_last = t_now;
    end
  endtask

  task automatic read_params(input string path);
    int fd, n;
    string key;
    real a, b;
    int seen;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ifm_model: can't open parameter file %s", path);
    ota_n = 0; seen = 0; have_sink = 1'b0;
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s", key);
      if (n != 1) break;
      if (key == "#") begin
        n = $fgets(key, fd);      // comment: the rest of the line
        continue;
      end
      if (key == "ota") begin
        n = $fscanf(fd, "%f %f\n", a, b);
        if (n != 2) $fatal(1, "ifm_model: bad ota line in %s", path);
        if (ota_n >= MAX_POINTS) $fatal(1, "ifm_model: more than %0d ota points", MAX_POINTS);
        if (ota_n > 0 && a <= ota_v[ota_n - 1]) $fatal(1, "ifm_model: ota table not increasing at %g", a);
        ota_v[ota_n] = a; ota_i[ota_n] = b; ota_n++;
        continue;
      end
      n = $fscanf(fd, "%f\n", a);
      if (n != 1) $fatal(1, "ifm_model: no value for %s in %s", key, path);
      if (key == "i_sink") begin
        i_sink = a;
        have_sink = 1'b1;
        continue;
      end
      seen++;
      if (key == "t_clk") t_clk = a;
      else if (key == "vth") vth = a;
      else if (key == "vrst") vrst = a;
      else if (key == "vdd") vdd = a;
      else if (key == "c_int") c_int = a;
      else if (key == "i_ped") i_ped = a;
      else if (key == "tau_g") tau_g = a;
      else if (key == "tau_r") tau_r = a;
      else if (key == "t_rst_on") t_rst_on = a;
      else if (key == "v_os_cmp") v_os_cmp = a;
      else if (key == "t_spike") t_spike = a;
      else if (key == "t_under") t_under = a;
      else if (key == "v_under") v_under = a;
      else if (key == "vn_ota") vn_ota = a;
      else if (key == "vn_cmp") vn_cmp = a;
      else if (key == "t_noise") t_noise = a;
      else $fatal(1, "ifm_model: unknown parameter %s in %s", key, path);
    end
    $fclose(fd);
    if (seen != 16) $fatal(1, "ifm_model: %0d of 16 parameters in %s", seen, path);
    if (ota_n < 3) $fatal(1, "ifm_model: %0d ota points in %s", ota_n, path);
    if (!(c_int > 0.0 && tau_g > 0.0 && t_clk > 0.0 && tau_r >= 0.0 && t_noise > 0.0))
      $fatal(1, "ifm_model: c_int, tau_g, t_clk, t_noise must be above zero, tau_r not below");
    if (!(t_spike >= 1e-9 && t_spike <= 100e-9 && t_under >= 1e-9 && t_under <= 100e-9))
      $fatal(1, "ifm_model: SPIKE and UNDER must follow the edge by 1 to 100 ns");
    if (have_sink && !(i_sink > 0.0)) $fatal(1, "ifm_model: i_sink must be above zero");
  endtask

  string params_path, log_path;
  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "ifm_model: +params=FILE missing");
    read_params(params_path);
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    log_fd = 0;
    if ($value$plusargs("spike_log=%s", log_path)) begin
      log_fd = $fopen(log_path, "w");
      if (log_fd == 0) $fatal(1, "ifm_model: can't write %s", log_path);
    end
    t_last = 0.0; v_held = 0.0; v_noise = 0.0;
    vint = vrst; i_lag = i_out(0.0);
    resetting = 1'b0; rst_on_q = 1'b0; rst_off_q = 1'b0;
    sinking = 1'b0; sink_q = 1'b0;
    spike = 1'b0; under = 1'b0; edge_k = -1;
    fire_k = 1'b0; under_k = 1'b0;
  end

  // the input steps
  always @(vin) begin
    advance();
    v_held = vin;
  end

  // OTA input noise, white over the model's band (density vn_ota)
  initial begin
    #0;
    if (noise_on != 0 && vn_ota > 0.0)
      forever begin
        #(t_noise * 1e9);
        advance();
        v_noise = vn_ota / $sqrt(2.0 * t_noise) * normal();
      end
  end

  // decisions at each rising edge
  always @(posedge clk) begin : decide
    real vcmp;
    logic fire, low, subtracting;
    advance();
    edge_k++;
    subtracting = (sub === 1'b1);
    if (subtracting && !have_sink) $fatal(1, "ifm_model: SUB high and no i_sink in %s", params_path);
    vcmp = vint - vth - v_os_cmp;
    if (noise_on != 0) vcmp = vcmp + vn_cmp * normal();
    fire = (vcmp > 0.0);
    low = (vint - vrst < v_under);
    spike <= #(t_spike * 1e9) fire;
    under <= #(t_under * 1e9) low;
    sink_q <= #(t_spike * 1e9) (fire && subtracting);
    if (fire && !subtracting) begin
      rst_on_q <= #(t_rst_on * 1e9) ~rst_on_q;
      rst_off_q <= #((t_clk + tau_r) * 1e9) ~rst_off_q;
    end
    fire_k = fire;
    under_k = low;
    if (log_fd != 0) begin
      if (fire) $fdisplay(log_fd, "spike %0d", edge_k);
      if (low) $fdisplay(log_fd, "under %0d", edge_k);
    end
  end

  // the reset switch: on t_rst_on after the edge, off tau_r after the next
  always @(rst_on_q) if ($realtime > 0) begin advance(); resetting = 1'b1; vint = vrst; end
  always @(rst_off_q) if ($realtime > 0) begin advance(); resetting = 1'b0; end

  // the sink: FIRE's cycle, as the and2 of FIRE and SUB enables it
  always @(sink_q) begin advance(); sinking = sink_q; end
endmodule
