`timescale 1ns / 1ps

// Model loop gain at one setting and load: a sum of small sines at harmonics of a base frequency
// is added where the string and Cfb sense the output, and T = -vout/sensed is taken at each.
module model_loop_tb;

  localparam real PI = 3.14159265358979;
  localparam real SETTLE_NS = 400000.0;
  localparam int  TONES = 12;

`include "model_harness.svh"

  real load, base, amplitude, period_ns, start, injection, sensed, rotated;
  real phase_cos[TONES], phase_sin[TONES], turn_cos[TONES], turn_sin[TONES], tone_cos[TONES], tone_sin[TONES];
  real out_real[TONES], out_imag[TONES], sense_real[TONES], sense_imag[TONES];
  real gain_real, gain_imag, magnitude, angle;

  // tones at about three to the octave
  function automatic int harmonic(input int k);
    case (k)
      0: return 1;
      1: return 2;
      2: return 3;
      3: return 4;
      4: return 6;
      5: return 8;
      6: return 12;
      7: return 16;
      8: return 24;
      9: return 32;
      10: return 48;
      default: return 64;
    endcase
  endfunction

  real out_before, sense_before, out_after, sense_after;

  // vout and sensed averaged over 10 us, read half a step after each model step
  task automatic average(output real out_mean, output real sense_mean);
    out_mean = 0.0;
    sense_mean = 0.0;
    repeat (2000) begin
      #(model.STEP_NS);
      out_mean += vout / 2000.0;
      sense_mean += model.sensed / 2000.0;
    end
  endtask

  initial begin
    if (!$value$plusargs("load=%f", load) || load <= 0.0) $fatal(1, "model_loop_tb: give +load=A");
    if (!$value$plusargs("base=%f", base) || base <= 0.0) $fatal(1, "model_loop_tb: give +base=Hz");
    if (!$value$plusargs("amplitude=%f", amplitude) || amplitude <= 0.0) $fatal(1, "model_loop_tb: give +amplitude=V");
    period_ns = 1.0e9 / base;

    // Newman's phases keep the sum's peak near a few times one tone's amplitude. Each tone turns
    // by a fixed angle each step.
    for (int k = 0; k < TONES; k++) begin
      angle = PI * k * k / TONES;
      phase_cos[k] = $cos(angle);
      phase_sin[k] = $sin(angle);
      angle = 2.0 * PI * harmonic(k) * base * model.STEP_NS * 1.0e-9;
      turn_cos[k] = $cos(angle);
      turn_sin[k] = $sin(angle);
    end

    wake_in_soft_mode("model_loop_tb");
    #150000.0 soft_mode = 1'b0;
    #50000.0 iload = load;
    #(SETTLE_NS - 200000.0 + model.STEP_NS / 2.0);

    // Sign of the loop at DC: twice a tone's amplitude held for 200 us, T0 = -dvout/dsensed
    average(out_before, sense_before);
    model.sense_offset = amplitude * 2.0;
    #190000.0;
    average(out_after, sense_after);
    model.sense_offset = 0.0;
    $display("loop_dc %.6e", -(out_after - out_before) / (sense_after - sense_before));

    // One base cycle to settle, one to measure. The bench acts half a step after each model
    // step, so that out and sensed are read from the same step.
    for (int k = 0; k < TONES; k++) begin
      out_real[k] = 0.0;
      out_imag[k] = 0.0;
      sense_real[k] = 0.0;
      sense_imag[k] = 0.0;
      tone_cos[k] = 1.0;
      tone_sin[k] = 0.0;
    end
    start = $realtime;
    while ($realtime - start < 2.0 * period_ns) begin
      #(model.STEP_NS);

      injection = 0.0;
      for (int k = 0; k < TONES; k++) begin
        rotated = tone_cos[k] * turn_cos[k] - tone_sin[k] * turn_sin[k];
        tone_sin[k] = tone_sin[k] * turn_cos[k] + tone_cos[k] * turn_sin[k];
        tone_cos[k] = rotated;
        injection += amplitude * (tone_sin[k] * phase_cos[k] + tone_cos[k] * phase_sin[k]);
      end
      model.sense_offset = injection;
      if ($realtime - start > period_ns) begin
        sensed = model.sensed;
        for (int k = 0; k < TONES; k++) begin
          out_real[k] += vout * tone_cos[k];
          out_imag[k] -= vout * tone_sin[k];
          sense_real[k] += sensed * tone_cos[k];
          sense_imag[k] -= sensed * tone_sin[k];
        end
      end
    end
    model.sense_offset = 0.0;

    // T = -out/sensed at each tone
    for (int k = 0; k < TONES; k++) begin
      magnitude = sense_real[k] * sense_real[k] + sense_imag[k] * sense_imag[k];
      gain_real = -(out_real[k] * sense_real[k] + out_imag[k] * sense_imag[k]) / magnitude;
      gain_imag = -(out_imag[k] * sense_real[k] - out_real[k] * sense_imag[k]) / magnitude;
      $display("loop %.6e %.6e %.6e", harmonic(k) * base, gain_real, gain_imag);
    end
    $display("model loop finished");
    $finish;
  end

endmodule
