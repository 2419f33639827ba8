# sarsen-rail datasheet

sarsen-rail is a low-dropout regulator macro on IHP SG13G2 that runs from the 1.8 V I/O rail and
supplies a power-gated clock-and-data-recovery domain with 1.0, 1.1 or 1.2 V at up to 10 mA. It
is stable with an off-chip 1 uF ceramic capacitor (0 to 0.1 ohm ESR, 1 nH ESL) from 10 uA to
10 mA, and a small sequencer on the 1.2 V core rail wakes it up in about 110 us with the inrush
current capped. The loop is compensated by capacitive feedback from the output to the diode node
of the error amplifier's mirror.

Each figure below names the run that made it and whether it comes from the extracted core
(every block outside the core is schematic), the schematic, or the real-number model. The
transistor figures come from `signoff run signoff/sarsen_rail.toml` in CI (the run on commit
2d642d3) at the four corners tt, slow (ss, 1.62 V, 105 C), fast (ff, 1.98 V, -40 C) and slow_cold
(ss, 1.62 V, -40 C). The model
figures come from `make model` (the model bench at tt) and `make datasheet`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.62 to 1.98 V | input rail |
| vss | supply | 0 V | ground |
| vcore | supply | 1.08 to 1.32 V | core rail of the sequencer and the shifters' logic side |
| vref | input | 0.5 V | reference, gates only |
| clk | input | 1 MHz on vcore | sequencer clock |
| rst_n | input | vcore | asynchronous reset, active low, held low until vcore is up |
| en | input | vcore | enable, synchronised inside |
| vsel[1:0] | input | vcore | 00 gives 1.0 V, 01 gives 1.1 V, 10 and 11 give 1.2 V, synchronised with en and sampled when en rises |
| ilim_sel[1:0] | input | vcore | current limit, 00 to 11 give 20, 25, 30 and 35 mA nominal, synchronised with en and sampled when en rises |
| vout | output | 1.0 to 1.2 V | regulated output, 10 uA to 10 mA, 1 uF to vss off chip |
| pgood | output | vcore | high while the output is within about 5% of its setting |

## Electrical characteristics

Extracted core, worst over the four corners unless a condition is named.

| Parameter | Condition | Typical (tt) | Worst | Limit |
|---|---|---|---|---|
| Load-step undershoot | 100 uA to 10 mA, 1 us edges | 5.37 mV | 7.22 mV (slow, 1.2 V) | 50 mV |
| Phase margin | 10 uA to 10 mA, ESR 0 and 0.1 ohm, every setting | 63.4 deg | 55.4 deg (slow_cold, 1.0 V) | 45 deg |
| Output accuracy | every setting, 10 uA to 10 mA, 30 mismatch samples | 1.31% | 1.42% (slow) | 2.5% |
| Output with no load | 1.2 V, 105 C, 1.62 and 1.98 V | | 1.04% (ff, 1.98 V) | 2.5% |
| Wake-up to within 2% of 1.2 V | 1 mA load, from en | 111.7 us | 121.3 us (slow_cold) | 150 us |
| Inrush | during wake-up | 27.8 mA | 32.9 mA (fast, 1.0 V) | 50 mA |
| PSRR | 100 kHz, 10 mA, 1.8 V | 47.8 dB | 44.7 dB (slow_cold, 1.2 V) | 30 dB |
| Ground current | no load, vin and vcore, 1.2 V, code 00, with the current limit | 40.1 uA | | 80 uA (tt) |
| Output noise (.noise estimate) | 10 Hz to 100 kHz, 10 mA, reference excluded | 62.4 uV | 74.9 uV (slow) | 100 uV (stretch) |
| Power-down current | en low, fast, 105 C, vin and vcore | | 31.9 uA, not met | 2 uA (stretch) |
| Power-down current with the sequencer | as above, plus the sequencer in OFF with its clock gated (flow, slow Liberty) | | 32.8 uA, not met | 2 uA (stretch) |
| Power-good trips | 10 mismatch samples, every setting | -5.93 to -4.05%, 3.97 to 5.91% | -6.13 to -3.95%, 3.87 to 6.07% | 5% +- 1.5% |
| Soft-mode current cap | pass current, 30 mismatch samples | 20.3 to 24.6 mA | 29.7 mA (fast) | 50 mA |

