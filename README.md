# sarsen-rail

sarsen-rail is a hard-macro low-dropout regulator on IHP SG13G2 for a SerDes group. It runs from
the 1.8 V I/O rail (1.62 to 1.98 V) and gives 1.0, 1.1 or 1.2 V at up to 10 mA to a power-gated
clock-and-data-recovery domain, with an off-chip 1 uF ceramic capacitor, from -40 to 105 C. The
loop is compensated by capacitive feedback: a cap_cmim Cfb runs from the output to the diode node
of the error amplifier's mirror, so its current reaches the amplifier output ahead of the string
and the input pair, and acts as a lead pair at the crossover. A small SystemVerilog sequencer on
the 1.2 V core rail wakes the regulator up, steps its taps from 0.5 V to the setting and asserts
pgood once the window comparator agrees.

```
  vin ─┬───────────┬──────────────┬──────────────────────────┬──────────────┐
       │           │              │                          │              │
   ┌───┴───┐ pbias ┌┴──────────┐ out ┌──────────────┐ gate ┌──┴───────────┐  │
   │ bias  ├──────►│ error_amp ├────►│ gate_driver  ├─────►│ pass_device  │  │
   └┬─────┬┘ vref─►│ vp    mir │     │ 1:300 diode, │      │ pull-up,     │  │
    │     │   fb ─►│ vn        │     │ current limit│      │ discharge    │  │
    │     │        └──────┬────┘     └──────┬───────┘      └──────┬───────┘  │
    │     │               │ Cfb (cap_cmim)  │ ilim_h              │ vout ────┼── 1 uF, ESR, ESL
    │     │               └─────────────────┼─────────────────────┤          │    and the load
    │     │        ┌────────────────────────┴─┐                   │          │
    │     │        │ feedback_string, 264 rppd├◄──────────────────┘          │
    │     │        │ units, fb tap, uv/ov taps│                              │
    │     │        └──────┬───────────────────┘                              │
    │     │               └► pgood_comparator ► uv_ok_h, ov_ok_h             │
    │     └──────────────► level_down x4 ──► sequencer (vcore, 1 MHz) ► pgood
    └◄── level_shifter x18, held by vcore_monitor ◄── sequencer
```

The drawn core, ldo_core, holds error_amp, gate_driver, current_limit, Cfb and feedback_string.
Every analog device is an sg13_hv transistor, an rppd resistor or a cap_cmim capacitor.

## Drawn core

layout/ldo_core.py draws the core with klayout.db and the kit's PCells and writes
build/gds/ldo_core.gds (never committed). It measures 146.9 by 212.6 um, 31,231 um2. The input
pair is a common-centroid quad (ABBA over BAAB) in its own n-well on the common source, with
dummies, and the NMOS mirror is interdigitated the same way. The 264 string units
(layout/feedback_string.py) lie in six rows of 44 with a dummy at each end of every row, and the
rows are folded so that the string's segments share the array's gradients. Cfb is two 57.7 um
cap_cmim squares across the top, since one MIM device may hold at most 5625 um2. The driver's
diode is one finger of the pass device's shape. XMS is drawn as four rows of 16 fingers with the
cap diode XDC and the flag's XFS in a row of their own between them, so that the 64:4 and 8:4
ratios share the rows' gradients. The current limit sits above the string, and its ten unit
sources (XMO, XPC1 to XPC8 and XPK) lie side by side in one row and one orientation, with a
dummy at each end.

![drawn core](doc/ldo_core_layout.png)

`signoff run signoff/ldo_core.toml` finds no DRC error in the kit's deck (the maximal deck of
extra rules included), matches LVS with 336 devices, and holds phase_margin on the extracted core
at every corner. Every bench of signoff/sarsen_rail.toml that instantiates ldo_core, which holds
all of the specification's rows, simulates the same extraction (capacitance only, 1413 fF of
wiring) in place of the core's schematic. The other blocks are not drawn yet and stay schematic.
Two block benches of our own include blocks inside the core by their own files and so stay
schematic too: error_amp (the amplifier) and pgood (the string with the comparators). The softcap
bench instantiates the core, so the extracted amplifier drives the gate driver there.

## Current limit and overload

