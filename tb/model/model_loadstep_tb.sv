`timescale 1ns / 1ps

// Model load step, 100 uA to 10 mA and back with 1 us edges, as the transistor load-step deck
// applies it; the output is written from the start of the step record every 20 ns.
module model_loadstep_tb;

  localparam real START_NS = 400000.0;

`include "model_harness.svh"
  integer     record;

  // load against time from the start of the record, ns
  function automatic real load_at(input real t);
    if (t < 30000.0) return 100.0e-6;
    if (t < 31000.0) return 100.0e-6 + (10.0e-3 - 100.0e-6) * (t - 30000.0) / 1000.0;
    if (t < 80000.0) return 10.0e-3;
    if (t < 81000.0) return 10.0e-3 - (10.0e-3 - 100.0e-6) * (t - 80000.0) / 1000.0;
    return 100.0e-6;
  endfunction

  // Start-up in soft mode at the setting, then the step
  initial begin
    wake_in_soft_mode("model_loadstep_tb");
    #150000.0 soft_mode = 1'b0;
    #(START_NS - 150000.0);
    record = $fopen("model_loadstep.dat", "w");
    while ($realtime - START_NS < 130000.0) begin
      iload = load_at($realtime - START_NS);
      if ($rtoi($realtime) % 20 == 0) $fdisplay(record, "%.9e %.9e", ($realtime - START_NS) * 1.0e-9, vout);
      #1.0;
    end
    $fclose(record);
    $display("model load step finished");
    $finish;
  end

endmodule
