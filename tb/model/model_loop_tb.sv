`timescale 1ns / 1ps

// Model loop gain at 10 mA: a 1 mV sine is added where the string and Cfb sense the output, and
// T = -vout/sensed is taken from the fundamental of each over whole cycles.
module model_loop_tb;

  localparam real PI = 3.14159265358979;
  localparam real SETTLE_NS = 400000.0;
  localparam real AMPLITUDE = 1.0e-3;
  localparam int  POINTS = 16;

  real        vin, iload, vout, iin;
  logic       bias_en, pass_en, soft_mode, dis, cmp_en;
  logic [7:0] tap;
  logic [2:0] pgsel;
  logic       bias_ok, ilim, uv_ok, ov_ok;

  sarsen_rail_model #(
`include "model_parameters.svh"
  ) model (.*);

  real frequency, period_ns, start, t, injection, sensed;
  real out_real, out_imag, sense_real, sense_imag, gain_real, gain_imag, magnitude;
  real out_sum, sense_sum, cos_sum, sin_sum, samples;

  initial begin
    vin = 1.8;
    iload = 100.0e-6;
    bias_en = 1'b1;
    pass_en = 1'b1;
    soft_mode = 1'b1;
    dis = 1'b0;
    cmp_en = 1'b1;
    tap = model.V_SETTING_TABLE > 1.15 ? 8'b1000_0000 : (model.V_SETTING_TABLE > 1.05 ? 8'b0100_0000 : 8'b0010_0000);
    pgsel = model.V_SETTING_TABLE > 1.15 ? 3'b100 : (model.V_SETTING_TABLE > 1.05 ? 3'b010 : 3'b001);
    #150000.0 soft_mode = 1'b0;
    #50000.0 iload = 10.0e-3;
    #(SETTLE_NS - 200000.0);

    // 50 kHz to 5 MHz, three cycles to settle and six to measure at each
    for (int point = 0; point < POINTS; point++) begin
      frequency = 50.0e3 * 10.0 ** (2.0 * point / (POINTS - 1));
      period_ns = 1.0e9 / frequency;
      start = $realtime;
      out_real = 0.0;
      out_imag = 0.0;
      sense_real = 0.0;
      sense_imag = 0.0;
      out_sum = 0.0;
      sense_sum = 0.0;
      cos_sum = 0.0;
      sin_sum = 0.0;
      samples = 0.0;
      while ($realtime - start < 9.0 * period_ns) begin
        #(model.STEP_NS);
        t = ($realtime - start) * 1.0e-9;
        injection = AMPLITUDE * $sin(2.0 * PI * frequency * t);
        model.sense_offset = injection;
        if ($realtime - start >= 3.0 * period_ns) begin
          sensed = vout + injection;
          out_real = out_real + vout * $cos(2.0 * PI * frequency * t);
          out_imag = out_imag - vout * $sin(2.0 * PI * frequency * t);
          sense_real = sense_real + sensed * $cos(2.0 * PI * frequency * t);
          sense_imag = sense_imag - sensed * $sin(2.0 * PI * frequency * t);
          out_sum = out_sum + vout;
          sense_sum = sense_sum + sensed;
          cos_sum = cos_sum + $cos(2.0 * PI * frequency * t);
          sin_sum = sin_sum - $sin(2.0 * PI * frequency * t);
          samples = samples + 1.0;
        end
      end

      // the DC level leaks into a sum over slightly more or less than whole cycles
      out_real = out_real - out_sum / samples * cos_sum;
      out_imag = out_imag - out_sum / samples * sin_sum;
      sense_real = sense_real - sense_sum / samples * cos_sum;
      sense_imag = sense_imag - sense_sum / samples * sin_sum;
      // T = -out/sensed
      magnitude = sense_real * sense_real + sense_imag * sense_imag;
      gain_real = -(out_real * sense_real + out_imag * sense_imag) / magnitude;
      gain_imag = -(out_imag * sense_real - out_real * sense_imag) / magnitude;
      $display("loop %.6e %.6e %.6e", frequency, gain_real, gain_imag);
    end
    model.sense_offset = 0.0;
    $display("model loop finished");
    $finish;
  end

endmodule