ilim_sel[1:0] picks a limit of 20, 25, 30 or 35 mA nominal, each within 25% at every corner and
mismatch sample, as the pass current into a short. current_limit forces vref across an rppd
resistor and feeds 1 uA units into the diode of the driver's cap device, so the limit tracks
rppd and not the bias current, and ilim_h reports the driver at three quarters of its cap in
every state. The sequencer turns a short into retries: 16 cycles of ilim high with uv_ok low in
ON, or 256 cycles without progress in the ramp, take it to RETRY, which holds the pass device
off for 1024 cycles and ramps again in soft mode. The datasheet gives the limit at each code and
corner, the retry's timing and the model's short-circuit plot.

## Results

The extracted figures below come from `signoff run signoff/sarsen_rail.toml` as `.ci/run` makes
it, at the four corners tt, slow (ss, 1.62 V, 105 C), fast (ff, 1.98 V, -40 C) and slow_cold
(ss, 1.62 V, -40 C), on a clean clone. They were first taken at commit 3c7d1a8 and came out the
same in the runs on commits 257e2d5 and 2d642d3, except for the soft-mode rows, whose bench
changed before the last. The core was redrawn with the current limit after those runs, and the
rows it adds are given after the tables, each with the run that gave it. The schematic figures come
from `signoff sim signoff/sarsen_rail.toml loadstep loop psrr accuracy wakeup iq --schematic`.
The worst value over the corners is given with the place that gave it, and the typical one
beside it.

| Row | Limit | Extracted, typical | Extracted, worst | Where | Schematic, worst |
|---|---|---|---|---|---|
| Load-step undershoot, 100 uA to 10 mA | at most 50 mV | 5.37 mV | 7.22 mV | slow, 1.2 V, ESR 0 | 7.22 mV |
| Phase margin, 10 uA to 10 mA, ESR 0 and 0.1 ohm | at least 45 deg | 63.4 deg | 55.4 deg | slow_cold, 1.0 V, ESR 0 | 57.0 deg |
| Output accuracy, 30 mismatch samples | at most 2.5% | 1.31% | 1.42% | slow | 1.77% |
| Wake-up to within 2% of 1.2 V, 1 mA | at most 150 us | 111.7 us | 121.3 us | slow_cold | 121.3 us |
| Inrush during wake-up | at most 50 mA | 27.8 mA | 32.9 mA | fast, 1.0 V | 33.0 mA |
| PSRR at 100 kHz, 10 mA, 1.8 V | at least 30 dB | 47.8 dB | 44.7 dB | slow_cold, 1.2 V | 44.8 dB |
| Ground current at no load (typical only), with the current limit | at most 80 uA | 40.1 uA | | tt, 1.2 V, code 00 | 40.1 uA |
| Whole macro wakes to each setting with pgood | settled | 1 | 1 | every corner and setting | 1 |
| Bias start-up (bias block, schematic) | at most 10 us | 2.3 us | 3.4 us | slow | |
| Output noise, 10 Hz to 100 kHz (stretch, .noise estimate) | at most 100 uV | 62.4 uV | 74.9 uV | slow | |
| Power-down current, fast and 105 C (stretch), analog supplies | at most 2 uA | | 31.9 uA, not met | fast, 105 C | |
| The same with the sequencer's 0.93 uA in OFF, clock gated (flow, slow Liberty) | at most 2 uA | | 32.8 uA, not met | | |

The ground current and the power-down rows were taken with the current limit in place, on the
extracted core in the `.ci/run` on commit 6d3b1fe. The schematic's ground current comes from
`signoff sim signoff/sarsen_rail.toml iq --corner tt --schematic` with the monitor's clamps (commit
1795cb3). The ground current includes the limit's bias of about 7 uA by design. The stretch row
powerdown_current is listed in signoff/pending.

The project's own rows, in the same run:

