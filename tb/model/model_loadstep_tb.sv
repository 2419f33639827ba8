`timescale 1ns / 1ps

// Model load step, 100 uA to 10 mA and back with 1 us edges, as the transistor load-step deck
// applies it; the output is written from the start of the step record every 20 ns.
module model_loadstep_tb;

  localparam real START_NS = 400000.0;

  real        vin, iload, vout, iin;
  logic       bias_en, pass_en, soft_mode, dis, cmp_en;
  logic [7:0] tap;
  logic [2:0] pgsel;
  logic       bias_ok, ilim, uv_ok, ov_ok;
  integer     record;
  int         setting;

  sarsen_rail_model #(
`include "model_parameters.svh"
  ) model (.*);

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
    if (!$value$plusargs("setting=%d", setting) || setting < 0 || setting > 2)
      $fatal(1, "model_loadstep_tb: give +setting=0, 1 or 2 (1.0, 1.1 or 1.2 V)");
    if (!$value$plusargs("vin=%f", vin) || vin <= 0.0) $fatal(1, "model_loadstep_tb: give +vin=V");
    iload = 100.0e-6;
    bias_en = 1'b1;
    pass_en = 1'b1;
    soft_mode = 1'b1;
    dis = 1'b0;
    cmp_en = 1'b1;
    tap = 8'b0010_0000 << setting;
    pgsel = 3'b001 << setting;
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
