# Logic and model

The control logic of menflat is synthesisable SystemVerilog in `rtl/`, clocked by `ref2`, the reference divided by two (77.76 or 78.125 MHz). It starts the bias cell and the regulators, finds the band by counting the divide-by-16 tap against the reference, closes the loop through the same divider release that it uses after a reference loss, and flags lock. Four more clock domains sit beside the logic clock: the tap counter, the gap detector and the tap counts of the short-period detector (both edges of `tap`, 311 MHz), the feedback counter (`fb`), the loss-of-reference counter (both edges of `fb2`), and the release flops and the short-period detector's samples on `ref`. Every flop has an asynchronous reset, and there are no latches and no initial blocks.

The real-number model in `model/` stands in for the analog top, so you can run the RTL in closed loop in Icarus. Its parameters come from a parameter file, and `model/params_nominal.txt` holds the design values of the architecture.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `clock` | input | | `ref2` from tspc_ref, the logic clock |
| `reference` | input | | the reference itself (`ref` of the analog top), for the release flops, the loss detector, the gap detector and the short-period detector |
| `reset_n` | input | asynchronous | resets every flop |
| `tap`, `fb`, `fb2` | input | own clocks | divide-by-16 tap, feedback and feedback divided by two from the analog top |
| `wide` | input | asynchronous | PFD flag, sampled on both reference falling edges of each logic cycle |
| `register_write`, `register_address[1:0]`, `register_write_data[7:0]` | input | `clock` | register write port |
| `register_read_data[7:0]` | output | `clock` | the addressed register, one cycle after the address |
| `en_bias`, `en_ldo` | output | `clock` | start the bias cell and both regulators |
| `clamp` | output | `clock` | ties `tune` to `vclamp` during the search |
| `band[3:0]`, `trim[1:0]` | output | `clock` | band code and pump current code, to `band3`..`band0`, `trim1`, `trim0` |
| `en_cp` | output | `ref` | pump enable, opened at once by a loss |
| `hold` | output | `ref` | holds tspc2 to tspc4 in reset |
| `lock`, `lor`, `cal_fail` | output | | status pins, valid while the logic clock is stopped |

The analog top calls the reference `ref`, which is a keyword in SystemVerilog, so the logic and the model call it `reference` and `ref_clock`.

## Registers

| Address | Register | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0 | `ctrl` | [0] enable, [1] band_override_en, [5:2] band_override | 0 | enable starts the sequence and its clearing stops it; the override is read when the search would start |
| 1 | `trim` | [1:0] icp_trim, [2] trim_override_en | 0x01 | icp_trim drives the pump while trim_override_en is set (336, 400, 476, 566 µA); otherwise the pump runs at code 1 |
| 2 | `status` | [0] lock, [1] lor, [2] cal_done, [3] cal_fail, [7:4] band | 0 | read only, writes are ignored |

## Sequence

Writing `enable` raises `en_bias`, `en_ldo` and `clamp` with the pump off. `clamp` also shorts the oscillator's tail filter (vco note), so the tail settles while the bias cell and the regulators start. After 128 logic cycles, 1.65 µs at 155.52 MHz, the search sets band 8 and then works from the MSB down. Each step waits 8 reference cycles and then counts both edges of `tap` over a window of 128 reference cycles, where 512 is on target and one count is 9.7 MHz at the oscillator. A step keeps its bit when the count is 510 or more. A step whose window saw a reference loss, a missing reference edge or an extra one runs again with the same code. The final code is counted once more, and calibration fails when that count is 506 or less on code 0 or 518 or more on code 15. The loop then stays open with `clamp` high.

Otherwise `clamp` falls and the logic asks the release flops to close the loop. They hold the dividers for one reference period, release them on the next reference edge and enable the pump on the edge after, exactly as after a loss. Lock is flagged at the end of a window of 128 reference cycles in which every `wide` sample was low and the feedback counter saw 128 `fb` edges. The feedback counter counts the falling edges of `fb`, which lie half a period from the reference edges in lock, so the window boundaries stay clear of them while the phase settles. Lock drops at the first `wide` sample, and at once when the loss flag rises. If lock has not come 512 reference cycles after the loop closed, the search runs once more from the 128-cycle wait, and a second miss sets `cal_fail`. The first search that ends without `cal_fail` also sets the pump trim code, as described under Pump trim.

A window is opened and closed by a level that passes through two flops in the counter's domain, and the counter returns a done level through two flops in the logic domain. The falling-edge half of the tap counter has its own two flops on the falling edge, so the two halves of the window end on different edges and the sum resolves one edge. The logic waits for done to follow each change of the window before the next. Should a counter clock never run, a timeout of 16 cycles gives a count of zero, so a dead oscillator ends in `cal_fail`.

## Pump trim

The pump runs at trim code 1, the reset value, at every process. The model bench shows that this one code holds the
loop bandwidth within the specification at the typical, slow and fast corners with the Kvco-flattened bank (model
note, section Trim rule), so a part needs no rule to find its code (design review S3). A code that a search chose
from the band was tried on the earlier cells and taken out, because on the present cells it put the slow or the fast
corner over 6.5 MHz.