| Row | Bound | Typical | Worst | Where |
|---|---|---|---|---|
| Output with no load, settled | at most 2.5% | | 1.04% | fast devices, 105 C, 1.98 V |
| No-load drift, 3 to 4 ms after the load is removed | at most 0.05% | | 0% | slow and fast, 105 C |
| Pass current at the soft-mode cap, 30 mismatch samples (redrawn core) | at most 50 mA | 22.1 to 24.1 mA | 27.25 mA | fast |
| ilim_h raised with the driver at its most, 30 mismatch samples (redrawn core) | 1 | 1 in 30 of 30 samples | 1 in 120 of 120 samples | every corner |
| Power-good trips, 10 mismatch samples | 5% +- 1.5% | -5.93 to -4.05%, 3.97 to 5.91% | -6.13 to -3.95%, 3.87 to 6.07% | slow |
| Comparator hysteresis | 2.5 to 10 mV | 4.8 to 5.3 mV | 3.7 to 6.5 mV | slow_cold and slow |
| Error amplifier gain with its loads | at least 40 dB | 42.8 dB | 40.8 dB | slow, 1.0 V |
| Error amplifier tail margin | at least 50 mV | 273 mV | 61 mV | slow_cold |
| Error amplifier fb pole | at least 2.5 MHz | 1.54 MHz | 1.27 MHz | slow_cold (missed, listed in signoff/pending) |
| Output error through a vin sag to 1.62 V, 10 mA | at most 2.5% | 0.27% | 0.47% | slow |
| Output with vcore absent, vin at 1.98 V | at most 50 mV | | 0.20 mV | fast |
| vin current with vcore absent | at most 2 uA | | 42.4 uA with the current limit (1.2 nA before), not met | fast |

The rows of the current limit and the core-rail monitor. The limits come from the short bench
on the extracted core in the `.ci/run` on commit 3d88421 (64 runs: the four corners and 30
samples at slow and fast, every one within its bound, in order and with ilim_h high), the soft
cap rows above from the softcap bench on the redrawn extracted core with 30 samples at each
corner, the release from the release bench on the schematic at tt, the monitor from the monitor
bench on the schematic, the dip from the vcore_dip bench on the extracted core, and the model
rows from the sequencer's bench (`make logic`).

| Row | Bound | Typical | Worst | Where |
|---|---|---|---|---|
| Short-circuit current, code 00 | 15 to 25 mA | 18.99 mA | 16.10 and 22.19 mA | slow and fast samples |
| Short-circuit current, code 01 | 18.75 to 31.25 mA | 23.23 mA | 19.51 and 27.15 mA | slow and fast samples |
| Short-circuit current, code 10 | 22.5 to 37.5 mA | 30.89 mA | 24.76 and 36.45 mA | slow and fast samples |
| Short-circuit current, code 11 | 26.25 to 43.75 mA | 34.24 mA | 26.55 and 40.87 mA | slow and fast samples |
| Codes in order, ilim_h high into the short | 1 | 1 | 1 | every corner and sample |
| Overshoot after a short clears in ON, code 11, 1.0 V | at most 3.5% | 0.28% | 0.33% | slow (every corner, extracted core, CI run on 3d88421; each the settled level above the setting) |
| Monitor falling trip | at most 0.93 V | 0.7675 V | 0.8435 V | slow_cold (fast listed in signoff/pending) |
| Monitor rising trip | at most 1.03 V | 0.8515 V | 0.9125 V | slow_cold (fast listed) |
| Monitor hysteresis | at least 50 mV | 84 mV | 69 mV | slow_cold (fast listed) |
| Output through a 1 us vcore dip to 0.9 V, 10 mA, pgood held | at most 2.5% | 0.147% | 0.246% | slow (every corner, extracted core, CI run on 3d88421) |
| Pass-device dissipation through a lasting short, 1.98 V, code 11 (model) | at most 20 mW | 9.92 mW | | |
| Sequencer vcore current in OFF, clock gated (flow) | at most 1 uA | | 0.93 uA | slow Liberty |

With no load the output settles within 1 ms and stays there: 0.50% above 1.2 V at slow and
1.04% above at ff devices, 105 C and 1.98 V (rows noload_error and noload_drift). A minimum load
of 10 uA inside the pass device block holds it there (Design failures, No load: output 2.8% high
when hot).

Each block's shortest bench was also run at the crossings of the specification's ranges that no
CI corner holds, with the results in Crossings of the specification's ranges. Every row still
missed, and every case
of the design review still open, stands in signoff/pending with its reason. The wake-up at the
typical corner, from `make sim`:

![wake-up at tt](doc/wakeup_tt.png)

## Model, sequencer and flow

model/sarsen_rail_model.sv is the real-number SystemVerilog model that chip simulations use, and
the datasheet describes it with its parameters. The bench model of signoff/sarsen_rail.toml
(scripts/model_bench.py, decks in tb/model/) simulates the blocks at the corner through the same
cells as every other bench, the extracted core among them, takes every parameter of the model
from those runs, and compares the model's load step, loop and full drive with the transistors'.
In `make model` at tt, which is the run CI makes (transistors on the extracted core):