The ground current and the power-down current come from the `.ci/run` on commit 6d3b1fe. The
schematic gives the same 40.1 uA of ground current (`signoff sim signoff/sarsen_rail.toml iq
--corner tt --schematic` with the monitor's clamps, commit 1795cb3). It includes the current
limit's bias of about 7 uA by design, which is its amplifier's tail, the unit that drives its
resistor, its four always-on units and its knee unit at about 1 uA each.

The two power-down rows are not met. With en low the analog supplies draw 31.9 uA at fast and
105 C (row powerdown_current), because the current limit's reference amplifier, held off,
conducts backwards through its input pair into its mirror (Design failures, Current limit:
off-state current through the reference amplifier). With the sequencer's 0.93 uA the macro draws
about 32.8 uA against the 2 uA stretch limit. The stretch row powerdown_current is listed in
signoff/pending.

The power-down row counts the analog supplies only, since the sequencer runs in d_cosim and draws
no current there. With en low the sequencer sits in OFF with its clock gated, and only the
synchroniser of en, vsel and ilim_sel (ten flip-flops) and the clock-gating cell still see the
clock. The flow's power analysis of the routed layout with that activity (every input held, only
the clock toggling) gives 1.00 uW at the slow Liberty (1.08 V, 125 C), which is 0.93 uA from vcore
at 1.08 V, 0.41 uA of it leakage (`signoff sim signoff/sarsen_rail.toml flow --corner tt`, figure
off_current_ua, row logic_off_current at most 1 uA). Before the gate the same analysis gave
3.33 uA. The sum above takes the two figures from different corners, since the flow has no
Liberty at fast and 105 C. The fast Liberty (1.32 V, -40 C) gives the sequencer 0.82 uA. With
OpenSTA's default activity the flow estimates the running sequencer at 8.18 uW with the typical
Liberty (1.2 V, 25 C), and at 6.85 uW at slow and 10.23 uW at fast, an upper estimate since the
sequencer idles far below that activity.

## Start-up

vsel and ilim_sel pass through the same two-flip-flop synchroniser as en, and the setting and the
limit are taken from their synchronised copies in the cycle that the synchronised en is first
seen high. Both must be stable from before en rises until en falls. A change while en is high is
not followed, and one close to the rising edge of en can mix the old and new bits.

On en the sequencer starts the bias, waits for bias_ok to hold for 16 cycles, then walks the
feedback tap from 0.5 V up to the setting in 0.1 V steps of at least 8 cycles, each taken only
while the driver is not at its limit (ilim low for 2 cycles). The driver's soft cap limits the
pass current to about 22 mA at tt through the whole ramp, so each step charges the 1 uF in a few
microseconds. Soft mode ends, and pgood rises, once ilim has been low for 2 cycles and both
window comparators have agreed for 4. pgood falls as soon as the synchronised window is lost and rises again only after 4 good
cycles. A re-enable onto an output still above the new window discharges it through the
output discharge, which is held 32 cycles after the upper comparator clears.

| Wake-up, 1 mA load, tt | Within 2% | pgood | Peak input current |
|---|---|---|---|
| 1.0 V, model with the sequencer | 89.3 us | 95.0 us | 24.3 mA |
| 1.1 V, model with the sequencer | 97.1 us | 103.0 us | 24.2 mA |
| 1.2 V, model with the sequencer | 105.0 us | 111.0 us | 24.2 mA |
| 1.2 V, transistors (wakeup bench, extracted core) | 111.7 us | | 27.8 mA |

The model rows come from the sequencer's bench (`make logic`), the transistor row from CI.

![model wake-up](datasheet_wakeup.png)

## Current limit and overload

Outside soft mode the gate driver caps the pass current at the limit that ilim_sel picks, given
as the pass current into a short. The sequencer passes the code on as ilim_code in every state
but OFF, where it is 00. In soft mode the soft cap holds whatever the code. ilim reports the
driver at its limit in every state that drives the pass device, whether the cap or the end of
the driver's drive holds it.

The cap comes from vref forced across an rppd resistor of about 500 kohm, so each of its 1 uA
units tracks rppd alone and not the bias current. Code 00 takes four units, 01 five, 10 seven
and 11 eight, against a diode of four fingers of the driver's 64-finger cap device. In soft mode
five units hold whatever the code.