To run the pump at another code, you write it to `icp_trim` together with `trim_override_en`. The override acts on
the next cycle, in lock as well, and a code change in lock disturbs the loop, so you should write it before
`enable`. Clearing `trim_override_en` returns the pump to code 1. The code never changes through a search, a relock
or a retry.

| `trim_override_en` | Code on `trim[1:0]` |
|---|---|
| 0 (reset) | 1 |
| 1 | `icp_trim` (reset 1) |

## Loss of reference

The reference edges are counted in a two-bit Gray code on `ref`. Each edge of `fb2` samples that code, and when three successive `fb2` edges see the same code the loss flag rises, 1.5 reference periods after the missing edge. `fb2` moves on the falling edge of `fb`, half a period away from the reference edges in lock, so the code is sampled without a synchroniser. With the oscillator up to 8% off target no more than two `fb2` edges fall between reference edges, so the search does not raise false losses.

The flag opens the pump at once through `en_cp` and raises `hold`, which keeps tspc2 to tspc4 in the state just after a rising `fb` edge. The first returning reference edge releases the dividers, so the first `fb` edge comes one reference period later. The second returning edge clears the flag and enables the pump. The codes cannot change during the loss because the logic clock stops with the reference, and a loss seen during a search step makes that step run again with the same code. A code decision also waits while a loss is still passing through the logic's synchroniser.

## Missing and extra reference edges

The logic clock is `ref2`, so a missing reference edge stretches a logic cycle by one reference period and an extra edge shortens one by as much. A search window of 64 logic cycles then spans 129 or 127 periods, and its count is 4 too high or too low, about 39 MHz. The loss detector does not see a single missing edge, because a gap of two periods holds three `fb2` edges only when `fb` runs fast, and a flag at two edges would fire falsely whenever `fb` runs 1.5 to 2% fast with the loop open. It sees no extra edge at all. Two detectors on the tap therefore watch the reference during the search, and a step whose window saw either of them flag runs again with the same code.

Without them the search ends one band off with no flag. The RTL before the gap detector turned a count of 507 on band 9 into 511 in the last step at 155.52 MHz, and the part locked on band 9 at tune 0.833 V instead of band 8 at 0.633 V (`missing_edge_last_155`). The RTL before the short-period detector and the latched gap flags ended on band 8 instead of 7 with two edges missing one present edge apart in the first step at 156.25 MHz (count 509 to 517), on band 9 instead of 8 with the same in the last step at 155.52 MHz, on band 7 instead of 8 with one extra pulse in the first step at 155.52 MHz (511 to 507), and on band 6 instead of 7 with the same in the last step at 156.25 MHz (see Results).

### Gap detector

The gap detector (`rtl/gap_detector.sv`) counts both edges of `tap` since the last reference edge and flags a missing edge when the count reaches 7. Each reference edge advances a two-bit Gray count, which each half of the detector (rising and falling edges of `tap`) brings in through two flops of its own and restarts on. The two halves therefore restart on neighbouring tap edges, and the count of both edges is quantised to one edge. It reaches 7 on the edge that brings that edge's own half to 4, so each half flags at 4 of its own edges and neither reads the other. One reference period holds four tap edges on target, so a normal period counts at most 5 up to 25% fast and at most 6 up to 50% fast. Two periods hold eight, so a missing edge is flagged as long as the oscillator is less than 12.5% slow. The search cases stay within 8% of target (`tank_slow` at 0.92, and 551 of 512 in the first window of `fast_fb_155`).

Each half's flag is a level of its own. It rises at the first gap after a window opens and holds until the next window opens, which the half sees through two more flops of its own, so any number of gaps re-runs the step. The first detector toggled a bit at each gap instead, and two gaps one present edge apart toggled it twice between two samples of the logic clock, which then read no change (R43). Both counts start saturated at 4, so only a restart by a reference edge can lead to a flag. Counts that started at zero flagged at every cold start at 155.52 MHz, because the Gray sample reset to 00 let the fourth tap edge after the oscillator started reach the flag (R45).

### Short-period detector

The short-period detector (`rtl/short_period_detector.sv`) counts the rising and the falling edges of `tap` in two three-bit Gray codes and samples both on every reference edge through two flops. The difference of two successive samples is the number of tap edges in that reference period, both kinds counted, and a period with 2 or fewer is short.

| Period | Tap edges, both kinds | Oscillator |
|---|---|---|
| normal | 4 on target, at least 3 | down to 25% slow |
| one of the two parts split by an extra edge | at most 2 | up to 25% fast |
| two periods across a missing edge | 8 on target | |

The two parts of a split period hold 4 or 5 edges together up to 25% fast, so one of them holds at most 2, whatever the phase and width of the extra pulse. The counts cross from the tap to the reference through two flops, and no path runs between the two edges of `tap`, which is what failed timing in the first gap detector. The difference is registered two periods after the period that it counts, so the adder has a whole period even when that period was short. The flag is armed at the first window, since before it the oscillator may not run and every period would look short, and it holds from the first short period after a window opens until the next window opens, as the gap flags do.