| Row | Bound | Transistors | Model | Figure |
|---|---|---|---|---|
| model_undershoot | at most 15% | 5.374 mV | 5.373 mV | 0.014% |
| model_dynamic_drop, dip below the settled 10 mA level | at most 15% of the undershoot | none | none | 0% |
| model_drop_time, step start to 90% of the drop | at most 20% | 1.413 us | 1.603 us | 13.4% |
| model_crossover, 1.2 V, 10 mA | at most 20% | 571.9 kHz | 541.9 kHz | 5.2% |
| model_crossover_1v2_10ua | at most 20% | 6.363 kHz | 6.503 kHz | 2.2% |
| model_crossover_1v0_10ma | at most 20% | 607.4 kHz | 575.0 kHz | 5.3% |
| model_crossover_1v0_10ua | at most 20% | 7.409 kHz | 7.624 kHz | 2.9% |
| model_phase_margin_1v2_10ma | at most 10 deg apart | 69.4 deg | 67.2 deg | 2.2 deg |
| model_phase_margin_1v2_10ua | at most 10 deg apart | 87.1 deg | 86.3 deg | 0.8 deg |
| model_phase_margin_1v0_10ma | at most 10 deg apart | 63.4 deg | 60.6 deg | 2.8 deg |
| model_phase_margin_1v0_10ua | at most 10 deg apart | 86.2 deg | 85.4 deg | 0.8 deg |
| model_full_drive, output held at 0.5 V | at most 15% | 26.40 mA | 26.97 mA | 2.2% |
| model_parameters_drift, against model/sarsen_rail_model_tt.svh | at most 1% | | | 0% |

The table above predates the current limit. The model bench now also measures the pass current
into a 0.1 ohm short at each limit code on the transistors, writes it as I_LIMIT_CODES, and
compares the model's own short-circuit current with it (rows model_limit_code00 to
model_limit_code11, consistency checks, since the parameter is taken at the same point). Its
tables are taken at code 11, whose cap lies above them, so that the model's cap alone sets each
code's limit (Design failures, Model: tables bent by code 00's cap). In the CI run on
commit 3d88421 (model bench at tt, extracted core) the model agreed with the transistors within
0.60%, 0.50%, 0.39% and 0.35% at the four codes (19.09, 23.33, 30.99 and 34.34 mA), the
undershoot within 4.3%, full drive within 1.8%, the crossovers within 5.9% and the margins
within 6.9 degrees, and the committed parameters matched the fresh ones (0% drift).

The sequencer's bench and the datasheet take the model's typical parameters from the committed
model/sarsen_rail_model_tt.svh, which `make model-parameters` writes from the model bench at tt.

The sequencer's self-checking bench (tb/logic/sarsen_rail_seq_tb.sv, `make logic`) runs it
around the model through 33 cases, among them a wake-up to each setting, en dropped mid-ramp,
bias lost in ON, vin arriving late, ilim held high, a re-enable onto a charged output, vsel at
its unused code, a reset mid-ramp, the window lost for two cycles in ON, a 10 mA load at the
lowest limit for 2 ms, shorts at wake-up, lasting three retries and clearing in each state, and
the clock gated in OFF, with monitors of the window, the input current and the output rules
running throughout. All 33 pass (row logic_bench, 0 failures), and the reset test in Icarus finds
no unknown or floating output (row logic_reset, 0). Through a lasting short at 1.98 V and code 11
the pass device dissipates 9.62 mW averaged over three retry periods, in the model (row
short_dissipation, at most 20 mW). `make flow` takes the sequencer through the kit's stock
OpenROAD flow on sg13g2_stdcell at 1 MHz with the slow and fast Liberty and a 5% derate: no
routing violation, 197.54 ns of setup slack, 0.101 ns of hold slack and no slew, capacitance or
fanout violation (rows logic_route, logic_setup_slack, logic_hold_slack, logic_electrical), and
8.18 uW at the typical Liberty with OpenSTA's default activity (flow/README.md). vsel and
ilim_sel are synchronised with en, so they must be stable from before en rises until en falls.

With en low the sequencer sits in OFF with its clock gated, and only en's synchroniser and the
clock gate still see the clock. The flow's power analysis of the routed layout with that
activity, at the slow Liberty (1.08 V, 125 C), gives 0.93 uA from vcore (figure off_current_ua
of the flow bench, row logic_off_current at most 1 uA), against 3.33 uA before the clock was
gated. With the analog supplies' 31.9 uA at fast and 105 C (row powerdown_current, which d_cosim
cannot see the sequencer in) the macro draws about 32.8 uA with en low, and the 2 uA stretch limit
is not met. The current limit's reference amplifier, held off, conducts backwards through its
input pair into its mirror (Design failures, Current limit: off-state current through the
reference amplifier).

