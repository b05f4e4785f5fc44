// Self-checking testbench of the DASL model at its default parameters.
// Tones are read by Hann-windowed correlation from the difference to a twin
// with the same seed and controls but no RF, which removes the model's noise.

`timescale 1fs / 1fs

module dasl_tb;

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam integer STEP_FS = 250;
  localparam real STEP = STEP_FS * 1.0e-15;
  localparam real LEVEL_DBM = -40.0;
  localparam real GAIN_TOLERANCE_DB = 0.05;
  localparam real TAU_TOLERANCE = 0.05;
  localparam real NOISE_TOLERANCE = 0.10;

  real rfin24, rfin77, rfout, quiet, vcc, gnd, ibias;
  logic band_sel, pd;

  dasl dut (
    .rfin24(rfin24), .rfin77(rfin77), .rfout(rfout), .vcc(vcc), .gnd(gnd), .ibias(ibias),
    .band_sel(band_sel), .pd(pd));

  dasl twin (
    .rfin24(0.0), .rfin77(0.0), .rfout(quiet), .vcc(vcc), .gnd(gnd), .ibias(ibias),
    .band_sel(band_sel), .pd(pd));

  // Tones at the ports
  real tone24_frequency, tone24_amplitude, tone77_frequency, tone77_amplitude;
  longint sample;

  // Correlators at both tone frequencies, and the output's mean square
  real sine24, cosine24, sine77, cosine77, weights, squares;
  integer window_count, window_index, measured_samples;

  integer failures = 0;
  integer bad_samples = 0;
  longint checked_samples = 0;
  real largest_output;

  function automatic real dbm_amplitude(input real dbm);
    return $sqrt(2.0 * 50.0 * 1.0e-3 * $pow(10.0, dbm / 10.0));
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) $display("PASS %s: %s", name, detail);
    else begin
      $display("FAIL %s: %s", name, detail);
      failures++;
    end
  endtask

  // One sample: read the output of the previous input, then drive the next.
  // Every output sample is checked for unknown bits and non-finite values.
  task automatic advance();
    real phase24, phase77, weight, tone;
    checked_samples++;
    if ($isunknown($realtobits(rfout)) || !(rfout - rfout == 0.0)) bad_samples++;
    if (window_count > 0 && window_index < window_count) begin
      weight = 0.5 - 0.5 * $cos(2.0 * PI * (window_index + 0.5) / window_count);
      phase24 = 2.0 * PI * tone24_frequency * (sample - 1) * STEP;
      phase77 = 2.0 * PI * tone77_frequency * (sample - 1) * STEP;
      tone = rfout - quiet;
      sine24 += weight * tone * $sin(phase24);
      cosine24 += weight * tone * $cos(phase24);
      sine77 += weight * tone * $sin(phase77);
      cosine77 += weight * tone * $cos(phase77);
      weights += weight;
      squares += rfout * rfout;
      if ((rfout < 0.0 ? -rfout : rfout) > largest_output) largest_output = rfout < 0.0 ? -rfout : rfout;
      window_index++;
    end
    rfin24 = tone24_amplitude * $sin(2.0 * PI * tone24_frequency * sample * STEP);
    rfin77 = tone77_amplitude * $sin(2.0 * PI * tone77_frequency * sample * STEP);
    sample++;
    #(STEP_FS);
  endtask

  task automatic run_for(input real seconds);
    repeat ($rtoi(seconds / STEP)) advance();
  endtask

  // Output amplitudes at both tone frequencies over a window
  task automatic measure(input real seconds, output real amplitude24, output real amplitude77);
    sine24 = 0.0;
    cosine24 = 0.0;
    sine77 = 0.0;
    cosine77 = 0.0;
    weights = 0.0;
    squares = 0.0;
    largest_output = 0.0;
    window_index = 0;
    window_count = $rtoi(seconds / STEP);
    repeat (window_count) advance();
    measured_samples = window_count;
    window_count = 0;
    amplitude24 = 2.0 * $sqrt(sine24 * sine24 + cosine24 * cosine24) / weights + 1.0e-30;
    amplitude77 = 2.0 * $sqrt(sine77 * sine77 + cosine77 * cosine77) / weights + 1.0e-30;
  endtask

  // Time constant of a rising envelope at one tone, from the time at which it
  // passes 1 - 1/e of its settled amplitude, read in windows of 0.5 ns
  task automatic rise_tau(input bit band_77, input real settled, input real limit, output real tau);
    real start, previous, amplitude24, amplitude77, amplitude, level;
    start = $realtime * 1.0e-15;
    level = (1.0 - $exp(-1.0)) * settled;
    previous = 0.0;
    tau = -1.0;
    while ($realtime * 1.0e-15 - start < limit && tau < 0.0) begin
      measure(0.5e-9, amplitude24, amplitude77);
      amplitude = band_77 ? amplitude77 : amplitude24;
      if (amplitude >= level)
        tau = $realtime * 1.0e-15 - start - 0.5e-9 * (0.5 + (amplitude - level) / (amplitude - previous));
      previous = amplitude;
    end
  endtask

  initial begin
    real amplitude24, amplitude77, gain77, gain24, reference, compressed, above, further;
    real tau, expected, gain_ratio;

    // Settled 77 GHz mode from time zero
    vcc = 1.5;
    gnd = 0.0;
    ibias = 10.0e-6;
    band_sel = 1'b1;
    pd = 1'b0;
    sample = 0;
    window_count = 0;
    tone24_frequency = dut.f0_24_ghz * 1.0e9;
    tone77_frequency = dut.f0_77_ghz * 1.0e9;
    tone24_amplitude = 0.0;
    tone77_amplitude = 0.0;
    #(STEP_FS / 2);

    // Noise with no input, against G^2 (F - 1) k T0 Z0 times the noise
    // bandwidth of the band-pass, pi/2 f0/Q
    run_for(1.0e-9);
    measure(100.0e-9, amplitude24, amplitude77);
    expected = $pow(10.0, dut.gain_77_db / 10.0) * ($pow(10.0, dut.nf_77_db / 10.0) - 1.0) * BOLTZMANN * 290.0 * 50.0
               * PI / 2.0 * tone77_frequency / dut.q_77;
    check("noise_77", squares / measured_samples > expected * (1.0 - NOISE_TOLERANCE)
          && squares / measured_samples < expected * (1.0 + NOISE_TOLERANCE),
          $sformatf("output noise %.4g V^2, %.4g V^2 from nf_77_db, within %.0f percent",
                    squares / measured_samples, expected, 100.0 * NOISE_TOLERANCE));

    // 77 GHz mode with tones at both ports
    tone24_amplitude = dbm_amplitude(LEVEL_DBM);
    tone77_amplitude = dbm_amplitude(LEVEL_DBM);
    run_for(1.0e-9);
    measure(4.0e-9, amplitude24, amplitude77);
    gain77 = db(amplitude77 / tone77_amplitude);
    check("gain_77", gain77 > dut.gain_77_db - GAIN_TOLERANCE_DB && gain77 < dut.gain_77_db + GAIN_TOLERANCE_DB,
          $sformatf("%.3f dB at %.3f GHz, parameter %.3f dB", gain77, dut.f0_77_ghz, dut.gain_77_db));
    check("isolation_24_in_77", db(amplitude24 / tone24_amplitude) < gain77 - 60.0,
          $sformatf("%.1f dB from the 24 GHz port at %.3f GHz", db(amplitude24 / tone24_amplitude), dut.f0_24_ghz));

    // Compression at 79 GHz against the small-signal gain there
    tone24_amplitude = 0.0;
    tone77_frequency = 79.0e9;
    run_for(1.0e-9);
    measure(4.0e-9, amplitude24, reference);
    reference = reference / tone77_amplitude;
    tone77_amplitude = dbm_amplitude(dut.ip1db_dbm);
    run_for(1.0e-9);
    measure(4.0e-9, amplitude24, compressed);
    check("compression_p1db", db(reference * tone77_amplitude / compressed) > 0.9
          && db(reference * tone77_amplitude / compressed) < 1.1,
          $sformatf("gain drop %.3f dB at the input P1dB of %.2f dBm", db(reference * tone77_amplitude / compressed),
                    dut.ip1db_dbm));
    tone77_amplitude = dbm_amplitude(dut.ip1db_dbm + 10.0);
    run_for(1.0e-9);
    measure(4.0e-9, amplitude24, above);
    tone77_amplitude = dbm_amplitude(dut.ip1db_dbm + 20.0);
    run_for(1.0e-9);
    measure(4.0e-9, amplitude24, further);
    check("compression_saturates", db(further / above) < 0.5 && db(above / compressed) < 4.0,
          $sformatf("output rises %.2f dB from P1dB to 10 dB above it and %.2f dB for the next 10 dB",
                    db(above / compressed), db(further / above)));

    // Band change to 24 GHz with the 24 GHz tone on
    tone77_frequency = dut.f0_77_ghz * 1.0e9;
    tone77_amplitude = dbm_amplitude(LEVEL_DBM);
    tone24_amplitude = dbm_amplitude(LEVEL_DBM);
    run_for(1.0e-9);
    band_sel = 1'b0;
    rise_tau(1'b0, tone24_amplitude * $pow(10.0, dut.gain_24_db / 20.0), 10.0 * dut.tau_band_ns * 1.0e-9, tau);
    check("band_change", tau > dut.tau_band_ns * 1.0e-9 * (1.0 - TAU_TOLERANCE)
          && tau < dut.tau_band_ns * 1.0e-9 * (1.0 + TAU_TOLERANCE),
          $sformatf("24 GHz output rises with tau %.3g ns, tau_band_ns %.3g", tau * 1.0e9, dut.tau_band_ns));
    run_for(6.0 * dut.tau_band_ns * 1.0e-9);
    measure(4.0e-9, amplitude24, amplitude77);
    gain24 = db(amplitude24 / tone24_amplitude);
    check("gain_24", gain24 > dut.gain_24_db - GAIN_TOLERANCE_DB && gain24 < dut.gain_24_db + GAIN_TOLERANCE_DB,
          $sformatf("%.3f dB at %.3f GHz, parameter %.3f dB", gain24, dut.f0_24_ghz, dut.gain_24_db));
    check("isolation_77_in_24", db(amplitude77 / tone77_amplitude) < gain24 - 60.0,
          $sformatf("%.1f dB from the 77 GHz port at %.3f GHz", db(amplitude77 / tone77_amplitude), dut.f0_77_ghz));

    // Power-down, missing supply and missing bias give no output at all
    pd = 1'b1;
    run_for(10.0e-12);
    measure(2.0e-9, amplitude24, amplitude77);
    check("powerdown_zero", largest_output == 0.0, $sformatf("largest |rfout| %.3g V with pd high", largest_output));
    pd = 1'bx;
    run_for(10.0e-12);
    measure(2.0e-9, amplitude24, amplitude77);
    check("unknown_pd_zero", largest_output == 0.0, $sformatf("largest |rfout| %.3g V with pd unknown", largest_output));
    pd = 1'b0;
    vcc = 0.0;
    run_for(10.0e-12);
    measure(2.0e-9, amplitude24, amplitude77);
    check("no_supply_zero", largest_output == 0.0, $sformatf("largest |rfout| %.3g V with vcc at 0 V", largest_output));
    vcc = 1.5;
    ibias = 0.0;
    run_for(10.0e-12);
    measure(2.0e-9, amplitude24, amplitude77);
    check("no_bias_zero", largest_output == 0.0, $sformatf("largest |rfout| %.3g V with ibias at 0 A", largest_output));

    // Release from power-down in the 24 GHz mode
    pd = 1'b1;
    ibias = 10.0e-6;
    run_for(1.0e-9);
    pd = 1'b0;
    rise_tau(1'b0, tone24_amplitude * $pow(10.0, gain24 / 20.0), 10.0 * dut.tau_pd_ns * 1.0e-9, tau);
    check("pd_release", tau > dut.tau_pd_ns * 1.0e-9 * (1.0 - TAU_TOLERANCE)
          && tau < dut.tau_pd_ns * 1.0e-9 * (1.0 + TAU_TOLERANCE),
          $sformatf("24 GHz output rises with tau %.3g ns, tau_pd_ns %.3g", tau * 1.0e9, dut.tau_pd_ns));

    check("finite_output", bad_samples == 0 && checked_samples > 0,
          $sformatf("%0d of %0d output samples unknown or not finite", bad_samples, checked_samples));

    if (failures > 0) $fatal(1, "dasl_tb: %0d checks failed", failures);
    $display("dasl_tb: every check passed");
    $finish;
  end

endmodule
