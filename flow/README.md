# Sequencer flow

The sequencer (rtl/sarsen_rail_seq.sv, top module sarsen_rail_seq) is taken through the stock
OpenROAD flow scripts on ihp-sg13g2 with sg13g2_stdcell, from synthesis to a routed layout with
filler cells and metal fill. Its clock gate is the kit's sg13g2_lgcp_1, which synthesis takes
from the Liberty; rtl/sg13g2_lgcp_1.sv is its simulation model only and is not read by the flow. `bash flow/run.sh` runs the flow in build/flow, then times the final
layout (6_final.odb with the flow's extracted 6_final.spef) in one OpenROAD session for each
Liberty corner, and prints its figures. The d_cosim wrapper is not part of the layout.

The clock is 1 MHz (1000 ns) with 0.1 ns of uncertainty and a 5% derate, early and late, on every
cell and net delay. Inputs have no launch edge, since en, vsel and the status lines are
asynchronous and synchronised in two flip-flops, and rst_n is released while en is low. Each
input may therefore move right at the clock edge (`-min 0`), which puts the whole clock tree
latency on hold and removal, and the flow adds delay cells to cover it. The source keeps 80% of
the period and every output must settle 20% of the period before the next edge.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair holds at slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty at once |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired beyond zero, so the final extraction keeps it positive |
| DIE_AREA, CORE_AREA | 145 um square, core from 20 to 125 um | the power ring on TopMetal1 and TopMetal2 needs the 20 um margin and a core of at least 100 um |
| PLACE_DENSITY | 0.55 | about half of the core holds cells |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_DISTANCE | 50 um | at 100 um the root buffer drove every leaf buffer, beyond the fanout limit |
| CTS_BUF_LIST | sg13g2_buf_1, sg13g2_buf_2 | at 1 MHz the two smallest buffers serve, drawing less than the default sg13g2_buf_4 and sg13g2_buf_8 |
| CTS_ARGS | the flow's own options and -no_insertion_delay | the free-running branch (the clock gate and en's synchroniser) gets no delay buffers to match the gated tree, since they would toggle in OFF |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | global routing leaves 30% of each layer free, which eases detailed routing on the new tracks |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells are left out of the fill |
| OR_SEED, threads | 7, 2 | the routed result must repeat from run to run |

Filler cells are placed by a PRE_DETAIL_ROUTE_TCL hook, so the router works around them and
its count covers the filled layout. The flow's own repair after the clock tree is kept
(SKIP_CTS_REPAIR_TIMING is not set), because the port budgets count from the ideal clock edge
and need no second reading of the SDC once the tree is built. Neither the flow's `make drc` nor
its `make lvs` is run, so the routing count is the detailed router's own rule set (it skips the
LEF58 enclosure rules of the cut layers, as its log warns).

## Figures

| Figure | Source |
|---|---|
| route_violations | the last count of detailed routing in 5_2_route.log, which must match the entries of 5_route_drc.rpt |
| setup_slack_ns, hold_slack_ns | the worst of the slow and fast sessions, each with its own Liberty only and the derate of the SDC |
| electrical_violations | max slew, max capacitance and max fanout violations, summed over the three kinds and the slow and fast corners (row logic_electrical, at most 0) |
| power_uw | report_power at the typical Liberty (1.2 V, 25 C), with OpenSTA's default activity |
| off_current_ua | vcore current in OFF, report_power at the slow Liberty (1.08 V, 125 C) with only the clock toggling, over 1.08 V |
| cell_count, core_area_um2 | the final layout without filler cells |

The default activity toggles the clock every cycle and every other input at a tenth of the clock
rate. The sequencer idles far below that, so power_uw is an upper estimate. The slow and fast
figures (power_uw_slow, power_uw_fast) are printed too. All corners share the flow's one
extraction, which has a single set of RC rules.

off_current_ua is bounded by row logic_off_current at 1 uA. Beside it come its leakage part (off_leakage_ua), the power it comes from (off_power_uw), and the same
current at the fast and typical Liberty over their own voltages (off_current_ua_fast at 1.32 V,
off_current_ua_typ at 1.2 V).

## Results

One run of `signoff sim signoff/sarsen_rail.toml flow --corner tt` (which runs `bash flow/run.sh`)
on this tree's RTL took about 3 minutes on two threads. Every figure is the flow's, on its routed
layout and its own extraction.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 197.54 (slow; 198.91 at fast) |
| hold_slack_ns | 0.101 (fast; 0.379 at slow) |
| electrical_violations | 0 (0 at slow, 0 at fast) |
| power_uw | 8.18 (6.85 at slow, 10.23 at fast) |
| off_current_ua | 0.927 (1.00 uW at 1.08 V, leakage 0.41 uA; 0.667 uA at typical, 0.824 uA at fast) |
| cell_count | 478 |
| core_area_um2 | 10,680 (104.64 by 102.06 um) |

Setup slack is set by the port budgets, since no register-to-register path comes near the
period. The sequencer has 77 registers, 10 of them in en's synchroniser on the free-running clock
and 67 behind the clock gate. The flow inserts hold buffers (sg13g2_dlygate4sd3_1) after the
clock tree, 49 in the run above, on the input paths, between the two synchroniser stages and on
the paths from the synchroniser into the gated logic, whose clock arrives later through the gate
and its own tree. Between the synchroniser stages they take well under a nanosecond of the cycle
that a metastable first stage has to resolve.

## Power in OFF

The power-down row of the macro (powerdown_current) counts the analog supplies only, since the
sequencer runs in d_cosim and draws no current there. The sequencer's own share comes from the
flow. In OFF the clock keeps running at 1 MHz while every input is held (rst_n high, the others
low), so report.tcl reports the power a second time with that activity. OpenSTA carries the held
inputs through the logic and the registers, and the session counts the pins other than the
clock's that still toggle, which must be none. With the state held at OFF the clock gate's
enable is low, so OpenSTA gives the gated clock no activity, and only the synchroniser's clock
pins, the gate and the three buffers ahead of them still switch. We take the slow Liberty
(1.08 V, 125 C), where the leakage is highest, and divide its power by 1.08 V.

In the run above the sequencer draws 0.927 uA from vcore in OFF. Of its 1.00 uW, the
synchroniser's clock pins take 0.42 uW, the clock buffers and wires 0.14 uW and leakage
0.45 uW. Before the clock was gated the same analysis gave 3.33 uA, nearly all of it the clock of
every register. The analog power-down figure is 31.9 uA (fast, 105 C, from the CI run on commit
6d3b1fe, with the core extracted), so the whole macro draws about 32.8 uA with en low, and the
2 uA stretch limit of powerdown_current is not met. The current limit's reference amplifier
carries nearly all of it (Design failures, Current limit: off-state current through the reference
amplifier). The two figures come from different corners, since the flow has no Liberty at fast
and 105 C, and the fast Liberty (1.32 V, -40 C) gives the sequencer 0.824 uA.

## Checks on the reports

scripts/flow_figures.py reads the reports and fails on a missing report, a line it cannot read,
a tool warning or error in a corner session, an unconstrained endpoint, a wrong derate, a report
of another Liberty than its corner's or one whose name gives no voltage, a missing electrical
count, a missing or garbled power table in OFF, or any pin besides the clock's toggling in OFF.