Three planted faults test these parts. tail_three_units draws and netlists the amplifier's tail at
three bias units: the model's I_TAIL falls from 8.0 to 3.05 uA and GM_PAIR from 45.1 to 21.4 uS
(model bench run by hand on a patched copy), and phase_margin fails (36.7 degrees at tt, 1.0 V,
and 12 of its 24 runs below 45 degrees). The model still followed the transistors there (a
crossover of 520.2 against 541.3 kHz and 41.6 against 40.1 degrees at 1.2 V).
logic_pgood_no_debounce raises pgood without its debounce, and the sequencer's bench fails in its
two window-loss cases. model_cfb_into_out puts Cfb's current into the model's amplifier output
past the mirror's pole, and the model's margin at 1.2 V and 10 mA comes out 29.3 degrees from the
transistors' (model bench run by hand on a patched copy at tt).

## Use

| Command | What it does |
|---|---|
| `make sim` | the whole macro waking up at the typical corner at 1.2 V, and its plot doc/wakeup_tt.png (vout, vin current, pgood) |
| `make test` | what CI runs: the sequencer built for d_cosim, the core drawn, the generated string netlist checked, the lint, the unit tests, and `signoff run` on each configuration in signoff/ |
| `make layout` | the drawn core, build/gds/ldo_core.gds, and its plot doc/ldo_core_layout.png |
| `make model` | the model bench at tt: block runs, the load steps, loops and full drive of transistors and model, the model's parameters in build/model/spec/model/tt/model_parameters.txt |
| `make model-parameters` | the model bench at tt, and its parameters copied to model/sarsen_rail_model_tt.svh |
| `make lint` | Verilator's lint of the model and the sequencer, every warning enabled |
| `make logic` | the sequencer's bench around the model and its reset test, in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, with its slack, violations and power |
| `make datasheet` | `make model`, the model's wake-up with the sequencer, and the datasheet's plots in doc/ |
| `make review` | the design review runs too long for CI (vin arriving late, a 10 mA load through wake-up, re-enable to a lower setting) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, results kept in build/crossings |

`make sim` and `make test` install the Python packages they use from requirements.txt. Besides
those, the project needs ngspice, Icarus Verilog, Verilator, KLayout's Python module in `$PYTHON_EXE`
(for the layout script), Yosys and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, and
the IHP SG13G2 kit under PDK_ROOT.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges what the
project builds against the locked limits in signoff/sarsen_rail.limits.toml. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in
signoff/pending with its reason, which CI prints after the run.

Two configurations are signed off. signoff/sarsen_rail.toml holds every row of the specification
on the whole regulator, with the drawn core extracted. signoff/ldo_core.toml holds the drawn core
alone, with drc, lvs and its own phase_margin row.

The specification also asks for a script of our own that measures two of the kit's rules, the
latch-up distance to a substrate tie (LU.b) and the spacing beside wide metal (M1.e, Mn.e and
TM2.bR). That script is not written, so that check is not made by the project. signoff's drc
runs the kit's full KLayout deck, which holds both rules, and the project writes no second
check of what signoff checks. The planted layout fault (mirror_ties_left_out) shows LU.b at work:
drc refuses the core with the mirror's substrate ties left out.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the levels above them; feedback_string.spice is written by scripts/gen_feedback_string.py |
| layout/ | the layout script of the drawn core and its string cell |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model, and its typical parameters (model/sarsen_rail_model_tt.svh, written by the model bench) |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and report script |
| tb/ | the ngspice benches, tb/model/ (the model bench's decks and the model's own benches), tb/logic/ (the sequencer's bench and reset test), and tb/review.toml, the configuration of the runs outside CI (crossings, re-enable) |
| scripts/ | the bench measurements, the model bench, the flow's report parser, the sequencer's bench command, the string generator, the sequencer build and the plots |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurements, their inputs in tests/cases/, and the planted faults (Cfb on the wrong node and the amplifier's tail at three units, each in the schematic and layout alike, the mirror's substrate ties left out of the layout, pgood without its debounce, Cfb's current into the model's amplifier output) |
| doc/ | the datasheet, the design review table, the design failures, the crossings record and the plots |