A filter of about 1.3 ns at the input of `tspc_ref` was the other way to keep an extra pulse out of the window (R44). It would pass a wider pulse, and it is an analog change. The re-run needs neither, and the PFD, the release flops and both detectors keep the raw reference, so the release is not delayed by a filter's width (R55).

### Reading the flags

The logic reads the two gap flags and the short-period flag through two flops each, at the end of the settle after the count. A fault in the last logic cycle of a window raised its flag at most 3.25 reference periods after the close in the runs (see Results), and the step decides seven logic cycles, 14 periods, after the close. A step whose counter timed out ignores the flags, because a stopped tap could not clear them when its window opened, and it ends on its count of zero, so a dead oscillator still ends in `cal_fail`. One re-run adds a step wait and a window, about 0.9 µs, and in the cases lock came 0.95 to 1.09 µs later than without the fault.

The flags are not read outside the search. In lock the loss detector catches a missing edge, and the lock qualifier reads neither detector. While `hold` stops the tap for the divider release, the short-period flag rises, and the next window clears it.

## Reference jitter

The lock flag's assertion, that lock never rises with a phase error over 20 ps, held in every run below up to 7 ps rms of independent reference edge jitter. The qualifier sees only `wide` and the counts, so lock rises on whichever comparison ends its window, and that comparison carries the edge's own jitter. The loop does not follow edge-to-edge jitter, so the error at the rise is close to one draw of it plus a residual of a few picoseconds (−0.7 and −2.2 ps in the cold starts without jitter). The rms at the rise is 1.0 to 1.1 times the jitter's at 155.52 MHz and 1.3 to 1.6 times at 156.25 MHz, where the same 16 seeds gave larger draws at the rise. At 5 ps, 20 ps is 3.2 times the rms of both references together, which about 1 rise in 700 would exceed.

| Jitter, rms | Runs | Error at the rise of lock, worst | rms | Rises over 20 ps |
|---|---|---|---|---|
| 3 ps | 32 | 7.2 ps | 4.0 ps | 0 |
| 5 ps | 32 | 12.1 ps | 6.2 ps | 0 |
| 7 ps | 32 | 17.2 ps | 8.4 ps | 0 |
| 10 ps | 32 | 24.9 ps | 11.8 ps | 2 |
| 15 ps | 32 | 37.7 ps | 17.6 ps | 9 |
| 20 ps | 32 | 50.5 ps | 23.3 ps | 12 |
| 30 ps | 32 | 76.7 ps | 34.7 ps | 17 |

Each level is 16 cold starts at each reference with seeds 1 to 16 (`python3 -m menflat.logic --out DIR jitter --level 3 --level 5 --level 7 --level 10 --level 15 --level 20 --level 30 --seeds 16` at commit b97e159, one thread, 4.7 minutes). The same seeds serve every level, so the levels scale one set of deviates, and the worst error grows in proportion. Every run ended on the band of the search, with lock and with no step re-run, so neither detector flagged falsely at 30 ps. The cases `jitter_3ps_155`, `jitter_3ps_156`, `jitter_30ps_155` and `jitter_30ps_156` pass. The two 30 ps cases were listed misses until the search moved to 128 logic cycles after enable, which moved the comparison on which lock rises to other draws of their seeds.

## Model

Each block of the analog top is a module in `model/`, with its parameters read by the package `menflat_params`.

| Module | Behaviour |
|---|---|
| `supplies` | the bias is ready `bias_start` after `en_bias`; the regulators give `vreg` `ldo_start` after the later of `en_ldo` and the bias |
| `tail_current` | the tail's share of its settled current: `tail_share` against the time since `en_bias` while `clamp` is high, then a relaxation to 1 with `tail_tau`, updated every 20 ns |
| `oscillator` | steps by events: at every change of `running`, band, tune, the tail's share or `offset` it integrates phase to that moment with the old frequency from the `tank_hz` table (16 codes, tune 0 to 1.2 V, linear between points) plus `tail_shift` at the tail's share, and schedules the next toggle of the divide-by-4 clock, two cycles on, with the new one; a bench may ramp its `offset` to stand for a change of temperature |
| `dividers` | count the divide-by-4 clock to `fb` and `tap` after `fb_delay` and `tap_delay`, `fb2` on the falling edge of `fb`; `hold` sets the state just after a rising `fb` edge |
| `pfd` | tristate detector whose flops keep their state for as long as an edge is missing; both pulses end `pfd_reset` after the second edge; `wide` samples the pulses `wide_threshold` after the first edge |
| `pump` | up and down currents from the `icp_up` and `icp_dn` tables at the present tune and trim, zero with `en` low or `clamp` high, updated every 100 ps while a pulse runs; the sink recovers as 1 − exp(−3t/`cp_enable`) after `en` rises |
| `loop_filter` | exact solution for a constant current between events: the charge on C1 and C2 ramps, and the voltage across R settles with τ = R·C1·C2/(C1 + C2); both capacitors return to `vreg`; `clamp` ties tune to `vclamp`; tune is updated at every change of current and every 100 ps |

