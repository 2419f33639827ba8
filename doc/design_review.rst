Design review
=============

The architecture was reviewed before any circuit was designed, by reading the specification and
the plan and working concrete cases through them by hand. Eleven faults came out of it, and a
second reading of the plan added one more (12). The plan for the drawn core was read once more
before it was drawn and the model begun (13 to 18), and the plan for the current limit and the
overload retry before they were begun (19 to 22). The plan was fixed for each, and the table
keeps what was found, how serious it was, what the design does about it and which test or run
covers it now. Figures are at the typical corner unless another is named, from the runs given
in the last column. Rows of ``signoff run signoff/sarsen_rail.toml`` simulate the drawn core's
extraction and the other blocks' schematics; the error amplifier's own bench and the make
targets run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it gave
   * - 1
     - A current-source load on the gate driver put a 27 to 106 kHz pole on the pass gate, inside
       the crossover band, and left about -20 degrees of margin at 10 mA.
     - serious
     - The driver is loaded by a diode-connected 1:300 copy of one pass finger, so the gate is a
       low-impedance node whose pole follows the load (gate_driver).
     - Row phase_margin, loop bench at every corner, setting and ESR. In ``signoff run signoff/sarsen_rail.toml``: worst 63.4 degrees at tt, 55.4 degrees
       over all corners (slow_cold, 1.0 V, ESR 0), on the extracted core.
   * - 2
     - The first loop budget asked for a crossover, gain and load regulation that cannot hold
       together (31 dB at 300 kHz gives 2.9% of error).
     - serious
     - The loop is budgeted around 40 dB with the crossover at 0.4 to 0.9 MHz at 10 mA, Cfb as a
       lead pair and 1.6% of total error.
     - Rows phase_margin and output_accuracy (30 mismatch samples at each corner). In ``signoff run signoff/sarsen_rail.toml``: worst error 1.31% at tt and
       1.42% over all corners (slow); phase margin as in 1.
       The error amplifier's own bench (rows ea_gain, ea_tail_margin, ea_fb_pole, at every
       corner, 1.0 and 1.2 V, worst of 10 uA, 1 mA and 10 mA) gives a gain of 40.8 dB (slow, 1.0 V) to
       44.7 dB (slow_cold). Its pole table, in MHz at 10 uA, 1 mA and 10 mA: at slow_cold the
       output pole 0.52, 0.38, 0.39, the mirror pole 0.61, 0.52, 0.47, the gate pole 0.126,
       2.44, 11.1 and the fb pole 1.45, 1.45, 1.27; at fast 0.84, 0.59, 0.54, then 0.95, 0.87,
       0.71, then 0.141, 2.06, 11.4 and 2.25, 2.20, 1.87. The output and mirror poles sit in the
       crossover band rather than 3 times above it, yet the loop keeps its margin (case 1), so the
       budget stays unmet and is listed in signoff/pending (review_pole_spacing).
   * - 3
     - The pass pull-up was off in OFF and nothing held the gate, so with vcore absent and vin at
       1.98 V a floating shifter could turn the pass device on (120 to 180 mA).
     - serious
     - All shifted controls at 0 leave the regulator off, the pull-up is driven by pass_en_h,
       vcore_monitor holds every shifter at 0 below about 0.8 V, and the driver input is pulled
       to vss while pass_en_h is 0.
     - Rows sequencing_hold_vout and sequencing_hold_current, sequencing bench: vin at 1.98 V with
       vcore at 0 for 500 us and then ramped, at fast and slow_cold. In ``signoff run signoff/sarsen_rail.toml``: output at most 0.20 mV (fast) and
       0.13 mV (slow_cold), vin current 1.2 nA at both. Since the current limit was added the
       ``.ci/run`` on commit 3d88421 gives 30.5 to 42.4 uA of vin current there, through the
       limit's reference amplifier (Design failures, Current limit: off-state current), and the
       row is listed in signoff/pending.
   * - 4
     - A sequencer on cycle counts alone, with en and vcore up and vin arriving at 300 us, had
       reached the 1.2 V tap with soft mode off, so vin's arrival gave an unclamped start.
     - serious
     - bias_ok from the bias block, synchronised; BIAS waits for 16 cycles of it, and 2 cycles
       without it return to OFF.
     - ``make review-vin-late``: the wake-up bench with vin arriving 300 us after en, tt, 1.2 V.
       ``make review-vin-late`` gave a wake-up of 114.7 us from vin's arrival, a
       peak vin current of 27.75 mA (as with vin present) and settled 1.
       Rows vin_sag_deviation and vin_sag_recovered, vin sag bench at every corner (vin to
       1.62 V for 20 us with 1 us edges at 10 mA, from 1.98 V at the slow corners): in
       ``signoff run signoff/sarsen_rail.toml`` the output stayed within 0.27% of 1.2 V at tt and
       0.47% (5.6 mV) at slow, and was back within 2.5% 20 us after at every corner.
   * - 5
     - Soft mode ended on a cycle count while the clamp moved 2 to 1 over process and
       temperature. At fast with a 10 mA sink the release came with the driver at its cap, giving
       over 100 mA and about 1.27 V.
     - serious
     - The driver caps its current at about 80 uA (24 mA out) and flags ilim_h, each tap waits for
       2 cycles of ilim low, and soft mode ends only with ilim low and the window agreeing.
     - Rows wakeup_time, inrush, function_typ and function (wake-up bench at every corner), and
       ``make review-sink``: wake-up with 120 ohm (10 mA at 1.2 V) at fast, slow_cold, and 1.98 V
       at 105 C. In ``signoff run signoff/sarsen_rail.toml`` the wake-up rows at tt give 111.7 us
       and 27.76 mA at 1.2 V on the extracted core. ``make review-sink`` gave 108.9 us and 32.8 mA at fast, 131.7 us and 21.0 mA at
       slow_cold, and 118.2 us and 29.2 mA at 1.98 V and 105 C, each settled with pgood high.
   * - 6
     - The error amplifier's tail kept about 0.15 V at slow_cold.
     - moderate
     - The pair sits in its own well tied to its source, near weak inversion, and the tail runs
       at a W/L of 2 for about 0.1 V of saturation voltage.
     - Row ea_tail_margin, error amplifier bench at every corner: 61 mV at slow_cold, 71 mV at
       slow, 273 mV at tt. At the crossing of ss devices with low rppd (1.62 V, 105 C) it falls
       to 11 mV, because the bias current goes as 1/R squared (Crossings of the specification's
       ranges, Misses; listed in signoff/pending).
   * - 7
     - Re-enabled to 1.0 V with the output still at 1.2 V, the regulator can only source, so the
       output stays 20% high for about 12 ms at 10 uA, and a slow crossing reaches the logic
       unsynchronised.
     - moderate
     - An output discharge (NMOS and about 300 ohm of rppd) in OFF and in SETTLE while ov_ok is
       low, two-flip-flop synchronisers on every status line, and about 5 mV of hysteresis in the
       comparators.
     - ``make review-reenable`` (tt, woken to 1.2 V, en low, then en high at 1.0 V). With 10 mA
       the output was within 2% of 1.0 V with pgood high 104.5 us after the second en. With
       10 uA the discharge first stopped when ov_ok rose near +4%, so pgood was asserted with the
       output 3.5% high. The sequencer now holds the discharge 32 cycles after ov_ok rises
       (about 1.1 mA at 1 V), and pgood rose 236.5 us after en with the output 0.14% high. The
       sequencer's bench repeats the case on the model (reenable_lower: pgood with 1.0031 V).
       The hysteresis is held by the pgood_uv_hysteresis and pgood_ov_hysteresis rows (case 12).
   * - 8
     - The bias start-up branch injected whenever the mirror carried no current, which is all of
       OFF.
     - moderate
     - The start-up trickle is gated by en_h.
     - Row powerdown_current at fast and 105 C. In ``signoff run signoff/sarsen_rail.toml``: 0.36 uA counting vin and vcore before the current limit (31.9 uA with it). The bench also prints the start-up
       trickle's channel current, 2.5e-23 nA there, and the bias bench prints it on (42 to 146 nA
       over the corners) and off (0.011 nA or less).
   * - 9
     - The power-down figure cannot see the sequencer's clock power (about 0.4 uA at 1 MHz),
       because d_cosim draws no current.
     - moderate
     - The figure counts the analog supplies, vin and vcore, and says so. The flow's power
       analysis gives the sequencer's vcore current in OFF beside it, in the datasheet and the
       README.
     - Row powerdown_current (vin and vcore), and figure off_current_ua of the flow bench: the
       routed sequencer with only its clock toggling, at the slow Liberty (1.08 V, 125 C), draws
       3.33 uA from vcore (``signoff sim signoff/sarsen_rail.toml flow --corner tt``), so the
       macro draws about 3.69 uA with en low, over the 2 uA stretch limit. Leakage is 0.29 uA of
       the sequencer's share and the clock network the rest. With the clock gated in OFF by the
       kit's sg13g2_lgcp_1 the same analysis gives 0.93 uA (row logic_off_current, at most
       1 uA), and the macro about 1.29 uA before the current limit. With it the macro draws about
       32.8 uA, over the stretch limit (Design failures, Current limit: off-state current through
       the reference amplifier).
   * - 10
     - Undershoot and PSRR are specified on the extracted core, but only phase_margin was in the
       core's own configuration.
     - checked, no change
     - Once the core is drawn, its layout key in signoff/sarsen_rail.toml makes every row there
       simulate the extracted core.
     - ldo_core carries its layout key in signoff/sarsen_rail.toml, so every bench there that
       instantiates the core (all of the specification's rows) simulates the capacitance
       extraction of the drawing, and signoff/ldo_core.toml adds drc, lvs and
       the phase_margin row on the core alone. Figures in the README's results table.
   * - 11
     - The NMOS tap switches keep about 0.18 V of overdrive at slow_cold, which adds their
       on-resistance to the string's 97 kohm at fb.
     - moderate
     - The fb pole (string, switch and pair gate) must stay above 2.5 MHz at slow_cold.
     - Row ea_fb_pole, error amplifier bench: 1.27 MHz at slow_cold and 1.87 MHz at fast, under
       the 2.5 MHz budget at every corner, because the pair's gate-drain capacitance is
       multiplied by the gain onto fb (listed in signoff/pending). Row phase_margin at slow_cold
       still holds on the extracted core (README).
   * - 12
     - No bench measured the power-good window, and the comparators had no offset budget.
     - moderate
     - Each trip point must lie within 1.5% of the setting around its nominal 5%: 0.3% for the
       window taps, 0.6% for half the hysteresis, and 0.6% (3 mV at the 0.5 V input) for the
       comparator offset at 3 sigma.
     - Rows pgood_uv_fall, pgood_uv_rise, pgood_ov_rise, pgood_ov_fall and the two hysteresis
       rows, pgood bench at every corner and setting with 10 mismatch samples. One dc sweep takes
       vout from the setting down to 0.9 of it, up to 1.1 and back, and the bench refuses a run
       whose operating point fell back to ngspice's transient one. In ``signoff sim`` at each
       corner none of the 120 runs fell back, and over all corners the trips stay within -6.13%
       to -3.95% and 3.87% to 6.07%, with hysteresis from 3.7 mV (slow_cold) to 6.5 mV (slow)
       (Design failures, Power-good bench: trips read after a transient operating point).
   * - 13
     - Cfb as one 10 pF cap_cmim is about 6640 um2, over the 5625 um2 that the kit's deck allows
       in one MIM device (MIM.g), and past the PCell's 8 pF, so the drawn core would fail drc.
     - serious
     - Cfb is two cap_cmim of 57.7 um square (about 5 pF each) in parallel, top plates on mir,
       in the schematic and the layout alike.
     - drc and lvs of ``signoff run signoff/ldo_core.toml``: zero drc errors in the kit's deck
       (the maximal deck of extra rules included) and an lvs match with both halves.
   * - 14
     - Once the core has its layout key, the rows read the extraction of the unchanged drawing,
       so the Cfb fault patched into the schematic alone would move no figure and the faults
       check would fail.
     - serious
     - The fault makes the same slip in spice/ldo_core.spice and layout/ldo_core.py, and its
       entry rebuilds the core with ``make layout``.
     - Fault cfb_on_output_node in both configurations. In ``signoff run signoff/ldo_core.toml``
       it drove the extracted phase margin to -4.7 degrees (slow_cold, 1.1 V).
   * - 15
     - A fixed-step real-number model with the ESL in series with the capacitor is stiff: against
       the pass device's output resistance its time constant is about 1 ps at 10 mA, so an
       explicit step would need hours in Icarus for one load step.
     - serious
     - The model (model/sarsen_rail_model.sv) integrates the output node implicitly, with the
       ESR inside the same solve, and leaves the ESL out (1 nH at 10 mA per us is 10 uV). Every
       inner node is integrated implicitly on its own conductance, so the step is 5 ns.
     - A millisecond of the model takes about 6 s in Icarus. The sequencer's bench (bench logic)
       runs 3.4 ms of it in about 16 s (case 18). In the model bench (``make model``, at tt) the
       model's load step and loop sweep take seconds against about 3 minutes for the block runs
       and the transistor decks. At a 2 ns step the undershoot was the same to 1 uV and the
       crossover 1% higher.
   * - 16
     - The undershoot is mostly static regulation (5.4 mV at tt, no ringing), set by the driver's
       current moving about 15 times through its degeneration. A small-signal driver gain taken at
       1 mA is 45% high and at 10 mA 24% low, so a linear model misses the 15% row, and a model
       with a crossover 2 times wrong could still pass it.
     - serious
     - The model takes the driver's large-signal transfer and the amplifier's static input from
       a closed-loop DC sweep of the extracted core at fourteen loads (10 uA to 15 mA), and own rows
       compare its dynamic drop and its crossover with the transistors'.
     - Rows model_undershoot, model_dynamic_drop, model_drop_time, the four model_crossover and
       four model_phase_margin rows (1.0 and 1.2 V, 10 uA and 10 mA) and model_full_drive, model
       bench at tt on the extracted core, in ``signoff run signoff/sarsen_rail.toml`` on commit
       2d642d3. Undershoot 5.373 mV against 5.374 mV (0.014%), neither output dips below its
       settled 10 mA level, 90% of the drop after 1.603 us against 1.413 us (13.4%), crossovers
       within 2.2 to 5.3% and margins within 0.8 to 2.8 degrees, full drive 26.97 mA against
       26.40 mA (2.2%). The planted slip model_cfb_into_out, Cfb's current taken into the model's
       amplifier output, puts the margin at 1.2 V and 10 mA 29.3 degrees from the transistors'
       and is caught. Before the model took a table for each setting and the driver's whole
       drive, the planted tail fault (tail_three_units, run by hand on a patched copy) moved the
       model's I_TAIL from 8.0 to 3.05 uA and GM_PAIR from 45.1 to 21.4 uS, and the model still
       followed the transistors: a 0.32 mV dip against 0.55 mV, a crossover of 520.2 against 541.3 kHz and
       41.6 against 40.1 degrees of margin, while phase_margin failed.
   * - 17
     - A shorted string unit, offered as the layout fault, moves the resistance by under 1%,
       which lvs tolerates, and the output by about 0.5%, which the accuracy row absorbs.
     - moderate
     - The layout fault leaves out the substrate ties above and below the amplifier's NMOS
       mirror, so those devices lie more than 20 um from a tie.
     - Fault mirror_ties_left_out in signoff/ldo_core.toml, a patch to the layout script alone.
       In ``signoff run signoff/ldo_core.toml`` drc refused it under the latch-up rule LU.b on
       ten mirror units, while lvs still matched.
   * - 18
     - A pgood fault without the debounce passes a logic bench whose cases never drop the window
       in ON, since the SETTLE exit already waits 4 cycles. The sequencer as first written also
       held pgood through a window lost for fewer than 4 cycles.
     - moderate
     - pgood falls as soon as the synchronised window is lost and rises again only after 4 good
       cycles. The sequencer's bench drops uv_ok and, separately, ov_ok for exactly two cycles in
       ON.
     - Row logic_bench (``bash scripts/logic_bench.sh``, bench logic): in cases window_lost_uv
       and window_lost_ov pgood fell 3 clock edges after the loss and rose 6 edges after the
       window returned. The planted fault logic_pgood_no_debounce raised it after 3 edges and
       failed both cases.
   * - 19
     - With the flag at 80% of the cap and code 00's floor at 12 mA, a steady 10 mA load holds
       ilim high, and a retry on ilim alone drops a healthy output every 1.1 ms. The 10 mA
       benches hold the controls fixed and never see it.
     - serious
     - The sequencer leaves ON for RETRY only after ilim high and uv_ok low together for 16
       cycles. Code 00 is 20 mA nominal with a floor of 15 mA at every corner and sample.
     - Rows limit_code00 and limit_code00_mismatch (short bench, 0.1 ohm in ON at 1.2 V). On the
       schematic (``signoff sim signoff/sarsen_rail.toml short --schematic``, 30 samples at slow
       and fast) code 00 gives 16.9 mA at slow to 21.4 mA at fast, and 16.2 to 22.1 mA over the
       samples. In the sequencer's bench (bench logic, model with the committed typical
       parameters) case load_10ma_code00 serves 10 mA at code 00 for 2 ms with no retry.
   * - 20
     - RETRY was entered from ON only, so a short present at wake-up, or still there after one
       retry, held the soft cap for ever (37.9 mA at fast, 75 mW).
     - serious
     - From RAMP or SETTLE, 256 cycles in a row of ilim high or no window go to RETRY. The count
       restarts at each tap step, since the window is reached only at the last tap (Design
       failures, Sequencer: stall count over the whole ramp).
     - The sequencer's bench: a short at wake-up goes to RETRY after 256 cycles, a short lasting
       three retries runs 1024 cycles off and 256 at the soft cap each period, and shorts
       clearing in RETRY, RAMP and SETTLE wake without a further retry. Row short_dissipation:
       9.9 mW averaged over three periods at 1.98 V and code 11 (model), against 20 mW.
   * - 21
     - The driver's most current at 1.62 V was about 70 uA, so codes above about 22 mA were never
       reached at slow and their flag never rose: a short there held about 22 mA in ON with no
       retry.
     - serious
     - The cap comes from vref over an rppd resistor in current_limit, not from the bias. XMS is
       widened, the degeneration shortened and a knee boost adds driver current above about
       50 uA, and codes 10 and 11 take seven and eight units. ilim_h reports the driver at three
       quarters of its cap in every state, whichever holds it.
     - Rows limit_code00 to limit_code11, their mismatch rows, limit_order and limit_flag (short
       bench). On the schematic the four codes give 19.0, 23.2, 30.9 and 34.2 mA at tt and
       16.9, 20.5, 25.8 and 27.8 mA at slow; the lowest code-11 sample at slow is 26.45 mA
       against the 26.25 mA floor, the highest code-10 sample at fast 36.4 mA against 37.5 mA.
       The flag is high at every code, corner and sample. On the extracted core at tt the codes
       give 18.99, 23.23, 30.89 and 34.24 mA, and the model bench in the ``.ci/run`` on commit
       3d88421 measures 19.09, 23.33, 30.99 and 34.34 mA with the controls held by dc sources
       (rows model_limit_code00 to model_limit_code11, the model within 0.6%). The planted fault limit_units_on_bias, the units'
       gates on pbias, gives 5.1 mA at code 00 and fails limit_code00.
   * - 22
     - A short that clears in ON releases the driver with the amplifier's output at its top, and
       the output could overshoot by about the limit times 1 us over 1 uF, 4.4% at 1.0 V and
       35 mA.
     - moderate
     - In the transistors the cap's level sits near the amplifier's top (1.27 to 1.41 V), so the
       amplifier is already held near it while the limit holds, and no separate clamp is added.
       The sequencer drives dis in ON while ov_ok is low.
     - Row release_overshoot (release bench, a 30 us short cleared in ON at code 11 and 1.0 V,
       every corner). In the ``.ci/run`` on commit 3d88421 (extracted core) the output came back
       to 0.28% (tt), 0.33% (slow), 0.27% (fast) and 0.16% (slow_cold) above the setting, each
       its settled level, with no overshoot above it.
