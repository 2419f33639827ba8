# Design failures

Each failure met while building the first-cut transistor circuits, with its cause and fix. Runs are
`signoff sim signoff/sarsen_rail.toml BENCH --corner CORNER` on the schematic unless a note says otherwise.

## Error amplifier: Miller load on fb

The first error amplifier used a wide input pair to cut offset. Its gate-drain capacitance hung
a Miller load on fb, and with the string's 97 kohm the fb pole fell inside the crossover band.
Fix: a pair of 16u/2u in four fingers, near weak inversion at 5 uA, which keeps fb light; the
loop bench at slow_cold gives 56 degrees.

## Gate driver: no headroom at slow

A plain common-source NMOS into the 1:300 diode copy ran out of drain headroom at slow
(1.62 V in, 105 C), where the pass gate must sit near 0.57 V for 10 mA. Fix: a
5 kohm rppd degeneration under a wider driver near weak inversion, which sets its gm at high
load from the resistor and leaves headroom at slow.

## Gate driver: soft current cap starved

The soft-mode current cap was first a series device above the degeneration. It took the
degeneration's headroom and starved the cap current, so the output ramp stalled. Fix: the cap
moved to the foot of the driver, below the degeneration.

## Node name clash

Two subcircuits used the same internal name for different nets (csrc) at the top level of a
bench, which joined them. Fix: unique internal names.

## Output discharge: timestep failure

The discharge path was first an rppd resistor on top of the NMOS switch. Its edge drove the
output with a step that the transient could not follow ("timestep too small") when dis_h rose
with the capacitor charged. Fix: the resistor at the foot of the switch and a narrower switch,
which keeps the 300 ohm path but softens the edge.

## Bias start-up: no DC convergence

A kick start-up that switched off through a sensing diode broke the operating point of the
whole regulator at slow_cold: its sharp turn-off gave the DC solver two states to choose between.
Fix: a trickle start-up, two long PMOS in series into the nbias diode while en_h is high, which
leaves the zero-current state no DC solution.

## Operating point of the whole regulator

With the full load at once, the operating point of the core benches did not converge at light
load. Fix: the accuracy bench reaches each load through a dc sweep from 10 mA downwards, and the
core benches set a nodeset on vout and the bias lines.

## Ground current: no operating point at no load

After the power-good comparator changed, the iq bench's operating point at no load fell back to
ngspice's transient operating point and failed, at tt. Fix: the operating point starts at 10 uA
of load, which is then removed, and the current is averaged from 450 to 500 us. It still falls
slowly there (21.8 uA at 275 us, 21.2 uA at 475 us), so the figure reads a little high.

## Wake-up: stalls at clock edges

The wake-up bench stalled ("timestep too small") at a clock edge at slow (all three settings),
at fast and at slow_cold (1.2 V). The trouble nodes were branches that carry only pA, the
reference source and the discharge resistor while it is off, whose Newton test failed against
the default current tolerance of 1 pA. Fix: the bench sets abstol to 0.1 nA, and every corner
and setting then ran to the end.

## Accuracy: transient operating point

When a DC point of the accuracy sweep fails, ngspice falls back to a transient operating point,
which can settle anywhere. The accuracy post script now rejects any run whose log shows that
fall-back instead of reporting its figure.

## Power-good comparator: simulator stalls at the trip

The power-good bench first swept vout as a slow transient ramp. ngspice stalled at a trip
("timestep too small") in some runs: with the level_down outputs bare (a few aF), then, once they
carried the sequencer's pin load, in 9 of 48 ramps of a comparator-only stress deck and in 2 of
30 mismatch samples at tt. Removing the hysteresis steering removed every stall, so the
comparator's turn-over was the cause; tighter tolerances, other integration methods and the
other matrix solver did not help. The steering pair got 4u/2u devices and the second-stage
outputs 20 fF each (a cap_cmim), which cut the stalls in the stress deck, and the bench moved to
dc sweeps, where each point starts from the last and the comparators keep their state.

The dc bench then failed in 4 of 45 mismatch samples at fast, always at the upper comparator's
rising trip, where the solution jumps branches and gmin stepping, source stepping and the
transient operating point all gave up. A second sweep downwards also failed once in its own
operating point at the top. Fix: one sweep covers up and down (a behavioural source folds the
sweep variable into a triangle), the bench's vin source impedance is the 0.2 ohm of the other
benches instead of 10 ohm, since the output gate's current through it moved vin between Newton
iterations, and the iteration limits are raised to 1000. The same 45 samples at fast then passed.

## Power-good comparator: hysteresis tripled when hot

With the steering pair in its own well on uhyst, the dc bench at slow (105 C) gave 11 to 18 mV
of hysteresis instead of about 5 mV, and the falling trips moved out to -7.2% and +7.0%. While
XU6 ties uhyst to ub, XU7 (gate on vref) turned on from ub at the low threshold of its own well
and shunted ub into ua. Fix: the pair's body back on vin, whose body effect keeps XU7 off;
6.4 mV at slow for the nominal sample.

## Noise bench read as V^2

The noise bench took the square root of ngspice's integrated output noise and printed 7900 uV.
ngspice gives onoise_total already in V rms (the integral of the spectrum printed by the same
run gives 62.5 uV). Fix: the bench prints onoise_total itself; 62.4 uV at tt.