The oscillator is exact for a tune that is constant between updates, so how often tune is updated sets both its accuracy and the model's event rate. The filter updates tune at every change of pump current and otherwise every 100 ps, and the pump steps its current every 100 ps while a pulse runs. With the loop closed that gives up to 10 reschedules a nanosecond beside the 2.5 edges of the divide-by-4 clock. A tune held for 100 ps lags the exact one by half a step on average, which costs 0.06° of phase at the 3.2 MHz crossover. During the search `clamp` holds tune still, and only the edges are left. Before, the oscillator, the filter and the pump all stepped every 10 ps.

The bench `model/menflat_tb.sv` asserts that the band and trim codes never change while `lock` or `lor` is high or while the bench holds the reference off, and that `lock` never rises with a phase error over 20 ps. The regulators' supply rejection is not modelled.

The parameter file has a comment header and one `NAME I J VALUE` entry a line in SI units. `model/params_nominal.txt` is typed from the architecture's design values (Kvco 200 MHz/V over 0 to 1.2 V, band 0 at 5.29 GHz and 40 MHz a band at 0.6 V, Icp 336 to 566 µA, R 8.4 kΩ, C1 28 pF, C2 1.4 pF, reset delay 150 ps, `wide` threshold 0.5 ns, `vclamp` 0.6 V, `vreg` 1.0 V). Values that the architecture does not give are taken from the block notes at typical (`fb_delay` 0.754 ns from the divider note, `cp_enable` 51 ns from the pump note), estimated (`tap_delay` 0.68 ns, one TSPC stage ahead of `fb`), or set so that both starts fit the sequencer's wait (0.5 µs each). Its tail is settled from `en_bias`, so the cases count the settled tank, with the shift of −77 GHz/A on a 4.25 mA tail and the filter's time constant of about 2.5 µs for the tables that the model bench fits at each corner. The pump currents fall to zero at the rail where the source or the sink has no headroom.

## Running

`make logic` runs every case in `tests/cases/` and the reset test, with run folders under `build/run/logic`. `signoff sim signoff/menflat.toml logic` runs the sign-off bench `logic`, which prints `failures`, `known_misses`, `cases` and `unknown_outputs`. Each case is a small file of `NAME = VALUE` settings that the bench passes to the testbench as plusargs, with the checks it expects, and an unknown setting stops the bench. A case's `trim` setting is written as an override, in the same way as the model's `trim` option below. A case that fails stays in and is listed as missed. A case whose failure is understood and accepted carries `known_miss` with the reason. The bench still runs its checks and prints each failed one as a miss, lists the case under known misses and counts it in `known_misses`, not in `failures`. A listed case that passes, or that cannot run, counts as a failure, so the list cannot go stale.

The cases run side by side on a pool of threads, one for each core slot (`MENFLAT_CORES`), or `MENFLAT_WORKERS` threads when that is set. Each `vvp` waits for a slot of its own, and the bench prints every case in file order once it has finished. These settings disturb the reference and check what the search and the lock flag make of it:

| Setting | Meaning |
|---|---|
| `drop_at_us` | drop the first reference edge at or after this time, with no shift of the edges after it |
| `drop_window` | count `drop_at_us` from the opening of this search window instead of from time zero (1 to 4 for the steps, 5 for the final count) |
| `drop_count`, `drop_stride` | drop this many edges (1), each this many periods after the one before (1); 2 and 2 drop edges k and k + 2 |
| `extra_at_us`, `extra_window` | add one extra pulse after the first edge at or after this time, counted as for a drop |
| `extra_phase`, `extra_width_ns` | the extra pulse rises this fraction of a period after that edge (0.75) and lasts this long (0.3 ns) |
| `jitter_ps`, `jitter_seed` | move every reference edge by its own normal deviate of this rms, from this seed (1) |
| `expect_step_reruns` | the number of search windows that repeat the step before them |
| `expect_gaps_before_window`, `expect_shorts_before_window` | the number of gap and short-period flags raised before the first search window |
| `max_lock_rise_us` | the limit on the last rise of lock after `enable`, for cases whose phase error never settles within 20 ps |
| `known_miss` | the reason why the case is expected to fail |

When the extra pulse would rise in the high half of the reference, the regular pulse ends halfway to it, so that the pulse adds exactly one rising edge at every phase. The testbench logs every dropped edge, extra pulse and rise of a detector's flag, and the bench checks that the case's drops and pulse took place.

The testbench logs each opening of the tap window with the band, the bit under test and the final-count flag. A window re-runs a step when its bit and flag equal those of the window before it. A retried search starts again at bit 3, so it does not count. To run `fb` fast with no edge missing, a case shifts the tank (`tank_shift_code`, `tank_shift_hz`). With band 15 at 32·fref + 2%, every window with the loop open sees `fb` at least 2% fast.

The model bench calls `menflat.logic.run_model(params, scenario, folder, **options)`, or from the command line:

