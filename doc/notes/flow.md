# Logic flow

The logic (`menflat_logic` in `rtl/`) goes through the stock OpenROAD flow of ORFS for ihp-sg13g2, from the SystemVerilog sources to a routed and filled layout (6_final). The configuration is `flow/config.mk`, the timing constraints are `flow/menflat_logic.sdc`, and `flow/run.sh` runs the flow into a work folder outside `$FLOW_HOME`. The flow's own `make lvs` fails as installed and is not run.

You run the flow from a clean tree with `make flow`, which writes `build/flow`. The sign-off bench `flow` (`python3 -m menflat.flow`) runs the same script into its run folder and then times the routed design, each corner in its own OpenROAD run. By hand, `python3 -m menflat.flow --out DIR` runs both, and `--measure-only` times a run that is already there.

## Clocks

The clocks have their periods at the 156.25 MHz reference, the faster of the two.

| Clock | Port | Period | Registers |
|---|---|---|---|
| `clock` | `clock` (ref/2) | 12.8 ns | sequencer, lock qualifier, registers, synchronisers |
| `reference` | `reference` | 6.4 ns | reference Gray counts of the loss and gap detectors, the short-period detector's tap samples and adder, divider release, `wide` samples on the falling edge |
| `tap` | `tap` (divide-by-16 tap) | 3.2 ns | tap counter, gap detector and the short-period detector's Gray counts, both edges |
| `fb` | `fb` | 6.4 ns | feedback counter, on the falling edge |
| `fb2` | `fb2` (fb/2) | 12.8 ns | loss-of-reference samplers, both edges |

The five clocks are asynchronous groups. Their crossings pass two-flop synchronisers or the handshaked windows of the counters, except two that rest on the phase of the clocks (see Known limits). Uncertainty is 0.2 ns for setup and 0.05 ns for hold on every clock, and the SDC sets the 5% derate on cells and nets, early and late, so the flow repairs against it.

## Ports

