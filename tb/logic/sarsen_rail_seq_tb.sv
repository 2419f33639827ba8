`timescale 1ns / 1ps

// Self-checking testbench of the wake-up sequencer around the real-number model of the regulator

module sarsen_rail_seq_tb;

  localparam real PERIOD_NS = 1000.0;

  // The clock edges sit 0.3 ns off the whole nanosecond, so that no edge coincides with a step
  // of the model and the bench samples exactly what the synchroniser samples.
  localparam real CLOCK_OFFSET_NS = 0.3;

  localparam real BAND_PCT = 2.0;
  localparam real WINDOW_PCT = 5.0;
  localparam real WAKE_LIMIT_US = 150.0;
  localparam real INRUSH_LIMIT_MA = 50.0;
  localparam real VIN_NOMINAL = 1.8;

  // An output that leaves the window flips its comparator at once in the model. The first
  // synchroniser flip-flop samples it at the next edge, the second one edge later, and pgood is
  // registered at the third, so sampled mid-cycle pgood may be seen high with the output outside
  // on at most 3 samples.
  localparam int WINDOW_LATENCY_CYCLES = 3;

  // Clock edges from a change at an input to the response, the first edge after the change
  // being edge 1
  localparam int SYNC_EDGES = 2;
  localparam int DEBOUNCE_CYCLES = 4;
  localparam int BIAS_CYCLES = 16;
  localparam int EN_OFF_EDGES = SYNC_EDGES + 1;
  localparam int BIAS_LOST_EDGES = SYNC_EDGES + 2;
  localparam int ILIM_CLEAR_EDGES = SYNC_EDGES + 2;

  localparam int WAKE_TIMEOUT_CYCLES = 300;
  localparam int OBSERVE_CYCLES = 25;
  localparam int DRAIN_TIMEOUT_CYCLES = 400;
  localparam int WATCHDOG_CYCLES = 12000;

  // Stimulus
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [1:0] vsel = 2'b00;
  real        vin = VIN_NOMINAL;
  real        vin_target = VIN_NOMINAL;
  real        vin_slew = 1.0;  // V/us
  real        load_ohms = 1200.0;
  bit         draining = 1'b0;
  real        iload = 0.0;

  // Sequencer outputs
  logic       bias_en, pass_en, soft_mode, dis, cmp_en, pgood;
  logic [7:0] tap;
  logic [2:0] pgsel;

  // Model outputs
  real        vout, iin;
  logic       model_bias_ok, model_ilim, model_uv_ok, model_ov_ok;

  // Status injection
  bit         bias_ok_forced_low = 1'b0;
  bit         ilim_forced_high = 1'b0;
  bit         uv_ok_forced_low = 1'b0;
  bit         ov_ok_forced_low = 1'b0;
  logic       bias_ok, ilim, uv_ok, ov_ok;

  assign bias_ok = bias_ok_forced_low ? 1'b0 : model_bias_ok;
  assign ilim    = ilim_forced_high ? 1'b1 : model_ilim;
  assign uv_ok   = uv_ok_forced_low ? 1'b0 : model_uv_ok;
  assign ov_ok   = ov_ok_forced_low ? 1'b0 : model_ov_ok;

  sarsen_rail_seq sequencer (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .vsel     (vsel),
      .bias_ok  (bias_ok),
      .ilim     (ilim),
      .uv_ok    (uv_ok),
      .ov_ok    (ov_ok),
      .bias_en  (bias_en),
      .pass_en  (pass_en),
      .soft_mode(soft_mode),
      .dis      (dis),
      .cmp_en   (cmp_en),
      .tap      (tap),
      .pgsel    (pgsel),
      .pgood    (pgood)
  );

  // the committed typical parameters, which the model bench writes
  sarsen_rail_model #(
`include "sarsen_rail_model_tt.svh"
  ) regulator (
      .vin      (vin),
      .iload    (iload),
      .vout     (vout),
      .iin      (iin),
      .bias_en  (bias_en),
      .pass_en  (pass_en),
      .soft_mode(soft_mode),
      .dis      (dis),
      .cmp_en   (cmp_en),
      .tap      (tap),
      .pgsel    (pgsel),
      .bias_ok  (model_bias_ok),
      .ilim     (model_ilim),
      .uv_ok    (model_uv_ok),
      .ov_ok    (model_ov_ok)
  );

  // Clock
  initial begin
    #(CLOCK_OFFSET_NS);
    forever #(PERIOD_NS / 2.0) clk = ~clk;
  end

  // Supply and load
  // vin moves towards its target at a limited slew. The load is resistive, so a 1 mA load is
  // the setting over 1 mA, and the drain between cases pulls at most 10 mA.
  always #10 begin
    if (vin < vin_target) vin = vin + vin_slew * 0.01 > vin_target ? vin_target : vin + vin_slew * 0.01;
    else if (vin > vin_target) vin = vin - vin_slew * 0.01 < vin_target ? vin_target : vin - vin_slew * 0.01;

    if (vout <= 0.0) iload = 0.0;
    else if (draining) iload = vout / 20.0 > 10e-3 ? 10e-3 : vout / 20.0;
    else iload = vout / load_ohms > 10e-3 ? 10e-3 : vout / load_ohms;
  end

  // Setting chosen by the bench
  int  setting_index = 2;
  real setting = 1.2;

  function automatic int index_of(input logic [1:0] code);
    return code == 2'b00 ? 0 : (code == 2'b01 ? 1 : 2);
  endfunction

  function automatic logic [7:0] setting_tap(input int index);
    return 8'b0010_0000 << index;
  endfunction

  function automatic logic [2:0] setting_pgsel(input int index);
    return 3'b001 << index;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit within_pct(input real value, input real target, input real pct);
    return magnitude(value - target) <= pct / 100.0 * target;
  endfunction

  // Case bookkeeping
  int    failures = 0;
  int    cases = 0;
  string case_name = "reset";
  bit    case_ok = 1'b1;
  string case_figures = "";
  bit    monitors_on = 1'b0;

  task automatic start_case(input string name);
    case_name = name;
    case_ok = 1'b1;
    case_figures = "";
  endtask

  task automatic expect_that(input bit condition, input string message);
    if (!condition) begin
      case_ok = 1'b0;
      $display("  %s: %s", case_name, message);
    end
  endtask

  task automatic note(input string figure);
    if (case_figures == "") case_figures = figure;
    else case_figures = {case_figures, ", ", figure};
  endtask

  task automatic finish_case();
    cases++;
    if (!case_ok) failures++;
    $display("case %s %s (%s)", case_name, case_ok ? "PASS" : "FAIL", case_figures);
  endtask

  // Watchdog
  // A bench that runs away stops here without its summary, so the command fails.
  int cycle_count = 0;
  always @(posedge clk) begin
    cycle_count++;
    if (cycle_count > WATCHDOG_CYCLES) begin
      $display("watchdog: %0d cycles exceeded in case %s", WATCHDOG_CYCLES, case_name);
      $fatal(1);
    end
  end

  // Peak input current, of the wake-up under way and of the whole run
  real   peak_iin = 0.0;
  real   worst_iin = 0.0;
  string worst_iin_case = "";
  always @(iin) begin
    if (iin > peak_iin) peak_iin = iin;
    if (iin > worst_iin) begin
      worst_iin = iin;
      worst_iin_case = case_name;
    end
  end

  // 2% band around the setting
  bit  in_band = 1'b0;
  real band_entered_ns = 0.0;
  always @(vout) begin
    if (within_pct(vout, setting, BAND_PCT)) begin
      if (!in_band) band_entered_ns = $realtime;
      in_band = 1'b1;
    end else in_band = 1'b0;
  end

  task automatic start_measure();
    peak_iin = iin;
    in_band = within_pct(vout, setting, BAND_PCT);
    band_entered_ns = $realtime;
  endtask

  // Monitor: pgood only with the output in the window
  int    outside_samples = 0;
  int    window_breaches = 0;
  real   worst_outside_pct = 0.0;
  string first_window_breach = "";
  always @(negedge clk) begin
    if (monitors_on) begin
      if (!within_pct(vout, setting, WINDOW_PCT)) outside_samples++;
      else outside_samples = 0;
      if (pgood === 1'b1 && outside_samples > WINDOW_LATENCY_CYCLES) begin
        if (window_breaches == 0)
          first_window_breach = $sformatf("%s at %.1f us, vout %.4f V", case_name, $realtime / 1000.0, vout);
        window_breaches++;
      end
      if (pgood === 1'b1 && magnitude(vout - setting) / setting * 100.0 > worst_outside_pct)
        worst_outside_pct = magnitude(vout - setting) / setting * 100.0;
    end
  end

  // Monitor: output rules
  // A tap step at an edge needs ilim sampled low at the two edges three and four before it
  // (two synchroniser flip-flops, two cycles low, and the registered tap).
  logic [7:0] tap_before = '0;
  logic [3:0] ilim_history = '0;
  int         rule_breaches = 0;
  int         tap_steps = 0;
  string      first_rule_breach = "";

  task automatic rule_breach(input string message);
    if (rule_breaches == 0) first_rule_breach = $sformatf("%s at %.1f us, %s", case_name, $realtime / 1000.0, message);
    rule_breaches++;
  endtask

  always @(posedge clk) begin
    if (monitors_on) begin
      // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the
      // reduction XOR, which is x for any x or z bit, stands in for it.
      if ((^{bias_en, pass_en, soft_mode, dis, cmp_en, tap, pgsel, pgood}) === 1'bx)
        rule_breach($sformatf("an output is unknown: bias_en %b pass_en %b soft_mode %b dis %b cmp_en %b tap %b pgsel %b pgood %b",
                              bias_en, pass_en, soft_mode, dis, cmp_en, tap, pgsel, pgood));
      else begin
        if (tap !== tap_before && tap != '0 && !(tap_before == '0 && tap == 8'b1)) begin
          if (tap != tap_before << 1 || tap > setting_tap(setting_index))
            rule_breach($sformatf("tap moved from %b to %b", tap_before, tap));
          else if (ilim_history[2] || ilim_history[3])
            rule_breach($sformatf("tap stepped to %b with ilim high", tap));
          tap_steps++;
        end
        if (tap == '0 && pgsel != '0) rule_breach($sformatf("pgsel %b with no tap", pgsel));
        if (tap != '0 && pgsel != setting_pgsel(setting_index)) rule_breach($sformatf("pgsel %b for setting %.1f V", pgsel, setting));
      end
    end
    tap_before = tap;
    ilim_history = {ilim_history[2:0], ilim === 1'b1};
  end

  // Helpers
  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  function automatic bit controls_off();
    return bias_en === 1'b0 && pass_en === 1'b0 && cmp_en === 1'b0 && soft_mode === 1'b1 &&
           tap === 8'b0 && pgsel === 3'b0 && pgood === 1'b0;
  endfunction

  // pgood sampled mid-cycle, counted while a case asks for it
  bit count_pgood = 1'b0;
  int pgood_high_samples = 0;
  always @(negedge clk) begin
    if (count_pgood && pgood !== 1'b0) pgood_high_samples++;
  end

  // Edges, from the call, at which pgood is first low, the controls first off and dis first high.
  // pgood_edges stays 0 unless pgood is high at the call, so that a check of it cannot pass on a
  // pgood that was never there to fall.
  task automatic count_edges_to_off(output int pgood_edges, output int off_edges, output int dis_edges);
    bit pgood_was_high;
    pgood_was_high = pgood === 1'b1;
    pgood_edges = 0;
    off_edges = 0;
    dis_edges = 0;
    for (int edge_count = 1; edge_count <= 12; edge_count++) begin
      @(posedge clk);
      #1;
      if (pgood_was_high && pgood_edges == 0 && pgood === 1'b0) pgood_edges = edge_count;
      if (off_edges == 0 && controls_off()) off_edges = edge_count;
      if (dis_edges == 0 && off_edges != 0 && dis === 1'b1) dis_edges = edge_count;
    end
  endtask

  task automatic raise_en(input logic [1:0] code);
    @(negedge clk);
    vsel = code;
    setting_index = index_of(code);
    setting = 1.0 + 0.1 * setting_index;
    en = 1'b1;
    start_measure();
  endtask

  // en low, the sequencer in OFF, and the output drained below 0.1 V when asked.
  task automatic power_down(input bit drain);
    int cycles;
    @(negedge clk);
    en = 1'b0;
    wait_cycles(EN_OFF_EDGES + 2);
    expect_that(controls_off() && dis === 1'b1, "not in OFF after en fell");
    if (drain) begin
      draining = 1'b1;
      cycles = 0;
      while (vout > 0.1 && cycles < DRAIN_TIMEOUT_CYCLES) begin
        @(negedge clk);
        cycles++;
      end
      draining = 1'b0;
      expect_that(vout <= 0.1, $sformatf("output still at %.3f V after %0d cycles of drain", vout, cycles));
    end
  endtask

  // Results of the last wake-up
  bit  woke;
  real wake_us, pgood_us, pgood_volts, peak_ma;

  // Waits for pgood from now, then watches it for OBSERVE_CYCLES, and checks a clean wake-up:
  // soft mode held until pgood, the output within 2% when pgood rises and from then on, the
  // input current under its limit, and, if timed, the output within 2% within 150 us of from_ns.
  task automatic expect_clean_wake(input real from_ns, input string since, input int timeout_cycles, input bit timed);
    int  cycles, soft_breaches, drops;
    real pgood_ns;
    bit  stayed;
    cycles = 0;
    soft_breaches = 0;
    drops = 0;
    while (pgood !== 1'b1 && cycles < timeout_cycles) begin
      @(negedge clk);
      cycles++;
      if (pgood !== 1'b1 && pass_en === 1'b1 && soft_mode !== 1'b1) soft_breaches++;
    end
    woke = pgood === 1'b1;
    expect_that(woke, $sformatf("pgood not high within %0d cycles", timeout_cycles));
    expect_that(soft_breaches == 0, $sformatf("soft mode off with the pass device on, %0d cycles before pgood", soft_breaches));
    if (!woke) begin
      note("no pgood");
      return;
    end

    pgood_ns = $realtime;
    pgood_volts = vout;
    pgood_us = (pgood_ns - from_ns) / 1000.0;
    expect_that(within_pct(pgood_volts, setting, BAND_PCT),
                $sformatf("output %.4f V at pgood, outside 2%% of %.1f V", pgood_volts, setting));
    expect_that(tap === setting_tap(setting_index) && pgsel === setting_pgsel(setting_index),
                $sformatf("tap %b and pgsel %b at pgood for %.1f V", tap, pgsel, setting));

    repeat (OBSERVE_CYCLES) begin
      @(negedge clk);
      if (pgood !== 1'b1) drops++;
    end
    expect_that(drops == 0, $sformatf("pgood low on %0d of %0d cycles after it rose", drops, OBSERVE_CYCLES));

    stayed = in_band && band_entered_ns <= pgood_ns;
    expect_that(stayed, $sformatf("output left 2%% of %.1f V after pgood (now %.4f V)", setting, vout));
    wake_us = (band_entered_ns - from_ns) / 1000.0;
    peak_ma = peak_iin * 1e3;
    expect_that(peak_ma < INRUSH_LIMIT_MA, $sformatf("peak input current %.1f mA", peak_ma));
    // Soft mode caps the model's pass current, which draws at most the cap's current at 0 V out.
    // Outside soft mode the model gives the driver's full drive, about 27 mA at tt, so a wake-up
    // that leaves soft mode while the output still charges goes above this bound; 50 mA takes a
    // full drive of a fast corner.
    expect_that(peak_iin <= regulator.I_SOFT_CAP * (1.0 + regulator.PASS_LAMBDA * 1.2) + regulator.I_QUIESCENT,
                $sformatf("peak input current %.2f mA above the soft cap's %.2f mA", peak_ma,
                          1e3 * (regulator.I_SOFT_CAP * (1.0 + regulator.PASS_LAMBDA * 1.2) + regulator.I_QUIESCENT)));
    if (timed) expect_that(stayed && wake_us < WAKE_LIMIT_US, $sformatf("wake-up %.1f us", wake_us));
    if (stayed) note($sformatf("within 2%% %.1f us %s", wake_us, since));
    note($sformatf("pgood at %.1f us with %.4f V, peak iin %.1f mA", pgood_us, pgood_volts, peak_ma));
  endtask

  // Reaches ON at the given code from whatever state the last case left.
  task automatic ensure_on(input logic [1:0] code, input real ohms);
    load_ohms = ohms;
    if (!(pgood === 1'b1 && en === 1'b1 && vsel === code)) begin
      power_down(1'b0);
      raise_en(code);
      expect_clean_wake($realtime, "after en", WAKE_TIMEOUT_CYCLES, 1'b0);
      case_figures = "";
    end
    wait_cycles(10);
    expect_that(pgood === 1'b1, "not in ON at the start");
  endtask

  task automatic wait_for_tap(input logic [7:0] wanted, input int timeout_cycles);
    int cycles;
    cycles = 0;
    while (tap !== wanted && cycles < timeout_cycles) begin
      @(negedge clk);
      cycles++;
    end
    expect_that(tap === wanted, $sformatf("tap never reached %b", wanted));
  endtask

  // Cases

  task automatic case_wake(input logic [1:0] code, input string name);
    start_case(name);
    load_ohms = (1.0 + 0.1 * index_of(code)) / 1e-3;
    power_down(1'b1);
    raise_en(code);
    expect_clean_wake($realtime, "after en", WAKE_TIMEOUT_CYCLES, index_of(code) == 2);
    finish_case();
  endtask

  // pgood is low through the ramp, so here it must stay low from en rising until well after en
  // falls; its fall from high is timed in en_drop_in_on.
  task automatic case_en_drop_mid_ramp();
    int pgood_edges, off_edges, dis_edges;
    start_case("en_drop_mid_ramp");
    load_ohms = 1200.0;
    power_down(1'b1);
    raise_en(2'b10);
    pgood_high_samples = 0;
    count_pgood = 1'b1;
    wait_for_tap(8'b0000_1000, WAKE_TIMEOUT_CYCLES);
    wait_cycles(3);
    en = 1'b0;
    count_edges_to_off(pgood_edges, off_edges, dis_edges);
    count_pgood = 1'b0;
    expect_that(pgood_high_samples == 0, $sformatf("pgood high on %0d cycles of the ramp and the drop", pgood_high_samples));
    expect_that(off_edges != 0 && off_edges <= EN_OFF_EDGES, $sformatf("controls off only after %0d edges", off_edges));
    expect_that(dis_edges != 0 && dis_edges <= EN_OFF_EDGES + 1, $sformatf("dis high only after %0d edges", dis_edges));
    note($sformatf("pgood high on %0d cycles, off %0d and dis %0d edges after en fell at %.3f V",
                   pgood_high_samples, off_edges, dis_edges, vout));
    wait_cycles(20);
    raise_en(2'b10);
    expect_clean_wake($realtime, "after en rose again", WAKE_TIMEOUT_CYCLES, 1'b0);
    finish_case();
  endtask

  task automatic case_en_drop_in_on();
    int pgood_edges, off_edges, dis_edges;
    start_case("en_drop_in_on");
    ensure_on(2'b00, 100e3);
    en = 1'b0;
    count_edges_to_off(pgood_edges, off_edges, dis_edges);
    expect_that(pgood_edges != 0 && pgood_edges <= SYNC_EDGES, $sformatf("pgood low only after %0d edges", pgood_edges));
    expect_that(off_edges != 0 && off_edges <= EN_OFF_EDGES, $sformatf("controls off only after %0d edges", off_edges));
    expect_that(dis_edges != 0 && dis_edges <= EN_OFF_EDGES + 1, $sformatf("dis high only after %0d edges", dis_edges));
    note($sformatf("pgood low %0d, controls off %0d and dis %0d edges after en fell", pgood_edges, off_edges, dis_edges));
    finish_case();
  endtask

  task automatic case_reset_mid_ramp();
    bit all_off, held_off;
    start_case("reset_mid_ramp");
    load_ohms = 1200.0;
    power_down(1'b1);
    raise_en(2'b10);
    wait_for_tap(8'b0000_1000, WAKE_TIMEOUT_CYCLES);
    wait_cycles(3);

    // Reset lands 0.3 us after an edge and is judged 1 ns later, with no edge between.
    @(posedge clk);
    #300;
    rst_n = 1'b0;
    #1;
    all_off = controls_off() && dis === 1'b1;
    expect_that(all_off, $sformatf("outputs not at OFF values 1 ns after reset: bias_en %b pass_en %b soft_mode %b dis %b cmp_en %b tap %b pgsel %b pgood %b",
                                   bias_en, pass_en, soft_mode, dis, cmp_en, tap, pgsel, pgood));
    held_off = 1'b1;
    repeat (5) begin
      @(negedge clk);
      if (!(controls_off() && dis === 1'b1)) held_off = 1'b0;
    end
    expect_that(held_off, "outputs left OFF while reset was held");
    note($sformatf("OFF 1 ns after reset at %.3f V", vout));
    rst_n = 1'b1;
    start_measure();
    expect_clean_wake($realtime, "after reset", WAKE_TIMEOUT_CYCLES, 1'b0);
    finish_case();
  endtask

  task automatic case_ilim_held_in_ramp();
    logic [7:0] frozen_tap;
    int held_steps, step_edge;
    start_case("ilim_held_in_ramp");
    load_ohms = 1200.0;
    power_down(1'b1);
    raise_en(2'b10);
    wait_for_tap(8'b0000_0100, WAKE_TIMEOUT_CYCLES);
    wait_cycles(2);
    ilim_forced_high = 1'b1;

    // A step already qualified can still land at the next two edges.
    repeat (SYNC_EDGES) @(posedge clk);
    #1;
    frozen_tap = tap;
    held_steps = 0;
    repeat (40) begin
      @(negedge clk);
      if (tap !== frozen_tap) held_steps++;
    end
    ilim_forced_high = 1'b0;

    step_edge = 0;
    for (int edge_count = 1; edge_count <= 16 && step_edge == 0; edge_count++) begin
      @(posedge clk);
      #1;
      if (tap !== frozen_tap) step_edge = edge_count;
    end
    expect_that(held_steps == 0, $sformatf("tap moved from %b on %0d cycles with ilim high", frozen_tap, held_steps));
    expect_that(step_edge >= ILIM_CLEAR_EDGES, $sformatf("tap stepped %0d edges after ilim fell", step_edge));
    expect_that(step_edge != 0, "tap never stepped after ilim fell");
    note($sformatf("tap held at %b for 40 cycles, next step %0d edges after ilim fell", frozen_tap, step_edge));
    expect_clean_wake($realtime, "after ilim fell", WAKE_TIMEOUT_CYCLES, 1'b0);
    finish_case();
  endtask

  task automatic case_bias_chatter_in_bias();
    int left_bias, early_pass, ramp_edge;
    start_case("bias_chatter_in_bias");
    load_ohms = 1200.0;
    power_down(1'b1);
    raise_en(2'b10);
    wait_cycles(EN_OFF_EDGES + 1);
    for (int cycle = 0; cycle < 20 && model_bias_ok !== 1'b1; cycle++) @(negedge clk);
    expect_that(model_bias_ok === 1'b1 && bias_en === 1'b1 && pass_en === 1'b0, "not in BIAS with the bias up");

    // bias_ok low for one cycle in every seven, once for three cycles, and in the last cycle
    left_bias = 0;
    early_pass = 0;
    for (int cycle = 0; cycle < 45; cycle++) begin
      bias_ok_forced_low = cycle % 7 == 3 || (cycle >= 30 && cycle < 33) || cycle == 44;
      @(negedge clk);
      if (bias_en !== 1'b1) left_bias++;
      if (pass_en !== 1'b0) early_pass++;
    end
    bias_ok_forced_low = 1'b0;

    ramp_edge = 0;
    for (int edge_count = 1; edge_count <= 30 && ramp_edge == 0; edge_count++) begin
      @(posedge clk);
      #1;
      if (pass_en === 1'b1) ramp_edge = edge_count;
    end
    expect_that(left_bias == 0, $sformatf("bias_en low on %0d cycles of chatter", left_bias));
    expect_that(early_pass == 0, $sformatf("pass_en high on %0d cycles of chatter", early_pass));
    expect_that(ramp_edge >= SYNC_EDGES + BIAS_CYCLES,
                $sformatf("RAMP %0d edges after the last low bias_ok, before %0d", ramp_edge, SYNC_EDGES + BIAS_CYCLES));
    expect_that(ramp_edge != 0, "RAMP never entered after the chatter");
    note($sformatf("stayed in BIAS, pass_en %0d edges after the chatter", ramp_edge));
    expect_clean_wake($realtime, "after the chatter", WAKE_TIMEOUT_CYCLES, 1'b0);
    finish_case();
  endtask

  // en high across exactly one edge: the sequencer enters BIAS for one cycle and returns.
  task automatic case_en_pulse_one_cycle();
    int pass_seen, bias_seen, back_edge;
    start_case("en_pulse_one_cycle");
    power_down(1'b0);
    en = 1'b1;
    @(negedge clk);
    en = 1'b0;
    pass_seen = 0;
    bias_seen = 0;
    back_edge = 1;
    for (int edge_count = 1; edge_count <= 12; edge_count++) begin
      @(posedge clk);
      #1;
      if (pass_en !== 1'b0 || pgood !== 1'b0) pass_seen++;
      if (bias_en === 1'b1) bias_seen++;
      if (!(controls_off() && dis === 1'b1)) back_edge = edge_count + 1;
    end
    expect_that(pass_seen == 0, $sformatf("pass_en or pgood high on %0d edges", pass_seen));
    expect_that(bias_seen > 0, "the one-cycle en was never seen");
    expect_that(back_edge <= EN_OFF_EDGES + 1, $sformatf("back in OFF with dis only %0d edges after en fell", back_edge));
    note($sformatf("bias_en high for %0d cycles, back in OFF with dis %0d edges after en fell", bias_seen, back_edge));
    finish_case();
  endtask

  task automatic case_vin_late();
    int waited, bias_breaches;
    real arrival_ns;
    start_case("vin_late");
    load_ohms = 1200.0;
    vin_slew = 0.18;
    vin_target = 0.0;
    power_down(1'b1);
    while (vin > 0.0) @(negedge clk);
    raise_en(2'b10);
    wait_cycles(EN_OFF_EDGES + 1);

    bias_breaches = 0;
    for (waited = EN_OFF_EDGES + 1; waited < 300; waited++) begin
      @(negedge clk);
      if (!(bias_en === 1'b1 && cmp_en === 1'b1 && pass_en === 1'b0 && tap === 8'b1 && pgood === 1'b0))
        bias_breaches++;
    end
    expect_that(bias_breaches == 0, $sformatf("left BIAS on %0d cycles without vin", bias_breaches));

    // vin arrives over 10 us
    arrival_ns = $realtime;
    vin_target = VIN_NOMINAL;
    start_measure();
    expect_clean_wake(arrival_ns, "after vin started", WAKE_TIMEOUT_CYCLES, 1'b0);
    vin_slew = 1.0;
    finish_case();
  endtask

  task automatic case_window_lost(input bit upper, input string name);
    int fall_edge, rise_edge, left_on;
    start_case(name);
    ensure_on(2'b10, 1200.0);
    if (upper) ov_ok_forced_low = 1'b1;
    else uv_ok_forced_low = 1'b1;

    fall_edge = 0;
    left_on = 0;
    for (int edge_count = 1; edge_count <= 2; edge_count++) begin
      @(posedge clk);
      #1;
      if (fall_edge == 0 && pgood === 1'b0) fall_edge = edge_count;
    end
    @(negedge clk);
    ov_ok_forced_low = 1'b0;
    uv_ok_forced_low = 1'b0;

    // Edges are counted from the release, and pgood must stay low through the synchroniser and the debounce.
    rise_edge = 0;
    for (int edge_count = 1; edge_count <= 16 && rise_edge == 0; edge_count++) begin
      @(posedge clk);
      #1;
      if (fall_edge == 0 && pgood === 1'b0) fall_edge = edge_count + 2;
      if (fall_edge != 0 && pgood === 1'b1) rise_edge = edge_count;
      if (pass_en !== 1'b1 || soft_mode !== 1'b0) left_on++;
    end
    expect_that(fall_edge != 0 && fall_edge <= SYNC_EDGES + 1, $sformatf("pgood fell %0d edges after the window was lost", fall_edge));
    expect_that(rise_edge >= SYNC_EDGES + DEBOUNCE_CYCLES,
                $sformatf("pgood back %0d edges after the window returned, before %0d", rise_edge, SYNC_EDGES + DEBOUNCE_CYCLES));
    expect_that(rise_edge != 0, "pgood never came back");
    expect_that(left_on == 0, $sformatf("left ON on %0d edges", left_on));
    note($sformatf("%s low 2 cycles, pgood fell after %0d edges and rose %0d edges after the release",
                   upper ? "ov_ok" : "uv_ok", fall_edge, rise_edge));
    finish_case();
  endtask

  task automatic case_bias_glitch_one_cycle();
    int drops;
    start_case("bias_glitch_one_cycle");
    ensure_on(2'b10, 1200.0);
    bias_ok_forced_low = 1'b1;
    @(negedge clk);
    bias_ok_forced_low = 1'b0;
    drops = 0;
    repeat (12) begin
      @(negedge clk);
      if (pgood !== 1'b1 || pass_en !== 1'b1) drops++;
    end
    expect_that(drops == 0, $sformatf("pgood or pass_en low on %0d cycles after a 1-cycle bias_ok low", drops));
    note($sformatf("ON kept through a 1-cycle bias_ok low, %0d drops", drops));
    finish_case();
  endtask

  task automatic case_bias_lost_injected();
    int pgood_edges, off_edges, dis_edges;
    start_case("bias_lost_injected");
    ensure_on(2'b10, 1200.0);
    bias_ok_forced_low = 1'b1;
    fork
      count_edges_to_off(pgood_edges, off_edges, dis_edges);
      begin
        wait_cycles(2);
        bias_ok_forced_low = 1'b0;
      end
    join
    expect_that(pgood_edges != 0 && pgood_edges <= BIAS_LOST_EDGES, $sformatf("pgood low only after %0d edges", pgood_edges));
    expect_that(off_edges != 0 && off_edges <= BIAS_LOST_EDGES, $sformatf("controls off only after %0d edges", off_edges));
    note($sformatf("bias_ok low 2 cycles, pgood low after %0d and OFF after %0d edges", pgood_edges, off_edges));
    start_measure();
    expect_clean_wake($realtime, "after the loss", WAKE_TIMEOUT_CYCLES, 1'b0);
    finish_case();
  endtask

  task automatic case_bias_lost_vin_sag();
    int pgood_edges, off_edges, dis_edges, polls, pass_during_sag;
    real return_ns, vin_at_loss;
    start_case("bias_lost_vin_sag");
    ensure_on(2'b10, 1200.0);

    // vin falls to 1.0 V at 1 V/us and returns after about 30 us. It starts just after an edge,
    // so that it crosses the bias's minimum near mid-cycle and the edge count is not off by one.
    @(posedge clk);
    #1;
    vin_slew = 1.0;
    vin_target = 1.0;
    polls = 0;
    while (bias_ok !== 1'b0 && polls < 300) begin
      #10;
      polls++;
    end
    vin_at_loss = vin;
    expect_that(bias_ok === 1'b0, "bias_ok never fell in the sag");
    count_edges_to_off(pgood_edges, off_edges, dis_edges);
    expect_that(pgood_edges != 0 && pgood_edges <= BIAS_LOST_EDGES, $sformatf("pgood low only after %0d edges", pgood_edges));
    expect_that(off_edges != 0 && off_edges <= BIAS_LOST_EDGES, $sformatf("controls off only after %0d edges", off_edges));
    pass_during_sag = 0;
    repeat (20) begin
      @(negedge clk);
      if (pass_en !== 1'b0 || pgood !== 1'b0) pass_during_sag++;
    end
    expect_that(pass_during_sag == 0, $sformatf("pass_en or pgood high on %0d cycles of the sag", pass_during_sag));
    note($sformatf("bias_ok fell at vin %.2f V, pgood low after %0d and OFF after %0d edges", vin_at_loss, pgood_edges, off_edges));

    return_ns = $realtime;
    vin_target = VIN_NOMINAL;
    start_measure();
    expect_clean_wake(return_ns, "after vin returned", WAKE_TIMEOUT_CYCLES, 1'b0);
    finish_case();
  endtask

  // Woken to 1.2 V at a light load, en low for 20 us, then re-enabled to 1.0 V with the output
  // still high. Once the 1.0 V tap has been held for its 8 cycles the sequencer is in SETTLE, and
  // from the edge after that the discharge must be on while the output is above the window.
  // dis is high throughout OFF, so only dis with the pass device on counts as the discharge of
  // SETTLE, and it must have ended by the time pgood rises.
  task automatic case_reenable_lower();
    int cycles, dis_cycles, dis_breaches, tap_cycles, last_dis_cycle;
    real reenable_ns, volts_at_reenable;
    start_case("reenable_lower");
    ensure_on(2'b10, 100e3);
    wait_cycles(10);
    @(negedge clk);
    en = 1'b0;
    wait_cycles(20);
    volts_at_reenable = vout;
    raise_en(2'b00);
    reenable_ns = $realtime;

    cycles = 0;
    dis_cycles = 0;
    dis_breaches = 0;
    tap_cycles = 0;
    last_dis_cycle = 0;
    while (pgood !== 1'b1 && cycles < 2 * WAKE_TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
      if (tap === setting_tap(0)) tap_cycles++;
      if (dis === 1'b1 && pass_en === 1'b1) begin
        dis_cycles++;
        last_dis_cycle = cycles;
      end
      if (tap_cycles > 9 && pgood !== 1'b1 && vout > setting * (1.0 + WINDOW_PCT / 100.0) && dis !== 1'b1) dis_breaches++;
    end
    expect_that(dis_cycles > 0, "dis never asserted with the pass device on after the re-enable");
    expect_that(dis_breaches == 0, $sformatf("dis low on %0d cycles in SETTLE with the output above the window", dis_breaches));
    expect_that(pgood !== 1'b1 || dis === 1'b0, "dis still high when pgood rose");
    note($sformatf("%.3f V at the re-enable, dis on %0d cycles in SETTLE, last seen %0d cycles before pgood",
                   volts_at_reenable, dis_cycles, cycles - last_dis_cycle));
    expect_clean_wake(reenable_ns, "after the re-enable", WAKE_TIMEOUT_CYCLES, 1'b0);
    finish_case();
  endtask

  task automatic case_monitors();
    start_case("pgood_in_window");
    expect_that(window_breaches == 0, $sformatf("%0d samples, first in %s", window_breaches, first_window_breach));
    note($sformatf("%0d samples with pgood high and the output outside 5%% for over %0d cycles, worst %.2f%% with pgood high",
                   window_breaches, WINDOW_LATENCY_CYCLES, worst_outside_pct));
    finish_case();

    // No case draws more than a soft-mode wake-up, so over the run too the cap's bound holds; a
    // soft mode left early, or a recovery in ON at full drive, goes above it.
    start_case("input_current");
    expect_that(worst_iin * 1e3 < INRUSH_LIMIT_MA, $sformatf("peak input current %.1f mA in %s", worst_iin * 1e3, worst_iin_case));
    expect_that(worst_iin <= regulator.I_SOFT_CAP * (1.0 + regulator.PASS_LAMBDA * 1.2) + regulator.I_QUIESCENT,
                $sformatf("peak input current %.2f mA in %s above the soft cap's %.2f mA", worst_iin * 1e3, worst_iin_case,
                          1e3 * (regulator.I_SOFT_CAP * (1.0 + regulator.PASS_LAMBDA * 1.2) + regulator.I_QUIESCENT)));
    note($sformatf("peak %.1f mA over the run, in %s", worst_iin * 1e3, worst_iin_case));
    finish_case();

    start_case("output_rules");
    expect_that(rule_breaches == 0, $sformatf("%0d breaches, first in %s", rule_breaches, first_rule_breach));
    note($sformatf("%0d tap steps, %0d breaches", tap_steps, rule_breaches));
    finish_case();
  endtask

  // Sequence
  initial begin
    rst_n = 1'b0;
    wait_cycles(5);
    rst_n = 1'b1;
    monitors_on = 1'b1;
    wait_cycles(2);

    case_wake(2'b00, "wake_1v0");
    case_wake(2'b01, "wake_1v1");
    case_wake(2'b10, "wake_1v2");
    case_wake(2'b11, "vsel_unused_code");
    case_en_drop_mid_ramp();
    case_reset_mid_ramp();
    case_ilim_held_in_ramp();
    case_bias_chatter_in_bias();
    case_en_pulse_one_cycle();
    case_vin_late();
    case_window_lost(1'b0, "window_lost_uv");
    case_window_lost(1'b1, "window_lost_ov");
    case_bias_glitch_one_cycle();
    case_bias_lost_injected();
    case_bias_lost_vin_sag();
    case_reenable_lower();
    case_en_drop_in_on();
    case_monitors();

    $display("simulated %.2f ms", $realtime / 1e6);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