```
python3 -m menflat.logic --out build/run/cold model cold_start --option fref_hz=155.52e6
python3 -m menflat.logic --out build/run/relock model relock --option return_phase=0.5 --option loss_us=2
python3 -m menflat.logic --out build/run/step model phase_step --option band=8 --option step_s=1e-9 --option cycles=40
python3 -m menflat.logic --out build/run/jitter jitter --level 3 --level 30 --seeds 16
```

The `jitter` command runs a cold start at each level of reference jitter, each reference (`--fref`, both by default) and each seed from 1, and prints the phase error at each rise of lock and, for each level, the worst and rms error at the rise, the rises over 20 ps and the runs that ended off band or without lock.

| Scenario | Options | Returns |
|---|---|---|
| `cold_start` | `fref_hz`, `trim`, `stop_us` (14) | `cold_start_us`, `band`, `cal_fail`, `trim` |
| `relock` | `fref_hz`, `return_phase`, `loss_us` (2), `after_lock_us` (1), `trim`, `stop_us` (16) | `relock_us`, `codes_changed`, `lor_detect_periods`, `trim` |
| `phase_step` | `fref_hz`, `band`, `trim`, `step_s`, `cycles` (120), `after_lock_us` (1) | `errors`, the phase error at each reference edge after the step (s, positive when `fb` is late) |

Cold start and relock are timed to the point after which `lock` stays high and the phase error stays within 20 ps of its mean over the last 16 comparisons. The phase step starts from a cold start on the forced band, so the loop finds its own tune, and a `tune` option is not used.

Without a `trim` option the pump runs at code 1, as in the part. A `trim` option is written to `icp_trim` with `trim_override_en` before `enable`, so the run uses that code whatever band is found. The returned `trim` is the code on the pins at the end of the run.

Any compile error, model error, failed assertion, missing figure or run that stops short raises `LogicError`.

## Results

These are runs of the sign-off bench `logic` on the model with the nominal design values, in the clean-clone CI of commit 13bcad5 (run folders `build/signoff/menflat/spec/logic/typical/CASE`). The bench printed failures 0, known misses 0, cases 83 and unknown outputs 0, in 37.1 minutes of wall time, most of it waiting for core slots, and 7.2 minutes of Icarus CPU time. Every case runs at the pump's reset trim code 1 unless the case forces one.

| Case | What it shows | Result |
|---|---|---|
| `cold_start_155` | search at 155.52 MHz | band 8, counts within 0.80 of 16 f/fref, no step re-run, lock 7.55 µs after enable |
| `cold_start_156` | search at 156.25 MHz | band 7, counts within 0.31, no step re-run, lock 7.40 µs |
| `band_override` | band 9 forced, search skipped | band 9 only, locks |
| `tank_slow` | oscillator at 0.92 (R8) | code 0, `cal_fail` within 8 µs, pump off |
| `band15_high` | band 15 at 32·fref + 40 MHz (R8) | band 15, lock 7.70 µs |
| `band0_high` | band 0 at 32·fref + 20 MHz (R8) | band 1 (20 MHz low, within one count of the threshold), lock 7.43 µs |
| `band0_near` | band 0 at 32·fref + 10 MHz (R8) | band 0, lock 7.43 µs |
| `gap_in_search` | 2 µs gap in the first step (R7) | the step runs again, loss-free band 8, locks |
| `missing_edge_first_155`, `missing_edge_first_156` | one reference edge dropped 0.4 µs into the first window (R31, R42) | one step re-run, band 8 and 7, lock 8.40 and 8.49 µs |
| `missing_edge_last_155`, `missing_edge_last_156` | the same in the last search window (R31, R42) | one step re-run, band 8 and 7, lock 8.40 and 8.37 µs |
| `missing_edge_recount_155`, `missing_edge_recount_156` | the same in the final count (R31, R42) | one re-run of the count, band 8 and 7, lock 8.40 and 8.37 µs |
| `fast_fb_155`, `fast_fb_156` | band 15 at 32·fref + 2%, no edge missing (R42) | no step re-run, first window counts 551, band 15 counts 522 and `cal_fail` rises (R8), no lock |
| `pump_off` | band 8 at 39 MHz off, pump held off (R6) | lock never rises |
| `loss_in_lock` | 2 µs loss in lock (R10, S1, R26) | pump open 1.53 periods after the missing edge, codes held, first `fb` 0.55 ns after one period, release on the first and pump on the second returning edge, relock 0.965 µs |
| `override_unreachable` | band 0 forced far above target (R7) | no lock, `cal_fail` after the retry, pump off |
| `registers` | reset values, writes, read-only status, the trim code in lock | no register errors |
| `band15_high_trim0` | band 15 at 32·fref + 40 MHz with trim 0 forced (R8, R24) | band 15, lock 7.70 µs |
| `loss_in_lock_trim0`, `loss_in_lock_trim3` | the loss case at both trim ends, forced (R10, R24) | relock 0.965 µs at both |
| `drift_up`, `drift_down` | tank moved ±40 MHz after lock (S2, test value) | band held, lock stays, tune 0.43 and 0.83 V |
| `trim_rule_high` | pump trim at 155.52 MHz, 2 µs loss in lock (S3) | band 8, trim stays 1, no code change through the loss, relock 0.965 µs |
| `trim_rule_low` | pump trim at 156.25 MHz, 2 µs loss in lock (S3) | band 7, trim stays 1, no code change through the loss, relock 0.967 µs |
| `trim_rule_retry` | pump trim through a retry, pump held off (S3) | trim stays 1 through both searches and `cal_fail` |
| `trim_override` | trim 0 forced at 155.52 MHz | trim 0 on band 8, locks |
| `missing_pair_first_155_1` to `_4`, `missing_pair_first_156_1` to `_4` | edges k and k + 2 dropped 0.086, 0.252, 0.550 and 0.715 µs into the first window (R43) | one step re-run, band 8 and 7, lock 8.410 and 8.371 µs |
| `missing_pair_last_155_1` to `_4`, `missing_pair_last_156_1` to `_4` | the same in the last window (R43) | one step re-run, band 8 and 7, lock 8.410 and 8.371 µs |
| `missing_pair_recount_155_1` to `_4`, `missing_pair_recount_156_1` to `_4` | the same in the final count (R43) | one re-run of the count, band 8 and 7, lock 8.410 and 8.371 µs |
| `extra_pulse_first_155_*`, `extra_pulse_first_156_*` | one extra pulse of 300 or 1000 ps at a quarter, a half or three quarters of a period, 0.4 µs into the first window (R44, R55) | one step re-run, band 8 and 7, lock 8.391 and 8.352 µs |
| `extra_pulse_last_155_*`, `extra_pulse_last_156_*` | the same in the last window (R44, R55) | one step re-run, band 8 and 7, lock 8.391 and 8.352 µs |
| `early_gap_155`, `early_gap_156` | cold start (R45) | no gap or short-period flag before the first window, no step re-run, band 8 and 7, lock 7.55 and 7.40 µs |
| `jitter_3ps_155`, `jitter_3ps_156` | 3 ps rms of reference jitter, seed 7 (R46) | band 8 and 7, no step re-run, lock rose with +0.6 and −3.4 ps of error, lock 7.55 and 7.40 µs |
| `jitter_30ps_155`, `jitter_30ps_156` | 30 ps rms of reference jitter, seed 7 (R46) | lock rose with +12.2 and −13.9 ps of error, on band 8 and 7 with no step re-run, and stayed up from 7.55 and 7.41 µs |