| ilim_sel | Nominal limit | Bound at every corner and sample | tt | slow (1.62 V, 105 C) | fast (1.98 V, -40 C) | slow_cold | 30 samples at slow | 30 samples at fast |
|---|---|---|---|---|---|---|---|---|
| 00 | 20 mA | 15 to 25 mA | 19.0 mA | 16.9 mA | 21.4 mA | 16.8 mA | 16.2 to 17.4 mA | 20.2 to 22.1 mA |
| 01 | 25 mA | 18.75 to 31.25 mA | 23.2 mA | 20.5 mA | 26.2 mA | 20.5 mA | 19.6 to 20.9 mA | 24.8 to 27.0 mA |
| 10 | 30 mA | 22.5 to 37.5 mA | 30.9 mA | 25.8 mA | 35.3 mA | 26.4 mA | 24.7 to 26.4 mA | 33.5 to 36.4 mA |
| 11 | 35 mA | 26.25 to 43.75 mA | 34.2 mA | 27.8 mA | 39.5 mA | 28.4 mA | 26.5 to 28.4 mA | 37.5 to 40.6 mA |

The limits are the pass current into a 0.1 ohm short with the controls held in ON at 1.2 V, on
the schematic (`signoff sim signoff/sarsen_rail.toml short --schematic`, and with `--samples 30`
at slow and fast; rows limit_code00 to limit_code11 and their mismatch rows). ilim_h was high at
every code, corner and sample (row limit_flag). At slow the amplifier's top, not the cap, holds
codes 10 and 11 near 85% of their caps, which leaves the lowest code-11 sample 0.8% above its
floor. ilim_h trips at three quarters of the cap, whichever holds the driver.

The model carries the limit at each code (parameter I_LIMIT_CODES), measured by the model bench
on the transistors at tt, and the model's own short-circuit current at each code agrees with
them within 0.4% (rows model_limit_code00 to model_limit_code11, consistency checks, since the
parameter is taken at the same point). The figures below come from the sequencer's bench around
the model with the committed typical parameters (`make logic`, the command of the bench logic
in signoff/sarsen_rail.toml), where the soft cap is 23.2 mA (I_SOFT_CAP).

When a short clears in ON with the controls held, the output recharges at the limit and comes
back to its settled level without overshoot: 0.28% above the 1.0 V setting at code 11 and tt,
which is its settled level (release bench on the schematic, row release_overshoot, at most
3.5%). The transistor-level driver has no separate anti-windup clamp. Its cap level sits near
the amplifier's top, so while the limit holds the amplifier is already held near the level that
gives the cap. The model stands for this by holding its amplifier output at most
AMP_OUT_CLAMP_MARGIN (0 V in the committed parameters) above that level.

![short and retries](datasheet_short.png)

A load under the limit is served, so in ON the sequencer acts only when the driver is at its limit
and the output is below the window together. During the wake-up any cycle at the limit or outside
the window counts, since a short that is there from the start holds the first tap for ever.

| State | Outputs | Leaves when |
|---|---|---|
| OFF | dis and soft_mode high, every other line low, pgood low | en is seen high: BIAS |
| BIAS | bias_en, cmp_en, soft_mode, tap 0.5 V, pgsel and ilim_code | bias_ok has been high for 16 cycles: RAMP |
| RAMP | as BIAS, with pass_en and the tap stepping up | the setting's tap has been held 8 cycles: SETTLE. 256 cycles in a row with ilim high or the window not reached since the last tap step: RETRY |
| SETTLE | as RAMP, with dis while ov_ok is low and for 32 cycles after | ilim low for 2 cycles and the window good for 4: ON. The 256-cycle count, which runs on from RAMP: RETRY |
| ON | pass_en, soft_mode low, pgood with the debounced window, dis while ov_ok is low | ilim high and uv_ok low together for 16 cycles: RETRY |
| RETRY | as BIAS (pass_en low with the pull-up on, dis low, tap 0.5 V, pgsel and ilim_code kept), pgood low | 1024 cycles have passed: RAMP |

en falling, or bias_ok low for 2 cycles, takes every state to OFF within three edges, RETRY
included (in BIAS a low bias_ok only restarts its count). A tap step, or a cycle with ilim low
and the window good, restarts the 256-cycle count.

