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
    │     │   fb ─►│ vn        │     │ soft cap     │      │ discharge    │  │
    │     │        └──────┬────┘     └──────┬───────┘      └──────┬───────┘  │
    │     │               │ Cfb (cap_cmim)  │ ilim_h              │ vout ────┼── 1 uF, ESR, ESL
    │     │               └─────────────────┼─────────────────────┤          │    and the load
    │     │        ┌────────────────────────┴─┐                   │          │
    │     │        │ feedback_string, 264 rppd├◄──────────────────┘          │
    │     │        │ units, fb tap, uv/ov taps│                              │
    │     │        └──────┬───────────────────┘                              │
    │     │               └► pgood_comparator ► uv_ok_h, ov_ok_h             │
    │     └──────────────► level_down x4 ──► sequencer (vcore, 1 MHz) ► pgood
    └◄── level_shifter x16, held by vcore_monitor ◄── sequencer
```

The drawn core will hold error_amp, gate_driver, Cfb and feedback_string. Every analog device is
an sg13_hv transistor, an rppd resistor or a cap_cmim capacitor.

## Results

Every figure below comes from the schematic, in `signoff run signoff/sarsen_rail.toml` (the run
that CI makes), at the four corners tt, slow (ss, 1.62 V, 105 C), fast (ff, 1.98 V, -40 C) and
slow_cold (ss, 1.62 V, -40 C). The worst value over the corners is given, with the bench and
the place that gave it, and the typical value beside it. No layout is drawn yet, so no figure
comes from an extracted netlist.

| Row | Limit | Typical | Worst | Bench, where |
|---|---|---|---|---|
| Load-step undershoot, 100 uA to 10 mA | at most 50 mV | 5.4 mV | 7.3 mV | loadstep, slow, 1.2 V |
| Phase margin, 10 uA to 10 mA, ESR 0 and 0.1 ohm | at least 45 deg | 64.6 deg | 56.3 deg | loop, slow_cold, 1.0 V |
| Output accuracy, 30 mismatch samples | at most 2.5% | 1.68% | 1.84% | accuracy, slow |
| Wake-up to within 2% of 1.2 V, 1 mA | at most 150 us | 110.7 us | 115.1 us | wakeup, slow |
| Inrush during wake-up | at most 50 mA | 27.8 mA | 32.8 mA | wakeup, fast |
| PSRR at 100 kHz, 10 mA, 1.8 V | at least 30 dB | 47.9 dB | 44.8 dB | psrr, slow_cold, 1.2 V |
| Ground current at no load (typical only) | at most 80 uA | 21.2 uA | | iq, tt |
| Whole macro wakes to each setting with pgood | settled | 1 | 1 | wakeup, every corner and setting |
| Bias start-up | at most 10 us | 2.3 us | 3.4 us | bias, slow |
| Output noise, 10 Hz to 100 kHz (stretch, .noise estimate) | at most 100 uV | 62.4 uV | 74.9 uV | noise, slow |
| Power-down current, fast and 105 C (stretch) | at most 2 uA | | 0.36 uA | powerdown, fast |
| Power-good trips, 10 mismatch samples (own rows) | 5% +- 1.5% | -5.93 to -4.05%, 3.97 to 5.91% | -6.13 to -3.95%, 3.87 to 6.07% | pgood, slow |
| Comparator hysteresis (own rows) | 2.5 to 10 mV | 4.8 to 5.3 mV | 3.7 to 6.5 mV | pgood, slow_cold and slow |
| Output with vcore absent, vin at 1.98 V (own row) | at most 50 mV | | 0.19 mV | sequencing, fast |
| vin current with vcore absent (own row) | at most 2 uA | | 1.1 nA | sequencing, fast |

The real-number model, the sequencer's bench, reset test and flow, and the drawn core are not
built yet; their rows stand in signoff/pending. The wake-up at the typical corner, from `make sim`:

![wake-up at tt](doc/wakeup_tt.png)

## Use

| Command | What it does |
|---|---|
| `make sim` | the whole macro waking up at the typical corner at 1.2 V, and its plot doc/wakeup_tt.png (vout, vin current, pgood) |
| `make test` | what CI runs: the sequencer built for d_cosim, the generated string netlist checked, the unit tests, and `signoff run` on each configuration in signoff/ |
| `make review` | the design review runs too long for CI (vin arriving late, a 10 mA load through wake-up) |

`make sim` needs matplotlib and `make test` needs pytest (`python3 -m pip install matplotlib pytest`),
besides ngspice, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges what the
project builds against the locked limits in signoff/sarsen_rail.limits.toml. Its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in
signoff/pending with its reason, which CI prints after the run.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the levels above them; feedback_string.spice is written by scripts/gen_feedback_string.py |
| rtl/ | the sequencer and its d_cosim wrapper |
| tb/ | the ngspice benches |
| scripts/ | the bench measurements, the string generator, the sequencer build and the plot |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, and the planted faults |
| doc/ | the design review table, the design failures and the plots |