The six missing-edge cases run on the RTL before the gap detector (commit b7ad7b4, with this bench) all locked with no step re-run. `missing_edge_last_155` ended on band 9 and `missing_edge_first_156` on band 8, one band off, and the other four ended on the right band because the extra four counts did not cross the threshold (run folders `build/oldrtl_run/CASE`).

The 48 pair and pulse cases were also run on the RTL of commit b3eb98b, before the latched flags and the short-period detector, with this bench and testbench (`python3 -m menflat.logic --case ...` with two threads, on a copy of the tree). None of them re-ran a step. Eight ended one band off with no flag (`missing_pair_first_156_*` on band 8, `missing_pair_last_155_*` on band 9), and so did twelve pulse cases (`extra_pulse_first_155_*` on band 7, `extra_pulse_last_156_*` on band 6). The same settings were swept more widely outside the bench on both RTLs.

| Sweep | Runs | RTL of b3eb98b | This RTL |
|---|---|---|---|
| edges k and k + 2 dropped at 24 positions from 0.02 to 0.78 µs into the first window, the last window and the final count, both references | 144 | 64 with no re-run, 19 of them one band off (10 of 24 positions in the first step at 156.25 MHz) | every step re-run, right band |
| one extra pulse of 300 or 1000 ps at a quarter, a half and three quarters of a period, at 8 positions from 0.03 to 0.71 µs into the first and the last window, both references | 192 | no re-run, 96 one band off | every step re-run, right band |
| one missing edge, a pair, or one extra pulse of 300 ps at a quarter or three quarters, on the first edge and the last three edges before the close of the last window, both references | 40 | not run | every step re-run, right band; flags at most 3.25 periods after the window closed, the next window 22 to 24 periods after it |
| the tank scaled to 0.80 and 1.20 at 155.52 MHz, with no fault or with one extra pulse of 300 ps at a quarter, a half and three quarters of a period at 4 positions in the first window | 26 | not run | no step re-run without the pulse, one with it |

With counts that started at zero in a copy of this RTL, `early_gap_155` saw a gap flag at 1.058 µs, about 13 ns after the regulators started, and failed, while `early_gap_156` saw none. Both cases pass with the saturated start.

A relock at each of 16 return phases (0 to 15/16 of a period, `menflat.model.time_figures` at commit bbe6930 with trim 1) takes 0.965 µs every time, with no code change and the pump open 1.53 periods after the missing edge. The divider release makes the restart independent of the return phase, and relock ends with the first clean lock window after the return.

The reset test (`model/reset_tb.sv`) asserts `reset_n` with every clock stopped, then releases it with the clocks running, and checks every output bit 22 times: none is X or Z.

