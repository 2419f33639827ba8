Design review
=============

The architecture was reviewed before any circuit was designed, by reading the specification and
the plan and working concrete cases through them by hand. Eleven faults came out of it, and a
second reading of the plan added one more (12). The plan was fixed for each, and the table
keeps what was found, how serious it was, what the design does about it and which test or run
covers it now. Figures are from the schematic, at the typical corner unless another is named,
from the runs given in the last column.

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
     - Row phase_margin, loop bench at every corner, setting and ESR. In ``signoff run signoff/sarsen_rail.toml``: worst 64.6 degrees at tt, 56.3 degrees
       over all corners (slow_cold, 1.0 V, ESR 0).
   * - 2
     - The first loop budget asked for a crossover, gain and load regulation that cannot hold
       together (31 dB at 300 kHz gives 2.9% of error).
     - serious
     - The loop is budgeted around 40 dB with the crossover at 0.4 to 0.9 MHz at 10 mA, Cfb as a
       lead pair and 1.6% of total error.
     - Rows phase_margin and output_accuracy (30 mismatch samples at each corner). In ``signoff run signoff/sarsen_rail.toml``: worst error 1.68% at tt and
       1.84% over all corners (slow); phase margin as in 1.
       The error amplifier's own pole table at slow_cold and fast is not built yet
       (review_error_amp_bench in the pending list).
   * - 3
     - The pass pull-up was off in OFF and nothing held the gate, so with vcore absent and vin at
       1.98 V a floating shifter could turn the pass device on (120 to 180 mA).
     - serious
     - All shifted controls at 0 leave the regulator off, the pull-up is driven by pass_en_h,
       vcore_monitor holds every shifter at 0 below about 0.8 V, and the driver input is pulled
       to vss while pass_en_h is 0.
     - Rows sequencing_hold_vout and sequencing_hold_current, sequencing bench: vin at 1.98 V with
       vcore at 0 for 500 us and then ramped, at fast and slow_cold. In ``signoff run signoff/sarsen_rail.toml``: output at most 0.19 mV (fast) and
       0.12 mV (slow_cold), vin current 1.1 nA at both.
   * - 4
     - A sequencer on cycle counts alone, with en and vcore up and vin arriving at 300 us, had
       reached the 1.2 V tap with soft mode off, so vin's arrival gave an unclamped start.
     - serious
     - bias_ok from the bias block, synchronised; BIAS waits for 16 cycles of it, and 2 cycles
       without it return to OFF.
     - ``make review-vin-late``: the wake-up bench with vin arriving 300 us after en, tt, 1.2 V.
       ``make review-vin-late`` gave a wake-up of 114.7 us from vin's arrival, a
       peak vin current of 27.75 mA (as with vin present) and settled 1. The vin sag run is not built yet (review_vin_sag in the pending list).
   * - 5
     - Soft mode ended on a cycle count while the clamp moved 2 to 1 over process and
       temperature. At fast with a 10 mA sink the release came with the driver at its cap, giving
       over 100 mA and about 1.27 V.
     - serious
     - The driver caps its current at about 80 uA (24 mA out) and flags ilim_h, each tap waits for
       2 cycles of ilim low, and soft mode ends only with ilim low and the window agreeing.
     - Rows wakeup_time, inrush, function_typ and function (wake-up bench at every corner), and
       ``make review-sink``: wake-up with 120 ohm (10 mA at 1.2 V) at fast, slow_cold, and 1.98 V
       at 105 C. The wake-up rows at tt give 110.7 us and 27.75 mA
       at 1.2 V. ``make review-sink`` gave 108.9 us and 32.8 mA at fast, 131.7 us and 21.0 mA at
       slow_cold, and 118.2 us and 29.2 mA at 1.98 V and 105 C, each settled with pgood high.
   * - 6
     - The error amplifier's tail kept about 0.15 V at slow_cold.
     - moderate
     - The pair sits in its own well tied to its source, near weak inversion, and the tail runs
       at a W/L of 2 for about 0.1 V of saturation voltage.
     - The error amplifier's bench with its tail margin at slow_cold is not built yet
       (review_error_amp_bench). The accuracy and loop rows at slow_cold pass through it.
   * - 7
     - Re-enabled to 1.0 V with the output still at 1.2 V, the regulator can only source, so the
       output stays 20% high for about 12 ms at 10 uA, and a slow crossing reaches the logic
       unsynchronised.
     - moderate
     - An output discharge (NMOS and about 300 ohm of rppd) in OFF and in SETTLE while ov_ok is
       low, two-flip-flop synchronisers on every status line, and about 5 mV of hysteresis in the
       comparators.
     - The re-enable run is not built yet (review_reenable). The hysteresis is held by the
       pgood_uv_hysteresis and pgood_ov_hysteresis rows (case 12).
   * - 8
     - The bias start-up branch injected whenever the mirror carried no current, which is all of
       OFF.
     - moderate
     - The start-up trickle is gated by en_h.
     - Row powerdown_current at fast and 105 C. In ``signoff run signoff/sarsen_rail.toml``: 0.36 uA counting vin and vcore. The bench does not print the start-up
       branch's own current yet (review_startup_current).
   * - 9
     - The power-down figure cannot see the sequencer's clock power (about 0.4 uA at 1 MHz),
       because d_cosim draws no current.
     - moderate
     - The figure counts the analog supplies, vin and vcore, and says so; the datasheet will give
       the flow's power estimate beside it.
     - Powerdown bench (vin and vcore). The flow and its power report are not built yet (flow).
   * - 10
     - Undershoot and PSRR are specified on the extracted core, but only phase_margin was in the
       core's own configuration.
     - checked, no change
     - Once the core is drawn, its layout key in signoff/sarsen_rail.toml makes every row there
       simulate the extracted core.
     - Not built yet: the drawn core has no layout key (ldo_core_layout).
   * - 11
     - The NMOS tap switches keep about 0.18 V of overdrive at slow_cold, which adds their
       on-resistance to the string's 97 kohm at fb.
     - moderate
     - The fb pole (string, switch and pair gate) must stay above 2.5 MHz at slow_cold.
     - Row phase_margin at slow_cold. In ``signoff run signoff/sarsen_rail.toml``: 56.3 degrees (1.0 V, ESR 0). The
       pole table is not built yet
       (review_error_amp_bench).
   * - 12
     - No bench measured the power-good window, and the comparators had no offset budget.
     - moderate
     - Each trip point must lie within 1.5% of the setting around its nominal 5%: 0.3% for the
       window taps, 0.6% for half the hysteresis, and 0.6% (3 mV at the 0.5 V input) for the
       comparator offset at 3 sigma.
     - Rows pgood_uv_fall, pgood_uv_rise, pgood_ov_rise, pgood_ov_fall and the two hysteresis
       rows, pgood bench (vout swept up and back down in one dc sweep) at every corner and setting
       with 10 mismatch samples. In ``signoff run signoff/sarsen_rail.toml``, at tt: lower trips -5.93% to -4.05%, upper
       trips 3.97% to 5.91%, hysteresis 4.8 to 5.3 mV. Over all corners the trips stay within
       -6.13% to -3.95% and 3.87% to 6.07%, and the hysteresis runs from 3.7 mV (slow_cold) to
       6.5 mV (slow). Some trips converge only through ngspice's transient operating point,
       which signoff notes.
