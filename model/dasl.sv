// DASL real-number model for top-level simulations of the radar receiver.
// Each band is a second-order band-pass from its centre frequency, peak gain
// and Q, with its noise figure added at its input, and the sum of both paths
// goes through a Rapp compression curve at the output. The band-select and
// power-down pins move a first-order enable weight per path, so a band change
// settles with tau_band and a release from power-down with tau_pd.
//
// RF ports carry the port voltage with 50 ohm source and load, so S21 is
// rfout/rfin for matched ports, and an input amplitude a is an available
// power of a^2/(2*50) W. vcc and gnd are in volts, ibias in amperes.
//
// The defaults of the eleven fitted parameters, f0_77_ghz to tau_pd_ns, are
// the tt column of the model bench's fit (tools/model_bench.py), to the four
// significant digits of the datasheet's model table.
//
// The model runs on a fixed step of step_fs. Each band-pass is discretised
// by the bilinear transform prewarped at its centre frequency, so the peak
// sits exactly at f0 and the warping elsewhere in the band stays below
// 0.01 dB at 0.25 ps.

`timescale 1fs / 1fs

module dasl #(
  // 77 GHz band
  parameter real f0_77_ghz = 80.78,
  parameter real gain_77_db = 18.67,
  parameter real q_77 = 5.887,
  parameter real nf_77_db = 5.848,

  // 24 GHz band
  parameter real f0_24_ghz = 25.52,
  parameter real gain_24_db = 19.93,
  parameter real q_24 = 5.466,
  parameter real nf_24_db = 3.026,

  // Input 1 dB compression at 79 GHz in the 77 GHz mode, Rapp smoothness
  parameter real ip1db_dbm = -20.02,
  parameter real rapp_p = 2.0,

  // Settling of a band change and of a release from power-down or supply loss
  parameter real tau_band_ns = 17.39,
  parameter real tau_pd_ns = 154.5,

  // Supply and bias below which the IP gives no output
  parameter real vcc_min = 1.2,
  parameter real ibias_min = 5.0e-6,

  parameter integer step_fs = 250,
  parameter integer seed = 1
) (
  input  real  rfin24,
  input  real  rfin77,
  output real  rfout,
  input  real  vcc,
  input  real  gnd,
  input  real  ibias,
  input  logic band_sel,
  input  logic pd
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real Z0 = 50.0;
  localparam real STEP = step_fs * 1.0e-15;
  localparam real P1DB_FREQUENCY = 79.0e9;

  // Band-pass coefficients, y = (b0 x[n] - b0 x[n-2] - a1 y[n-1] - a2 y[n-2]) / a0
  real b0_77, a0_77, a1_77, a2_77;
  real b0_24, a0_24, a1_24, a2_24;

  // Filter states
  real x1_77, x2_77, y1_77, y2_77;
  real x1_24, x2_24, y1_24, y2_24;

  real noise_77, noise_24;
  real vsat, linear_limit;
  real band_decay, pd_decay;
  real weight_77, weight_24, awake;
  integer seed_state;
  bit warned_input;

  function automatic real db_to_ratio(input real db);
    return $pow(10.0, db / 20.0);
  endfunction

  // Bilinear transform of G (w0/Q) s / (s^2 + (w0/Q) s + w0^2), prewarped at w0
  task automatic band_pass(input real f0, input real gain, input real q,
                           output real b0, output real a0, output real a1, output real a2);
    real w0, k, bw;
    w0 = 2.0 * PI * f0;
    k = w0 / $tan(w0 * STEP / 2.0);
    bw = w0 / q;
    b0 = gain * bw * k;
    a0 = k * k + bw * k + w0 * w0;
    a1 = 2.0 * (w0 * w0 - k * k);
    a2 = k * k - bw * k + w0 * w0;
  endtask

  // Magnitude of the discrete band-pass at frequency f
  function automatic real band_gain(input real f, input real b0, input real a0, input real a1, input real a2);
    real w, re_num, im_num, re_den, im_den;
    w = 2.0 * PI * f * STEP;
    re_num = b0 * (1.0 - $cos(2.0 * w));
    im_num = b0 * $sin(2.0 * w);
    re_den = a0 + a1 * $cos(w) + a2 * $cos(2.0 * w);
    im_den = -a1 * $sin(w) - a2 * $sin(2.0 * w);
    return $sqrt((re_num * re_num + im_num * im_num) / (re_den * re_den + im_den * im_den));
  endfunction

  // Fundamental of a sine of amplitude ratio r = amplitude / vsat through the
  // Rapp curve, relative to the linear output
  function automatic real rapp_fundamental(input real r);
    real sum, phase, v;
    sum = 0.0;
    for (int k = 0; k < 256; k++) begin
      phase = 2.0 * PI * (k + 0.5) / 256.0;
      v = r * $sin(phase);
      sum += $sin(phase) * v / $pow(1.0 + $pow((v < 0.0 ? -v : v), 2.0 * rapp_p), 1.0 / (2.0 * rapp_p));
    end
    return 2.0 * sum / 256.0 / r;
  endfunction

  // The curve acts on each sample, not on an envelope, so vsat is solved so
  // that the fundamental of a 79 GHz sine is 1 dB down at the input P1dB.
  function automatic real one_db_ratio();
    real low, high, middle;
    low = 0.01;
    high = 100.0;
    repeat (60) begin
      middle = $sqrt(low * high);
      if (rapp_fundamental(middle) > db_to_ratio(-1.0)) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  function automatic real noise_sigma(input real nf_db);
    return $sqrt(($pow(10.0, nf_db / 10.0) - 1.0) * BOLTZMANN * T0 * Z0 / (2.0 * STEP));
  endfunction

  // Coefficients and compression level
  initial begin
    real p1db_amplitude, in_77, in_24, out_77, out_24, sum, magnitude;
    bit powered, want_77, want_24;

    seed_state = seed;
    warned_input = 0;
    band_pass(f0_77_ghz * 1.0e9, db_to_ratio(gain_77_db), q_77, b0_77, a0_77, a1_77, a2_77);
    band_pass(f0_24_ghz * 1.0e9, db_to_ratio(gain_24_db), q_24, b0_24, a0_24, a1_24, a2_24);
    noise_77 = noise_sigma(nf_77_db);
    noise_24 = noise_sigma(nf_24_db);
    p1db_amplitude = $sqrt(2.0 * Z0 * 1.0e-3 * $pow(10.0, ip1db_dbm / 10.0));
    vsat = band_gain(P1DB_FREQUENCY, b0_77, a0_77, a1_77, a2_77) * p1db_amplitude / one_db_ratio();
    linear_limit = vsat * $pow(1.0e-9, 0.5 / rapp_p);
    band_decay = $exp(-STEP / (tau_band_ns * 1.0e-9));
    pd_decay = $exp(-STEP / (tau_pd_ns * 1.0e-9));
    x1_77 = 0.0; x2_77 = 0.0; y1_77 = 0.0; y2_77 = 0.0;
    x1_24 = 0.0; x2_24 = 0.0; y1_24 = 0.0; y2_24 = 0.0;
    rfout = 0.0;

    // Sample loop, written out in full because function calls dominate the
    // run time of Icarus. It starts after the drivers' time-zero assignments.
    #0;
    for (int n = 0; ; n++) begin
      // Enables: an unknown pd powers down, an unknown band_sel selects neither path
      powered = (pd === 1'b0) && (vcc - gnd >= vcc_min) && (ibias >= ibias_min);
      want_77 = (band_sel === 1'b1);
      want_24 = (band_sel === 1'b0);

      // The model starts settled in the state of its inputs at time zero
      if (n == 0) begin
        weight_77 = want_77;
        weight_24 = want_24;
        awake = powered;
      end
      weight_77 = want_77 + (weight_77 - want_77) * band_decay;
      weight_24 = want_24 + (weight_24 - want_24) * band_decay;
      awake = powered ? 1.0 + (awake - 1.0) * pd_decay : 0.0;

      // A non-finite input is taken as zero, so that it cannot stick in the filter states
      in_77 = rfin77;
      in_24 = rfin24;
      if (!(in_77 - in_77 == 0.0) || !(in_24 - in_24 == 0.0)) begin
        if (!warned_input) $warning("dasl: non-finite RF input taken as 0 at %0t", $realtime);
        warned_input = 1;
        if (!(in_77 - in_77 == 0.0)) in_77 = 0.0;
        if (!(in_24 - in_24 == 0.0)) in_24 = 0.0;
      end

      // Band-passes with the added noise at their inputs. A path whose
      // weight is below 1e-9 is not computed and its filter restarts from
      // rest, which takes tens of picoseconds against nanoseconds of tau_band.
      out_77 = 0.0;
      if (weight_77 >= 1.0e-9 && awake > 0.0) begin
        in_77 += noise_77 * $dist_normal(seed_state, 0, 1000000) * 1.0e-6;
        out_77 = (b0_77 * (in_77 - x2_77) - a1_77 * y1_77 - a2_77 * y2_77) / a0_77;
      end else begin
        in_77 = 0.0;
      end
      x2_77 = x1_77;
      x1_77 = in_77;
      y2_77 = y1_77;
      y1_77 = out_77;

      out_24 = 0.0;
      if (weight_24 >= 1.0e-9 && awake > 0.0) begin
        in_24 += noise_24 * $dist_normal(seed_state, 0, 1000000) * 1.0e-6;
        out_24 = (b0_24 * (in_24 - x2_24) - a1_24 * y1_24 - a2_24 * y2_24) / a0_24;
      end else begin
        in_24 = 0.0;
      end
      x2_24 = x1_24;
      x1_24 = in_24;
      y2_24 = y1_24;
      y1_24 = out_24;

      // Rapp curve, left out where it changes the sample by less than 1e-9
      sum = awake * (weight_77 * out_77 + weight_24 * out_24);
      magnitude = sum < 0.0 ? -sum : sum;
      if (magnitude > linear_limit)
        rfout = sum / $pow(1.0 + $pow(magnitude / vsat, 2.0 * rapp_p), 0.5 / rapp_p);
      else
        rfout = sum;
      #(step_fs);
    end
  end

endmodule