`yosys -p "read_slang rtl/*.sv --top menflat_logic; synth -flatten -top menflat_logic"` synthesises the RTL at commit 78dc5ed with no latch, to 795 generic cells, 204 of them flops (yosys 0.69), against 710 and 173 at commit b3eb98b. The flow bench on the logic with the 128-cycle start wait meets timing with 0.735 ns of setup slack at slow and 0.097 ns of hold slack at fast (flow note, section Results).

The fault `tests/faults/keep_threshold.patch` clears a search bit only on a count of 506 or less. Under it, in the clean-clone CI of commit 13bcad5, the bench ended one band low in frequency in 68 cases (both cold starts, both `early_gap` cases, the four jitter cases, `band0_near`, `gap_in_search`, the six missing-edge cases, the 48 pair and pulse cases, `trim_override` and the three `trim_rule` cases) and printed 68 failures.

### Event-stepped oscillator against the 10 ps model

The same figures were taken from the model at commit b7ad7b4 (oscillator, filter and pump on a 10 ps step) and at commit bbe6930, with `model/params_nominal.txt` and trim 1. The time-domain figures come from `menflat.model.time_figures` and the lock row's readings from `menflat.model.phase_step_figures`, each called from Python in a copy of the tree. Both runs were made with the other benches of the machine sharing the core slots.

| Figure | 10 ps steps | Event steps |
|---|---|---|
| cold start at 155.52 MHz | 7.0216 µs | 7.0216 µs |
| relock, worst of 16 return phases | 0.9646 µs at phase 0.9375 | 0.9646 µs at phase 0.9375 |
| codes changed through a loss | 0 | 0 |
| loss detection | 1.530 periods | 1.530 periods |
| phase step of 320 ps, band 7 at 156.25 MHz, reading at 80, 100, 120 cycles | 5.067, 2.416, 1.147% | 5.060, 2.422, 1.156% |
| the same on band 8 at 155.52 MHz | 5.012, 2.382, 1.126% | 5.006, 2.388, 1.136% |
| largest difference of a phase error after the step | | 0.16 ps |

The tolerance taken is 0.5 ps on a phase error and 0.05 percentage points on a reading, and every figure is within it. The logic cases gave the same pass, band, tune, relock and release times with both models, with two exceptions. `band15_high` locked 0.10 µs sooner (7.18 against 7.28 µs), and the first `fb` edge of `loss_in_lock_trim3` came 0.68 against 0.67 ns after one period. The 10 ps model ran the 21 cases of commit b7ad7b4 (`python3 -m menflat.logic`, one thread, run folder `build/base_logic`), and the event-stepped one the same cases in the sign-off run above. The 10 ps model integrated a whole step at the instant its oscillator started, which put its phase up to 10 ps ahead, so the loops closed from phase errors about 10 ps apart, and `band15_high` locked sooner from that start. In lock the phase errors of the two models agree within 0.07 ps. After the return from a 2 µs loss the first errors differ by up to 3.8 ps, and the difference is gone by the end of the relock, whose time is the same.

| Icarus time | 10 ps steps | Event steps |
|---|---|---|
| cold start of 14 µs, CPU | 14.9 s | 1.46 s |
| relock run of 16 µs, CPU | 16.0 s | 1.64 s |
| logic bench, CPU of every run | 5.14 min (21 cases) | 0.59 min (29 cases) |
| logic bench, wall | 6.12 min (one thread) | 0.38 min (two threads) |
| time and phase-step figures (19 runs in turn), CPU | 294 s | 32 s |
| the same, wall | 409 s | 414 s |

Icarus runs one thread, so its CPU time is its wall time on a free core. The wall times include waits for core slots, which the other work on the machine held, and the event-stepped figures spent most of their wall time waiting.

## Known limits