After a short in ON, pgood falls at the third edge and the pass device turns off at the
eighteenth (two synchroniser cycles and the 16 of the count). A short that lasts is then retried
every 1280 cycles, 1024 in RETRY with the pass device off and 256 in RAMP at the first tap with
the soft cap holding, a duty of 20%. In the model the soft cap gives 25.1 mA into the short
(23.2 mA raised by the pass device's output conductance), about 50 mW at 1.98 V while it holds.
Averaged over three whole periods at 1.98 V and code 11, the sequencer's bench measures 9.92 mW
(figure logic.short_dissipation_mw, row short_dissipation, at most 20 mW). The code's own limit
is reached only in the 18 cycles after a short in ON, where the model's input current peaks at
34.4 mA at code 11.

A short that clears in RETRY or RAMP lets the output come back as at wake-up. One that clears in
ON before the 16 cycles still retries once in the model, since the output has collapsed and its
recharge at the limit takes longer than the count (charging 1 uF by 1.0 V at about 33 mA takes
about 30 us). The output then comes back in soft mode, with its highest point 0.17% above the
setting in the case below, and dis in ON takes away any excess above the window.

Each tap step restarts the 256-cycle count, because the window is reached only at the last tap,
so a slow but healthy wake-up with a heavy load is not taken for a short. The ramp steps only
while ilim is low, so a load above the soft-mode flag's threshold (16.6 mA at tt, three quarters
of the soft cap) cannot be woken into. Case wake_slow_charge, a sink that leaves 4 mA of the soft
cap (19.2 mA), retries once and never raises pgood, and stays in the bench as a listed miss
(signoff/pending). The specification's 10 mA load lies well below that threshold.

The sequencer's bench (`make logic`, model with the committed typical parameters) gives, among
its 33 cases:

| Case | Result (model) |
|---|---|
| 10 mA in ON at code 00, 2 ms | served, lowest 1.1985 V, ilim never high, no retry |
| 95% of code 00's limit at the setting (16.45 mA) in ON | served, lowest 1.1969 V, no retry |
| Short at wake-up | pass device on for 256 cycles at up to 25.1 mA, then RETRY |
| Short lasting three retries, 1.98 V, code 11 | off after 18 edges, then 3 periods of 1024 and 256 cycles, 9.92 mW |
| Short clearing in RETRY, RAMP and SETTLE | pgood 89.0, 81.0 and 54.0 us later, no further retry |
| Short of 8 cycles in ON, code 11, 1.0 V | one retry, pgood 1107 us after the release, highest 0.17% above the setting |
| en falling and bias lost in RETRY | OFF after 3 and 4 edges, then a clean wake-up |
| ilim held low through a wake-up at 10 mA | pgood at 111.0 us with the output within 2%, soft mode held until the window |
| Wake-up to 1.2 V with 4 mA of the soft cap left to charge the output | no pgood, one retry (listed miss) |
| Clock gated in OFF | no gated edge in 100 cycles, bias_en on the third edge after en |

## Core-rail dips

vcore_monitor watches vcore from the vin side and holds every shifted control at 0 while vcore is
too low for the logic, which turns the regulator off. It asserts the hold only after vcore has
stayed below its falling trip for 9 to 12 us, and releases it above a rising trip some 69 to 91 mV
higher, so a short dip of vcore leaves the regulator running and pgood high.

| Parameter | Condition | Typical (tt) | Range |
|---|---|---|---|
| Falling trip, hold asserted | vcore swept down | 0.77 V | 0.64 to 0.88 V |
| Rising trip, hold released | vcore swept up | 0.85 V | 0.73 to 0.96 V |
| Hysteresis | | 84 mV | 69 to 91 mV |
| Delay to hold | vcore dropped to 0.5 V | 9.0 us | 9.0 to 11.7 us |
| Monitor current | from vin | 18 nA | 14 to 20 nA |
| Output error from a vcore dip on | ON at 1.2 V and 10 mA, 1 us dip to 0.9 V | 0.15% | 0.18% (slow_cold) |

