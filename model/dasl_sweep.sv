// Tone sweep of the DASL model for the model bench: tones.txt in, model_s21.txt
// out, and in model_parameters.txt the fitted parameters as the model holds
// them, overridden or its defaults. Each driven instance has an undriven twin
// with the same seed, whose output is subtracted, so the gain is read free of
// the model's noise.

`timescale 1fs / 1fs
`include "dasl_params.svh"

module dasl_sweep;

  localparam real PI = 3.14159265358979;
  localparam integer STEP_FS = 250;
  localparam real STEP = STEP_FS * 1.0e-15;
  localparam real SETTLE = 0.5e-9;
  localparam real WINDOW = 1.0e-9;

  real in24, in77, out24, out77, quiet24, quiet77;
  logic band_24 = 1'b0;
  logic band_77 = 1'b1;

  dasl `DASL_PARAMETERS mode24 (
    .rfin24(in24), .rfin77(0.0), .rfout(out24), .vcc(1.5), .gnd(0.0), .ibias(10.0e-6),
    .band_sel(band_24), .pd(1'b0));

  dasl `DASL_PARAMETERS mode77 (
    .rfin24(0.0), .rfin77(in77), .rfout(out77), .vcc(1.5), .gnd(0.0), .ibias(10.0e-6),
    .band_sel(band_77), .pd(1'b0));

  dasl `DASL_PARAMETERS twin24 (
    .rfin24(0.0), .rfin77(0.0), .rfout(quiet24), .vcc(1.5), .gnd(0.0), .ibias(10.0e-6),
    .band_sel(band_24), .pd(1'b0));

  dasl `DASL_PARAMETERS twin77 (
    .rfin24(0.0), .rfin77(0.0), .rfout(quiet77), .vcc(1.5), .gnd(0.0), .ibias(10.0e-6),
    .band_sel(band_77), .pd(1'b0));

  initial begin
    integer tones, gains, parameters, band, count, settle_count, window_count, cycles;
    real frequency, amplitude, phase, output_sample, sine, cosine, gain;

    in24 = 0.0;
    in77 = 0.0;
    tones = $fopen("tones.txt", "r");
    gains = $fopen("model_s21.txt", "w");
    if (tones == 0 || gains == 0) $fatal(1, "dasl_sweep: cannot open tones.txt or model_s21.txt");

    parameters = $fopen("model_parameters.txt", "w");
    if (parameters == 0) $fatal(1, "dasl_sweep: cannot open model_parameters.txt");
    $fwrite(parameters, "f0_77_ghz %.9e\n", mode77.f0_77_ghz);
    $fwrite(parameters, "gain_77_db %.9e\n", mode77.gain_77_db);
    $fwrite(parameters, "q_77 %.9e\n", mode77.q_77);
    $fwrite(parameters, "nf_77_db %.9e\n", mode77.nf_77_db);
    $fwrite(parameters, "f0_24_ghz %.9e\n", mode77.f0_24_ghz);
    $fwrite(parameters, "gain_24_db %.9e\n", mode77.gain_24_db);
    $fwrite(parameters, "q_24 %.9e\n", mode77.q_24);
    $fwrite(parameters, "nf_24_db %.9e\n", mode77.nf_24_db);
    $fwrite(parameters, "ip1db_dbm %.9e\n", mode77.ip1db_dbm);
    $fwrite(parameters, "tau_band_ns %.9e\n", mode77.tau_band_ns);
    $fwrite(parameters, "tau_pd_ns %.9e\n", mode77.tau_pd_ns);
    $fclose(parameters);

    // Inputs change half a step after the model samples them
    #(STEP_FS / 2);
    while ($fscanf(tones, "%d %f %f", band, frequency, amplitude) == 3) begin
      if (band != 24 && band != 77) $fatal(1, "dasl_sweep: band %0d is neither 24 nor 77", band);

      // Whole cycles over the window, correlated against the input's phase.
      // The output read at step k+1 belongs to the input of step k.
      cycles = $rtoi(WINDOW * frequency);
      settle_count = $rtoi(SETTLE / STEP);
      window_count = $rtoi(cycles / (frequency * STEP) + 0.5);
      sine = 0.0;
      cosine = 0.0;
      for (count = 0; count <= settle_count + window_count; count++) begin
        output_sample = band == 77 ? out77 - quiet77 : out24 - quiet24;
        if (count > settle_count) begin
          phase = 2.0 * PI * frequency * (count - 1) * STEP;
          sine += output_sample * $sin(phase);
          cosine += output_sample * $cos(phase);
        end
        phase = 2.0 * PI * frequency * count * STEP;
        if (band == 77) in77 = amplitude * $sin(phase);
        else in24 = amplitude * $sin(phase);
        #(STEP_FS);
      end
      in24 = 0.0;
      in77 = 0.0;
      gain = 2.0 * $sqrt(sine * sine + cosine * cosine) / window_count / amplitude;
      $fwrite(gains, "%0d %.9e %.6f\n", band, frequency, 20.0 * $log10(gain));
    end
    $fclose(tones);
    $fclose(gains);
    $finish;
  end

endmodule
