`timescale 1ns / 1ps

// Model at full drive: woken in soft mode at the setting, then soft mode ends with the output
// held at 0.5 V by a stiff load, and the pass current is averaged once it has settled.
module model_drive_tb;

  localparam real HELD_VOUT = 0.5;
  localparam real HOLD_SIEMENS = 100.0;

`include "model_harness.svh"

  int  samples;
  bit  holding = 1'b0;
  real current_sum, volts_sum;

  // The hold acts half a step after each model step. At 100 S it moves the output by half its
  // error in one 5 ns step on the 1 uF, so it settles and sits within a millivolt of 0.5 V.
  initial begin
    #(model.STEP_NS / 2.0);
    forever #(model.STEP_NS) if (holding) iload = HOLD_SIEMENS * (vout - HELD_VOUT);
  end

  initial begin
    wake_in_soft_mode("model_drive_tb");
    #(200000.0 + model.STEP_NS / 2.0);
    holding = 1'b1;
    soft_mode = 1'b0;
    #40000.0;

    // the last 10 us
    current_sum = 0.0;
    volts_sum = 0.0;
    samples = 0;
    repeat (2000) begin
      #(model.STEP_NS);
      current_sum += iin - model.I_QUIESCENT;
      volts_sum += vout;
      samples++;
    end
    $display("drive %.6e %.6e %0d", volts_sum / samples, current_sum / samples, bias_ok);
    $display("model drive finished");
    $finish;
  end

endmodule