The first five rows come from the monitor bench on the schematic with its eighteen shifters as
the load (`signoff sim signoff/sarsen_rail.toml monitor --schematic` at tt, slow and slow_cold, and
`make crossings CROSSING_BENCHES=monitor` at slow_cold_1v98, fast_hot_1v62 and slow_rc_bcs, listed
in Crossings of the specification's ranges). At fast and at fast_rc_wcs a dc point of the bench
fell back to a transient operating point and the run gave no figures (Design failures, vcore
monitor). The last row comes from the vcore_dip bench at tt and slow_cold, on the extracted core
with every other block as schematic, where pgood stayed high and no control moved. None of these
runs is part of a CI run.

## Load step and loop

![load step](datasheet_loadstep.png)

![loop gain](datasheet_loop.png)

Both plots come from one model bench run at tt and ESR 0 (`make datasheet`, which runs `make
model`), which runs the transistor decks on the extracted core and the model on parameters taken
from the same cells in the same run. The table gives every figure of that run. The load step is
at 1.2 V; the loop is compared at 1.0 and 1.2 V and at both ends of the load range.

| Figure, tt, ESR 0 | Transistors, extracted core | Model | Row, figure against its bound |
|---|---|---|---|
| Undershoot, 100 uA to 10 mA, 1.2 V | 5.374 mV | 5.373 mV | model_undershoot, 0.014% against 15% |
| Dip below the settled 10 mA level | none | none | model_dynamic_drop, 0% against 15% of the undershoot |
| Time from the step's start to 90% of the drop | 1.413 us | 1.603 us | model_drop_time, 13.4% against 20% |
| Crossover, 1.2 V, 10 mA | 571.9 kHz | 541.9 kHz | model_crossover, 5.2% against 20% |
| Crossover, 1.2 V, 10 uA | 6.363 kHz | 6.503 kHz | model_crossover_1v2_10ua, 2.2% against 20% |
| Crossover, 1.0 V, 10 mA | 607.4 kHz | 575.0 kHz | model_crossover_1v0_10ma, 5.3% against 20% |
| Crossover, 1.0 V, 10 uA | 7.409 kHz | 7.624 kHz | model_crossover_1v0_10ua, 2.9% against 20% |
| Phase margin, 1.2 V, 10 mA | 69.4 deg | 67.2 deg | model_phase_margin_1v2_10ma, 2.2 deg against 10 |
| Phase margin, 1.2 V, 10 uA | 87.1 deg | 86.3 deg | model_phase_margin_1v2_10ua, 0.8 deg against 10 |
| Phase margin, 1.0 V, 10 mA | 63.4 deg | 60.6 deg | model_phase_margin_1v0_10ma, 2.8 deg against 10 |
| Phase margin, 1.0 V, 10 uA | 86.2 deg | 85.4 deg | model_phase_margin_1v0_10ua, 0.8 deg against 10 |
| Pass current at full drive, output held at 0.5 V, 1.2 V | 26.40 mA | 26.97 mA | model_full_drive, 2.2% against 15% |
| Parameters against the committed typical ones | | | model_parameters_drift, 0% against 1% |

The step response is first order in both, so the dip below the settled level is none and the
drop time carries the dynamics of the step. The transistor loop comes from the loop deck; the
model's loop gain is taken from twelve tones at once, at harmonics of 40 kHz at 10 mA and of
4 kHz at 10 uA, added where the string and Cfb sense the output, and its sign is checked at DC
first, as the transistor loop's is positive there.

## Real-number model

model/sarsen_rail_model.sv models the regulator for chip simulations. It runs in Icarus on a
fixed step of 5 ns, about 6 s per millisecond, and contains no circuit simulator. Verilator's lint
(`make lint`, part of `make test` and so of CI) passes it with every warning enabled, but it has
been simulated in Icarus only.

| Port | Type | Function |
|---|---|---|
| vin | real input | input rail, V |
| iload | real input | load current taken from vout, A |
| load_conductance | real input | load conductance from vout to ground, solved with the output each step (a short, for example), S |
| vout | real output | output voltage, V |
| iin | real output | current drawn from vin, A |
| bias_en, pass_en, soft_mode, dis, cmp_en, tap[7:0], pgsel[2:0], ilim_code[1:0] | logic inputs | the sequencer's lines as the level shifters deliver them |
| bias_ok, ilim, uv_ok, ov_ok | logic outputs | status lines back to the sequencer |

Each node of the loop has its own equation. The pair's current follows a hyperbolic tangent of
the input, with the transconductance and the tail current measured. The mirror's diode node is
fed by the pair and by Cfb's current, and the amplifier output is loaded by the static input
that each output level needs, which carries its measured DC gain. The gate driver's
large-signal transfer comes from a closed-loop DC sweep at fourteen loads at each setting, and the
model takes the table of the setting that the selected tap gives (the 1.0 V table for the ramp's
lower taps). Between rows the pass current is exponential in the amplifier output, as the
driver is near weak inversion at light load. Above the table the transfer goes on to the
driver's full drive at the amplifier's top, taken with the output held at 0.5 V and scaled to
meet each table at its top, so outside soft mode the pass current is bounded by the driver
itself (26.4 mA on the transistors at tt with the output at 0.5 V), not by the end of a table.
The pass current follows the transfer through the gate pole measured at each load, and the
pass device adds its output conductance and, near dropout, its triode region. The output
network is the capacitor with its ESR, the string, the 12 uA minimum load and the discharge,
solved implicitly each step. The ESL is left out (10 mA in 1 us
across 1 nH is 10 uV). The bias starts after its measured start-up time while vin is above its
measured least level, and the window comparators have the measured taps and hysteresis.

`make model` runs the model bench at tt, which simulates the blocks through the same cells as
every other bench (the extracted core among them), writes every parameter with its source into
build/model/spec/model/tt/model_parameters.txt and as parameter overrides into
sarsen_rail_model_tt.svh beside it, and runs the load steps, the loops and the full drive of both.
The typical parameters are committed as model/sarsen_rail_model_tt.svh, which `make
model-parameters` regenerates from that run. The sequencer's bench and the datasheet's wake-up
include this file in the model's parameter list, and the model bench prints the largest relative
difference between its fresh parameters and the committed ones, table by table element, as
model_parameters_drift. The defaults in the model file are a copy of the same values for users
without the file. The same bench runs at another corner with `signoff sim
signoff/sarsen_rail.toml model --corner fast`, and its run folder then holds that corner's file.
At fast every comparison stayed inside the bound that its row holds at tt (crossovers within
6.2%, margins within 7.6 degrees, full drive 32.58 against 32.26 mA), and the parameters lay up
to 219% from the typical ones (OPERATING_1V0), so the committed file serves tt alone. At slow the
bench stops (`no figure flag_threshold`), because ilim_h never rises in the soft-mode search there
and the bench takes no stand-in for the flag's threshold.

| Parameter | Typical | Taken from |
|---|---|---|
| I_TAIL | 8.02 uA | out's short-circuit current with the pair steered both ways |
| GM_PAIR | 45.1 uS | gain over out's driving-point resistance, 10 mA |
| GM_MIRROR | 60.9 uS | mir's driving-point conductance, 10 mA |
| C_MIRROR, C_FB | 11.1 pF, 10.0 pF | mir's whole capacitance from its pole; the core's own cap_cmim, AC |
| C_AMP_OUT | 73.5 fF | out's pole, 10 mA |
| FB_POLE_HZ | 1.85 MHz | fb over the held output |
| OPERATING_1V0, OPERATING_1V1, OPERATING_1V2 | 14 rows each | closed-loop DC sweep at each setting, 10 uA to 15 mA |
| DRIVE, AMP_OUT_HEADROOM | 17 rows, 0.48 V | out held from 20 mV under the tables' tops to its top at full drive, output at 0.5 V |
| PASS_LAMBDA, PASS_VDSAT_10MA | 0.083 /V, 0.26 V | pass device swept with its gate held at the 10 mA level |
| I_SOFT_CAP, I_LIMIT_FLAG | 22.5 mA, 19.4 mA | soft mode swept down to 10 ohm; least load with ilim_h high (the bench fails if ilim_h never rises) |
| I_LIMIT_CODES | 20, 25, 30, 35 mA | nominal short current at codes 00 to 11, until the transistors' short is measured |
| AMP_OUT_CLAMP_MARGIN | 0 V | amplifier output held at the level that gives the cap, until measured |
| R_STRING, I_MIN_LOAD, R_DISCHARGE | 398 kohm, 12.1 uA, 910 ohm | the core and pass device with the output held |
| BIAS_START_NS, BIAS_VIN_MIN | 1.67 us, 1.08 V | bias transient from en_h, and on a slow vin ramp |
| COMPARATOR_HYSTERESIS | 5.05 mV | comparator DC sweeps up and down |

The model does not carry PSRR, noise, mismatch, temperature or the amplifier's slew at the
bias's start. In soft mode its ilim rises at a fixed pass current (I_LIMIT_FLAG), where the
transistor flag tracks the bias current (signoff/pending holds the flag's misses at slow), and
outside soft mode it rises when the amplifier output reaches the level that gives the code's
limit or the amplifier's top.

## Sequencer implementation

The sequencer (rtl/sarsen_rail_seq.sv) goes through the kit's stock OpenROAD flow on
sg13g2_stdcell with a 1 MHz clock, timed at the slow and fast Liberty with a 5% derate
(`make flow`, described in Sequencer flow). In the flow run that gave the power-down figure it
has 478 cells in a 10,680 um2 core, no routing violation, no slew, capacitance or fanout
violation at either corner, a worst setup slack of 197.54 ns (slow) and a worst hold slack of
0.101 ns (fast). Its clock reaches every register but the ten of en's synchroniser through the
kit's clock-gating cell sg13g2_lgcp_1, which closes in OFF two cycles after the state gets there,
so that every register has taken its OFF value first.