The port delays count from the mean clock arrival at the registers (`at_mean_arrival` of the sign-off's SDC helpers), so they follow the built tree. Every input is driven by `sg13g2_buf_4` and every output carries 10 fF.

| Ports | Clock | Max | Min | Reason |
|---|---|---|---|---|
| `register_write`, `register_address`, `register_write_data`, `reset_n` (inputs) | `clock` | 3.84 ns | 0.1 ns | the host's flops on the logic clock take under a third of the period |
| `register_read_data`, `en_bias`, `en_ldo`, `clamp`, `band`, `trim`, `lock`, `cal_fail` (outputs) | `clock` | 2.56 ns | 0 | static controls of the analog blocks and the host's status read |
| `wide` (input) | `reference` | 1.5 ns | 0.5 ns | the PFD's delay cells raise it up to 1.5 ns after a reference rise, and it is sampled on the falling edge |
| `hold`, `en_cp`, `lor` (outputs) | `reference` | 1.92 ns | 0 | divider resets and pump enable, settled well before the next reference edge |

## Flow settings

| Variable | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | SystemVerilog sources |
| `ABC_CLOCK_PERIOD_IN_PS` | 3200 | map for the tap clock, the fastest |
| `CORNERS` | slow fast | the flow repairs both Liberty corners (1.08 V 125 °C, 1.32 V −40 °C) |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45, 0.65 | see Core utilisation |
| `CTS_CLUSTER_SIZE` | 8 | Liberty's fanout limit of 8 holds on clock nets too |
| `CTS_BUF_DISTANCE` | 30 | a buffer on every level of the H-tree (see Failures met) |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | after the tree, set `::clock_tree_built`, source the SDC again (path in `MENFLAT_SDC`, because `SDC_FILE` is unset by then), `repair_timing_helper`, `detailed_placement` |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.05 ns, 0.1 ns | |
| `MAKE_TRACKS` | `flow/make_tracks.tcl` | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, the cells' grid |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment 0.3 |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells |

## Timing in the bench

The bench opens `6_final.odb` in `openroad` once for each corner with that corner's Liberty alone. It extracts the parasitics afresh with the platform's OpenRCX rules and scales them by 1.11 at slow and 0.89 at fast, for the spread of the wiring. It then sources the SDC with `::clock_tree_built` set, propagates the clocks, sets the 5% derate, and writes the three worst setup and hold paths of each path group and the pins over a slew, capacitance or fanout limit into `timing/` of the work folder.

The bench prints these figures, and fails with no figure printed when the flow stops, a report or log is missing, a slack line doesn't parse or no path is found.

| Figure | Source |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | the least of slow and fast (recovery and removal included), with the corner of each printed on the line before |
| `route_violations` | the detailed router's report `5_route_drc.rpt`, which must agree with the last violation count in its log |
| `electrical_violations` | pins over a limit at either corner (no row reads it) |
| `core_area_um2` | the floorplan log's core area |

## Results

`python3 -m menflat.flow` run by hand on the tree of this note's commit, with the sequencer's 128-cycle start wait and a placement density of 0.60, took 4.6 minutes of wall time and of CPU time (run folder outside the project, not kept). The figures are from the extracted layout of the routed design.

| Figure | Value | Corner |
|---|---|---|
| `setup_slack_ns` | 0.735 | slow |
| `hold_slack_ns` | 0.097 | fast |
| `route_violations` | 0 | |
| `electrical_violations` | 0 | both |
| `core_area_um2` | 36,107 | |

The worst setup path is still the tap counter's increment (to `tap_counter.rise_count[9]`), so the tap clock binds as design review finding R3 expects. The worst setup slack of each path group at slow is 0.735 ns for `tap`, 1.192 ns for `reference` (the `wide` input), 3.91 ns for `fb2`, 4.22 ns for `fb`, 7.06 ns for `clock` and 5.93 ns for recovery. The worst hold slack at fast is 0.097 ns, from `loss_detect.close_release` in the `reference` group. Synthesis gives 880 cells, and the routed design has 20,318 µm² of cells, 56% of the core.

The same bench at commit 92ce01f, whose gap detector compared the sum of both halves of the tap, missed setup by 0.197 ns at slow (see Failures met).

## Core utilisation

The core was tried at three utilisations with the flow otherwise as committed. Each run routed clean, but at 55% and 70% the detailed router carried one violation through nine iterations before it cleared, and at 70% routing took 4.9 minutes. Wall times were taken with other work on the machine, so they vary by a minute. The flow is left at 45%.

The logic of the 128-cycle start wait met the same router behaviour at 45% and a placement density of 0.65: one violation carried through ten iterations before it cleared, routing took 14 minutes of the bench's 17.5 in the clean-clone CI of commit 13bcad5, and a fanout of 9 on the loss flag's net (eight cells and the `lor` port) was left over Liberty's 8 at slow. The runs below were made by hand on that logic, each beside other work:

| Setting | Core area | Setup slack | Hold slack | Router iterations | Electrical violations | Bench wall time |
|---|---|---|---|---|---|---|
| 45%, density 0.65, `set_max_fanout 8` in the SDC | 36,107 µm² | 0.752 ns | 0.097 ns | 15 | 1 | 12.5 min |
| 40%, density 0.65 | 40,581 µm² | 0.724 ns | 0.099 ns | 13 | 0 | 7.9 min |
| 45%, density 0.60 (kept) | 36,107 µm² | 0.735 ns | 0.097 ns | 4 | 0 | 4.6 min |

The explicit fanout limit changed nothing, so it was not kept.

| `CORE_UTILIZATION` | Core area | Cells on the core | Setup slack | Hold slack | Router iterations | Bench wall time |
|---|---|---|---|---|---|---|
| 35% | 34,851 µm² | 43% | 0.716 ns | 0.101 ns | 3 | 2.8 min (`build/run/signoff-flow-1`, commit 15959a5) |
| 45% | 26,917 µm² | 56% | 0.679 ns | 0.101 ns | 5 | 2.9 min (`build/run/signoff-flow-2`, commit 5f005d5) |
| 55% | 22,078 µm² | 68% | 0.691 ns | 0.097 ns | 13 | 4.0 min (by hand, `build/flow-u55`, removed) |
| 70% | 17,088 µm² | 82% | 0.649 ns | 0.101 ns | 14 | 6.0 min (by hand, `build/flow-u70`, removed) |

`make flow` in a fresh clone of commit e9ba7f2 took 2.5 minutes, and timing that run with `--measure-only` gave the same figures as the bench.

## Known limits

- The tap clock is timed at the divide-by-16 rate of a 5.0 GHz oscillator. The search also counts bands away from the target, and the tap counter's 0.735 ns of slow-corner slack holds it up to a tap period of about 2.47 ns (an oscillator near 6.5 GHz).
- The gap detector's Gray count and the window enter each half of the tap domain through two flops, the short-period detector's tap counts and the window enter the reference domain through two flops, and the flags of both enter the logic clock through two more, so neither adds a crossing that rests on phase. Two crossings rely on phase rather than on a synchroniser, and the asynchronous groups leave them untimed: the `wide` samples on the reference's falling edge feed the logic clock's registers, and `fb2` samples the reference's Gray count. Their timing depends on the phase that `tspc_ref` and the dividers give the clocks outside the logic.
- The wiring spread is a ±11% scale on one set of OpenRCX rules, not separate extraction corners.
- The bench doesn't run KLayout DRC on the GDS or LVS.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Setup failed by 0.197 ns at slow from the gap detector's falling-edge count to its rising-edge flag | The flag compared the sum of both halves, which left half a tap period (1.6 ns), less the skew between the edges' trees, for an adder and a compare | Each half flags at 4 of its own edges, and no path runs between the two edges of `tap` |
| The root buffer of the logic clock drove 16 buffers against Liberty's fanout limit of 8 | With `CTS_BUF_DISTANCE` at 100 µm, the H-tree over this core (18 µm segments) put no buffer on its upper levels, so the root drove all 16 leaf buffers | `CTS_BUF_DISTANCE` of 30 puts a buffer on every level (31 buffers on the logic clock), with no electrical violation left |