- Lock after 64 reference cycles, the rule that the design review replaced, passed the nine cases that were run with it on copies (both cold starts, `band15_high`, `band0_high`, `gap_in_search`, `pump_off`, `loss_in_lock`, `band15_high_trim0`, `loss_in_lock_trim0`), with at most 14 ps at the rise of lock in the first seven. The 128-cycle rule rests on the review's own cases, which the model with fitted parameters must show.
- The logic cases show the trim rule on the nominal tank only, at bands 7 and 8. That band 8 marks a fast part comes from the schematic trim runs of the model note (section Trim and temperature runs), and at the crossings of passives against transistors the band moves by several codes, so a part there can take the other code.
- The model has no supply rejection, no mismatch between the up and down currents beyond its tables and no leakage of the PFD's dynamic nodes during a loss.
- The gap detector misses an edge when the oscillator runs more than 12.5% slow, and it would flag falsely above 50% fast. The short-period detector would flag falsely more than 25% slow and may miss an extra edge more than 25% fast. The fault cases run on the nominal tank only.
- The cases add one extra pulse at a time. A second extra edge within two periods of the first could leave the short-period detector's adder less than a period to settle.
- A missing edge outside the search is left to the loss detector. No case puts an extra edge outside the search or a missing edge while `hold` stops the tap.
- The lock flag's 20 ps assertion holds for reference jitter up to 5 ps rms (see Reference jitter).
- The clocks `ref2`, `ref`, `tap`, `fb` and `fb2` are asynchronous groups in the flow (see the flow note), `wide` and the loss flag are asynchronous inputs, and the flag also clears the lock flop asynchronously.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Every search count was even, and a band 20 MHz short was kept at 156.25 MHz | Both halves of the tap counter used the rising-edge synchroniser, so their windows ended on the same tap period and the sum resolved two counts (19.4 MHz) | The falling-edge half has its own two flops on the falling edge |
| `hold` pulsed for zero time at the second returning edge in simulation | `hold` was decoded from the release state and the loss flag, which changed on the same edge: a real hazard on a divider reset | `hold` comes from flops that never change together with the flag: the release flop falls only on the third edge |
| `band0_high` expected band 0 and got band 1 | With band 0 at +20 MHz, band 1 sits 20 MHz low and counts 509.9, within one count of the threshold | The case accepts band 0 or 1, and `band0_near` (+10 MHz) shows the final count on code 0 |
| At the lowest pump current, relock took 1.85 µs against 1.5 µs: the first clean window counted 129 `fb` edges | The window toggle reaches the counter about 0.1 ns after a reference edge. `fb` crossed that instant while the phase settled, so the window ended one `fb` edge later than it began | The feedback counter counts the falling edges of `fb`, half a period from the toggle; relock is 0.965 µs at trims 0, 1 and 3, and the cold starts at 156.25 MHz and with band 0 at +20 MHz lock about 0.9 µs sooner |
| In the clean-clone CI run of 46da861 the bench ran 23 cases and counted 2 failures, `isf_noise_plot` and `isf_noise_plot_short`, while the 21 logic cases passed | The oscillator-noise tests had put two ngspice tables directly in `tests/cases/`, and the bench takes every `tests/cases/*.txt` as a case | The tables moved to `tests/cases/isf/`, and other tests keep their inputs in subfolders. `signoff sim signoff/menflat.toml logic --corner typical` after the move gave failures 0, cases 21, unknown outputs 0 in 7.0 minutes |
| Every case failed with `vvp` unable to open its program when `--out` was a relative path (as in `make logic`) | `vvp` runs in the case's folder and was given the program's path relative to the project | The runner gives `vvp` the program's absolute path |
| Icarus rejected the table lookup | Icarus 13 does not pass unpacked arrays to functions | The lookup reads the package's tables by index |
| One missing reference edge in the last step at 155.52 MHz turned a count of 507 on band 9 into 511, and the part locked on band 9 at tune 0.833 V with no flag (R31) | A window counts logic cycles of `ref2`, and a missing edge stretches one cycle by a reference period, which the loss detector on `fb2` cannot see | The gap detector on the tap flags the edge and the step runs again, see Missing and extra reference edges |
| In the first gap detector a normal reference period counted 6 tap edges (`cold_start_156`, `band0_near`, `fast_fb_155`), one short of the flag | Both halves restarted from one synchroniser on the rising edge, so a reference edge just after a rising tap edge moved both restarts a whole tap period later | Each half has its own two flops, so the restarts differ by at most one edge. A monitor of the count on a copy of the testbench then read at most 5 in every case without a missing edge, and 8 at every missing edge |
| Two reference edges missing one present edge apart in a search step went unseen, and the search ended one band off with no flag in 19 of 144 positions (R43) | Each half of the gap detector toggled a bit at each gap. The two gaps toggled it twice within 12.8 ns while the missing edges stretched the logic clock, so both toggles fell between two samples | Each half's flag is a level that holds from the first gap after a window opens until the next window opens |
| One extra reference pulse in a search step ended the window a period early, 4 counts low, and the search ended one band off with no flag in 96 of 192 runs (R44) | An extra edge shortens a logic cycle of `ref2`, and neither the loss detector nor the gap detector sees it | The short-period detector counts both edges of the tap per reference period from Gray samples taken on the reference, and a short period re-runs the step |
| The gap detector flagged at every cold start at 155.52 MHz, 13 ns after the regulators started, and only START's clear of the lost bit about 0.2 µs later masked it (R45) | The counts reset to zero and the Gray sample to 00, so the fourth tap edge after the oscillator started reached the flag | The counts start saturated at 4, and only a restart by a reference edge leads to a flag |
| With 30 ps of reference jitter, lock rose with 35.4 and 33.5 ps of error, and the cases' lock time came out as 13.95 µs (R46) | The comparison on which lock rises carries its edge's jitter, and a settling time that waits for the error to stay within 20 ps never ends | The note states the jitter for which the assertion holds, the 30 ps cases are known misses, and cases with jitter read the lock time from the flag (`max_lock_rise_us`) |
| The flow missed setup by 0.197 ns at the slow corner on the gap detector | The flag compared the sum of both halves, so the falling half's count reached the rising half's toggle within half a tap period (1.6 ns), less the skew between the two clock edges | Each half flags at 4 of its own edges, which is the same edge as a sum of 7, and the paths between the two edges of `tap` are gone |
