`timescale 1ns / 1ps

// Real-number model of the sarsen-rail regulator, for chip simulations around the sequencer.
// It follows the loop node by node: the error amplifier's pair, its mirror with Cfb's current
// into the diode node, the amplifier output, the gate driver's large-signal transfer and the
// gate pole, the pass device, and the output capacitor with its ESR and load. Every node is
// integrated implicitly on a fixed step, so a step of a few ns is stable at every load.

// The defaults are the typical corner's, as the model bench printed them at tt on the extracted
// core; the bench passes its own values at every run.
module sarsen_rail_model #(
    parameter real STEP_NS = 5.0,

    // reference, string and output network
    parameter real VREF = 0.5,
    parameter real C_OUT = 1e-6,
    parameter real ESR = 0.0,
    parameter real R_STRING = 3.9826e5,
    parameter real I_MIN_LOAD = 1.214e-5,
    parameter real R_DISCHARGE = 910.46,
    parameter string TAP_RATIOS = "0.999727 0.833319 0.71589 0.624979 0.556797 0.49998 0.454526 0.416648",
    parameter real FB_POLE_HZ = 1.8456e6,

    // error amplifier
    parameter real I_TAIL = 8.0174e-6,
    parameter real GM_PAIR = 4.513e-5,
    parameter real GM_MIRROR = 6.0939e-5,
    parameter real C_MIRROR = 1.1081e-11,
    parameter real C_FB = 1.0006e-11,
    parameter real C_AMP_OUT = 7.3533e-14,
    parameter real AMP_OUT_HEADROOM = 0.47349,

    // Operating points of the closed loop at 1.2 V, one per load, each "pass current (A),
    // amplifier output (V), amplifier input fb - vref (V), gate pole (Hz)", rows split by ';'
    parameter string OPERATING = "1.3025e-05 0.445494 0.00175893 113247; 3.5024e-05 0.468511 0.00159709 204371; 0.000103023 0.502103 0.00137234 389113; 0.000323021 0.545861 0.00109616 769632; 0.00100302 0.603075 0.000757081 1.51338e+06; 0.00200302 0.653465 0.000474199 2.27844e+06; 0.00320302 0.700942 0.000217789 3.00774e+06; 0.00500301 0.762427 -0.000103897 3.91568e+06; 0.00750301 0.839378 -0.000497439 4.97648e+06; 0.00900301 0.883061 -0.000720412 5.54301e+06; 0.010003 0.911402 -0.000866648 5.89935e+06; 0.011003 0.939375 -0.00101351 6.24142e+06; 0.012503 0.980682 -0.00123899 6.73157e+06; 0.015003 1.04822 -0.00166122 7.49801e+06",
    parameter real V_SETTING_TABLE = 1.2,

    // pass device
    parameter real PASS_LAMBDA = 0.083172,
    parameter real PASS_VDSAT_10MA = 0.25501,

    // soft mode
    parameter real I_SOFT_CAP = 0.022465,
    parameter real I_LIMIT_FLAG = 0.019403,

    // bias and comparators
    parameter real BIAS_START_NS = 1671.1,
    parameter real BIAS_VIN_MIN = 1.0763,
    parameter real I_QUIESCENT = 2.5641e-5,
    parameter string WINDOW_RATIOS = "0.526495 0.477253 0.477253 0.431799 0.439375 0.397709",
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real COMPARATOR_HYSTERESIS = 0.00505
) (
    input  real        vin,
    input  real        iload,
    output real        vout,
    output real        iin,
    input  logic       bias_en,
    input  logic       pass_en,
    input  logic       soft_mode,
    input  logic       dis,
    input  logic       cmp_en,
    input  logic [7:0] tap,
    input  logic [2:0] pgsel,
    output logic       bias_ok,
    output logic       ilim,
    output logic       uv_ok,
    output logic       ov_ok
);

  localparam real PI = 3.14159265358979;
  localparam int MAX_ROWS = 16;

  // Tables

  real op_current[MAX_ROWS], op_amp_out[MAX_ROWS], op_input[MAX_ROWS], op_gate_pole[MAX_ROWS];
  real log_current[MAX_ROWS], log_gate_pole[MAX_ROWS];
  int  op_rows;
  real fb_share;
  real tap_ratio[8];
  real window_ratio[6];
  real numbers[64];
  int  number_count;

  task automatic read_numbers(input string text);
    int start;
    string token;
    number_count = 0;
    start = 0;
    for (int k = 0; k <= text.len(); k++) begin
      if (k == text.len() || text[k] == " " || text[k] == ";") begin
        if (k > start) begin
          token = text.substr(start, k - 1);
          numbers[number_count] = token.atoreal();
          number_count++;
        end
        start = k + 1;
      end
    end
  endtask

  initial begin
    read_numbers(OPERATING);
    if (number_count % 4 != 0 || number_count < 8 || number_count > 4 * MAX_ROWS)
      $fatal(1, "sarsen_rail_model: OPERATING holds %0d numbers, not rows of four", number_count);
    op_rows = number_count / 4;
    for (int row = 0; row < op_rows; row++) begin
      op_current[row]   = numbers[4 * row];
      op_amp_out[row]   = numbers[4 * row + 1];
      op_input[row]     = numbers[4 * row + 2];
      op_gate_pole[row] = numbers[4 * row + 3];
      if (op_current[row] <= 0.0 || op_gate_pole[row] <= 0.0)
        $fatal(1, "sarsen_rail_model: OPERATING row %0d has no positive current or gate pole", row);
      log_current[row]   = $ln(op_current[row]);
      log_gate_pole[row] = $ln(op_gate_pole[row]);
      if (row > 0 && (op_current[row] <= op_current[row - 1] || op_amp_out[row] <= op_amp_out[row - 1]))
        $fatal(1, "sarsen_rail_model: OPERATING row %0d does not rise in current and amplifier output", row);
    end

    read_numbers(TAP_RATIOS);
    if (number_count != 8) $fatal(1, "sarsen_rail_model: TAP_RATIOS holds %0d numbers, not 8", number_count);
    for (int k = 0; k < 8; k++) tap_ratio[k] = numbers[k];

    read_numbers(WINDOW_RATIOS);
    if (number_count != 6) $fatal(1, "sarsen_rail_model: WINDOW_RATIOS holds %0d numbers, not 6", number_count);
    for (int k = 0; k < 6; k++) window_ratio[k] = numbers[k];

    if (STEP_NS <= 0.0 || STEP_NS > 20.0) $fatal(1, "sarsen_rail_model: STEP_NS of %g is outside 0 to 20 ns", STEP_NS);

    // share of its distance to the tap that fb moves in one step
    fb_share = 1.0 - $exp(-2.0 * PI * FB_POLE_HZ * STEP_NS * 1.0e-9);
  end

  // Table look-ups, linear between rows and along the end rows' slopes outside them

  // the row that starts the segment holding amp_out
  function automatic int segment(input real amp_out);
    int row;
    row = 0;
    while (row < op_rows - 2 && amp_out > op_amp_out[row + 1]) row++;
    return row;
  endfunction

  // gate pole against pass current, interpolated in log current
  function automatic real gate_pole(input real current);
    int row;
    real share, level;
    level = current > op_current[0] ? current : op_current[0];
    row = 0;
    while (row < op_rows - 2 && level > op_current[row + 1]) row++;
    share = ($ln(level) - log_current[row]) / (log_current[row + 1] - log_current[row]);
    if (share > 1.0) share = 1.0;
    return op_gate_pole[row] * $exp(share * (log_gate_pole[row + 1] - log_gate_pole[row]));
  endfunction

  // Pair

  // The diode side's share of the tail current above half is I_TAIL/2 tanh(GM_PAIR x / I_TAIL)
  // for an input x = fb - vref, so its slope at zero is GM_PAIR/2.
  function automatic real pair_tanh(input real difference);
    real argument, power;
    argument = GM_PAIR * difference / I_TAIL;
    if (argument > 20.0) argument = 20.0;
    if (argument < -20.0) argument = -20.0;
    power = $exp(2.0 * argument);
    return (power - 1.0) / (power + 1.0);
  endfunction

  // State

  real    fb, mirror, amp_out, pass_current, cap_voltage, vout_rate;
  real    bias_time_ns;

  // Added to the output where the string and Cfb sense it; a loop-gain bench injects its stimulus
  // here, as the transistor loop bench does at vsense. Zero in use.
  real    sense_offset;
  real    sensed, previous_sensed;
  real    ratio, uv_ratio, ov_ratio;
  logic   bias_running;
  logic   uv_state, ov_state;
  logic [7:0] selected_tap;
  logic [2:0] selected_window;

  initial begin
    fb = 0.0;
    mirror = 0.0;
    amp_out = 0.0;
    pass_current = 0.0;
    cap_voltage = 0.0;
    vout = 0.0;
    vout_rate = 0.0;
    sense_offset = 0.0;
    sensed = 0.0;
    previous_sensed = 0.0;
    iin = 0.0;
    bias_time_ns = 0.0;
    bias_running = 1'b0;
    uv_state = 1'b0;
    ov_state = 1'b0;
    selected_tap = 'x;
    selected_window = 'x;
  end

  // One step

  always #(STEP_NS) begin : step
    int  row;
    real dt, source, conductance, rate, difference, pair, target, needed, needed_slope, hyperbolic;
    real pass_out, pass_slope, saturation, headroom_ratio, conductance_share;
    real internal, discharge_conductance, numerator, denominator, current;

    dt = STEP_NS * 1.0e-9;

    // selected taps, looked up again only when the lines move
    if (tap !== selected_tap) begin
      selected_tap = tap;
      ratio = tap_ratio[0];
      for (int k = 0; k < 8; k++) if (tap[k]) ratio = tap_ratio[k];
    end
    if (pgsel !== selected_window) begin
      selected_window = pgsel;
      uv_ratio = window_ratio[0];
      ov_ratio = window_ratio[1];
      for (int k = 0; k < 3; k++)
        if (pgsel[k]) begin
          uv_ratio = window_ratio[2 * k];
          ov_ratio = window_ratio[2 * k + 1];
        end
    end

    // bias start-up
    if (bias_en && vin >= BIAS_VIN_MIN) bias_time_ns = bias_time_ns + STEP_NS;
    else bias_time_ns = 0.0;
    bias_running = bias_time_ns >= BIAS_START_NS;

    // Output node: capacitor, ESR, pass device, string, minimum and external load, discharge.
    // The capacitor's 1 nH ESL is left out, since 10 mA in 1 us across it is 10 uV, and its
    // picosecond time constant against the pass device would set the step.

    // The pass current carries its output conductance and, with less headroom than its
    // saturation voltage (square law in the current), the triode region's share r (2 - r).
    saturation = PASS_VDSAT_10MA * $sqrt((pass_current > 1.0e-6 ? pass_current : 1.0e-6) / 10.0e-3);
    headroom_ratio = (vin - vout) / saturation;
    conductance_share = 1.0 + PASS_LAMBDA * (V_SETTING_TABLE - vout);
    if (headroom_ratio <= 0.0) begin
      pass_out = 0.0;
      pass_slope = 0.0;
    end else if (headroom_ratio >= 1.0) begin
      pass_out = pass_current * conductance_share;
      pass_slope = pass_current * PASS_LAMBDA;
    end else begin
      pass_out = pass_current * conductance_share * headroom_ratio * (2.0 - headroom_ratio);
      pass_slope = pass_current * (PASS_LAMBDA * headroom_ratio * (2.0 - headroom_ratio) +
                                   conductance_share * (2.0 - 2.0 * headroom_ratio) / saturation);
    end

    internal = bias_running ? I_MIN_LOAD : 0.0;
    discharge_conductance = dis ? 1.0 / R_DISCHARGE : 0.0;
    conductance = 1.0 / R_STRING + discharge_conductance + pass_slope;
    source = pass_out + pass_slope * vout - internal - iload;
    // cap_voltage' = cap_voltage + dt/C (source - G vout), vout = cap_voltage' + ESR (source - G vout)
    numerator = cap_voltage + (dt / C_OUT + ESR) * source;
    denominator = 1.0 + conductance * (dt / C_OUT + ESR);
    vout = numerator / denominator;
    current = source - conductance * vout;
    cap_voltage = cap_voltage + dt / C_OUT * current;
    if (cap_voltage < 0.0) begin
      cap_voltage = 0.0;
      vout = 0.0;
    end
    previous_sensed = sensed;
    sensed = vout + sense_offset;
    vout_rate = (sensed - previous_sensed) / dt;

    // fb tap through its pole
    fb = fb + (ratio * sensed - fb) * fb_share;
    difference = fb - VREF;
    pair = 0.5 * I_TAIL * pair_tanh(difference);

    if (bias_running) begin
      // Mirror diode node with Cfb's current: C_MIRROR dm/dt = i_pair - gm_m m + C_FB dvout/dt.
      // C_MIRROR is the node's whole capacitance as its pole gives it, Cfb's among it.
      mirror = (C_MIRROR / dt * mirror + pair + C_FB * vout_rate) / (C_MIRROR / dt + GM_MIRROR);

      // Amplifier output: C_AMP_OUT da/dt = 2 i_pair(needed(a)) - i_pair(fb - vref) - gm_m m,
      // where needed(a) is the table's input for an output at a. It stands in for the output's
      // own conductance, so the static gain is the measured one at every load.
      row = segment(amp_out);
      needed_slope = (op_input[row + 1] - op_input[row]) / (op_amp_out[row + 1] - op_amp_out[row]);
      needed = op_input[row] + (amp_out - op_amp_out[row]) * needed_slope;
      hyperbolic = pair_tanh(needed);
      rate = I_TAIL * hyperbolic - pair - GM_MIRROR * mirror;
      conductance = -GM_PAIR * (1.0 - hyperbolic * hyperbolic) * needed_slope;
      amp_out = amp_out + dt * rate / (C_AMP_OUT + dt * conductance);
    end else begin
      mirror = 0.0;
      amp_out = 0.0;
    end
    if (!pass_en) amp_out = 0.0;
    if (amp_out > vin - AMP_OUT_HEADROOM) amp_out = vin - AMP_OUT_HEADROOM;
    if (amp_out < 0.0) amp_out = 0.0;

    // gate driver and the gate pole
    row = segment(amp_out);
    target = op_current[row] + (amp_out - op_amp_out[row]) *
             (op_current[row + 1] - op_current[row]) / (op_amp_out[row + 1] - op_amp_out[row]);
    if (!pass_en || !bias_running) target = 0.0;
    if (target < 0.0) target = 0.0;
    if (soft_mode && target > I_SOFT_CAP) target = I_SOFT_CAP;
    pass_current = pass_current + (target - pass_current) *
                   (1.0 - $exp(-2.0 * PI * gate_pole(pass_current) * dt));

    iin = pass_out + (bias_running ? I_QUIESCENT : 0.0);

    // window comparators, with their hysteresis at the vref inputs
    if (!cmp_en || !bias_running) begin
      uv_state = 1'b0;
      ov_state = 1'b0;
    end else begin
      if (vout * uv_ratio > VREF + COMPARATOR_OFFSET + 0.5 * COMPARATOR_HYSTERESIS) uv_state = 1'b1;
      else if (vout * uv_ratio < VREF + COMPARATOR_OFFSET - 0.5 * COMPARATOR_HYSTERESIS) uv_state = 1'b0;
      if (vout * ov_ratio < VREF + COMPARATOR_OFFSET - 0.5 * COMPARATOR_HYSTERESIS) ov_state = 1'b1;
      else if (vout * ov_ratio > VREF + COMPARATOR_OFFSET + 0.5 * COMPARATOR_HYSTERESIS) ov_state = 1'b0;
    end
  end

  assign bias_ok = bias_running;
  assign uv_ok = uv_state;
  assign ov_ok = ov_state;
  assign ilim = soft_mode && pass_en && pass_current > I_LIMIT_FLAG;

endmodule
