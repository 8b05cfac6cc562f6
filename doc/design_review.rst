Design review
=============

The plan was reviewed before design work by reading it against the specification and working each case by hand; no
circuit was simulated for the review. Each finding below names the failing case, its severity, the fix taken into the
design, and the test or run that covers it. "Now" marks a test or run that exists in this repository, "later" one
that comes with a part not yet built (those parts stand in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the fabric and feedback dividers on the raw 1.2 V rail, a delay sensitivity of 1.2 to 1.7% per 10 mV
       over 130 ps of fabric path and 217 ps of feedback path gives 3.3 to 4.5 ps pk-pk of supply jitter at the slow
       corner, over the 3 ps limit before any regulator term.
     - fatal
     - fabbuf and tspc1 to tspc4 run on a second regulator (vclk, 1.0 V). Only fabdrv, a level-up stage of at most
       60 ps at slow, stays on 1.2 V. Supply jitter is budgeted as S·ΔV·|d_fabric − H·d_feedback|.
     - Now: delay against supply of the loaded fabric and feedback paths at typical, slow and fast
       (``divider_supply``, divider note), and ``model.dj_ps`` swept from 1 to 50 MHz at every corner.
   * - R2
     - A regulator with 140 mV of headroom and 140 mV of dropout drops out at each trough of a 10 mV ripple at
       1.14 V. With the filter returned to vss the varactor bias is vreg − tune, so pushing equals Kvco and gives 10
       to 29 ps pk-pk.
     - fatal
     - Both filter capacitors and the parked varactors return to vreg, so pushing stays under 20 MHz/V. Dropout at
       most 70 mV at 6 mA at ss and 125 °C, PSRR of 30 dB or more from 1 to 50 MHz at 1.135 V, vref RC filtered.
     - Now: regulator dropout and rejection at 1.14 V with 6 mA at every corner and crossing (regulator note);
       oscillator pushing on all 16 bands (``vco_pushing``, oscillator note), still over 20 MHz/V and listed.
   * - R3
     - Logic on ref/2 (77.76 MHz) can't count the ÷16 tap (311 MHz) or fb (155.5 MHz); a synchronised tap aliases, the
       search rejects every bit and lock never flags.
     - fatal
     - Tap and feedback counters in their own clock domains, windows opened and closed by toggles through two flops,
       a synchronised done toggle, asynchronous clock groups in the flow.
     - Now: logic bench cases ``cold_start_155`` and ``cold_start_156`` with the counts checked against the tank
       table; bench ``flow``, which routes the logic through the stock OpenROAD flow with the tap clock timed at
       3.2 ns in its own asynchronous group and reports its slack at slow and fast (flow note).
   * - R4
     - One count of the ÷32 or ÷16 clock is 19.4 MHz, so the chosen band can land 39 MHz low or 21 MHz high and lock
       sits at tune 0.49 to 0.79 V, where the varactor slope falls to 0.69 of its 0.6 V value. With a 1.25 band
       ratio and 1.25 trim steps no trim fits 3.5 to 6.5 MHz.
     - serious
     - Count both edges of the ÷16 tap (9.7 MHz a count, threshold 510 of 512), trim steps of 1.19 (336, 400, 476,
       566 µA), Kvco ratio at most 1.10 and Kvco from 0.45 to 0.8 V at least 0.85 of its 0.6 V value as design
       targets.
     - Now: tuning bench with Kvco at 0.45, 0.6 and 0.8 V for every band (``make bench``, bench ``tuning`` at every
       corner), Kvco ratio at tune 0.6 V on the drawn bank (bench ``bank`` of ``signoff/bank.toml`` at every
       corner), and model bandwidth at every band's calibrated lock point for both references (bench ``model``,
       ``make trim`` for every process and temperature). The tuning bench simulates the extracted bank.
   * - R5
     - At the slow corner and tune 0.9 V the up source and its switch share 0.24 V, so no cascode fits and a single
       source must hold 2.5% over 0.6 V of swing.
     - serious
     - Replica-biased pump with an amplifier servoing the sink to a replica held at tune, sources with Vdsat of
       120 mV or less at the top trim at ss and 125 °C.
     - Now: bench ``pump`` with 10 mismatch samples at every corner (``pump.mismatch_pct``, up and down currents
       against tune 0.3 to 0.9 V in 50 mV steps at every trim, pump note).
   * - R6
     - Lock from equal counts over 32 cycles can't see a 39 MHz error, so lock asserts with the pump off, and a
       railed loop that slips every 872 cycles reads locked.
     - serious
     - Lock after 64 consecutive cycles without an up or dn pulse wider than 0.5 ns (``wide``, sampled through real
       delay cells in the PFD) and with equal counts. Lock drops at the first wide pulse.
     - Now: ``pfd_wide`` at every corner and crossing (PFD note), logic bench case ``pump_off`` (lock stays low),
       and the model's assertion that lock never rises over 20 ps.
   * - R7
     - A 2 µs reference loss during the MSB window stops the logic clock with the window open while the tap counter
       runs on, so bit 3 is kept, the search ends 140 MHz short and nothing recovers.
     - fatal
     - A loss during a search step repeats the step. Without lock 512 reference cycles after the loop closes, the
       search runs once more, then cal_fail is set.
     - Now: logic bench cases ``gap_in_search`` and ``override_unreachable``.
   * - R8
     - The search never counts code 0, so a part whose top band is 110 MHz slow returns code 0, rails, and raises
       neither lock nor cal_fail.
     - serious
     - Count the final code once more; fail on code 0 with a count of 506 or less or on code 15 with 518 or more,
       leaving the loop open.
     - Now: logic bench cases ``tank_slow``, ``band15_high``, ``band15_high_trim0``, ``band0_high`` and
       ``band0_near``.
   * - R9
     - The slow pole (zero at 0.68 MHz) leaves 9 to 10% of a step after 80 cycles at the lowest loop gain, and the
       pump's static offset adds 7.5 ps, 12 to 17% in all against the 10% lock row.
     - serious
     - The settling run lasts 120 reference cycles from a phase error of 300 ps or more, and the two-run form is
       used where a corner would pass 30 minutes. The whole transistor run at typical starts from the divider
       release instead and lasts 80 cycles (R39).
     - Now: bench ``loop`` (``loop.lock_error_pct`` from the whole run of 80 cycles at typical and the settling runs
       of 120 cycles at slow and fast) with its wall times (loop note), and the model's phase step of 320 ps at each corner's trimmed gain,
       read at 80, 100 and 120 cycles and printed by bench ``model`` (model note; by hand on the fits of one CI run,
       at most 5.1% after 80 cycles and 1.9% after 120, with no pump mismatch in the model).
   * - R10
     - The reference returns at a random phase up to 6.4 ns, so settling takes 1.1 to 1.2 µs plus 0.41 µs of lock
       detection, over 1.5 µs; tune rails through R during the loss, outside a fit over 0.3 to 0.9 V.
     - serious
     - Hold tspc2 to tspc4 in reset during a loss and release them on the first returning reference edge, qualify
       lock while settling, fit pump current and Kvco over 0 to 1.2 V.
     - Now: model relock over 16 return phases at every corner (``model.relock_us``), logic bench case
       ``loss_in_lock`` at three trim codes, and ``divider_chain`` (fb high while held, first rising fb one
       feedback period after release).

Cases from a second reading
---------------------------

Three more cases were found by reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - After a reference loss the PFD keeps dn set. The first returning edge clears it and releases the dividers,
       and fb then rises within 0.8 ns of each reference edge, so the pump sinks for most of every cycle while fb is
       late. The loop slips a whole period and settles from 6.4 ns, not 0.8 ns.
     - serious
     - The divider release must leave the next fb edge about one reference period after the releasing edge, for
       example by presetting tspc2 to tspc4 to the state just after a rising fb edge, and the model must keep the
       PFD's stored state.
     - Now: fb is taken from qb of tspc4, whose reset state is the one just after a rising fb edge
       (``divider_chain``); the model keeps the PFD state across a loss (logic bench ``loss_in_lock``, first fb
       0.48 to 0.67 ns after one period), and ``make relock``, the transistor relock run by hand (loop note, section
       Divider release on transistors). Its first error still exceeds one ÷4 period, listed as
       ``relock_first_error``.
   * - S2
     - A band chosen at −40 °C, accepted at a count 29 MHz low, locks near 0.75 V and leaves about 31 MHz of range to
       0.9 V. A tank drift of more than 38 ppm/°C over 165 °C then runs tune out of range, and no new search is
       defined for a locked loop.
     - serious
     - Calibrate at each temperature limit and hold that band to the other limit, with temperature-tracking vclamp
       or wider bands if tune leaves 0.3 to 0.9 V.
     - Now: ``make trim`` calibrates at each temperature end and locks at the other on the model fitted at the
       typical, slow and fast process (model note), and logic bench cases ``drift_up`` and ``drift_down``.
   * - S3
     - The bandwidth rows pick the best trim for each corner separately, but a part has one process and one trim
       value while its temperature moves, and nothing readable tells which code to write.
     - serious
     - Check bandwidth with one trim code per process corner at −40, 27 and 125 °C, and define how a part finds its
       code (for example a second clamp voltage and a readable count that give Kvco).
     - Now: ``make trim``, bandwidth with one trim code per process at −40, 27 and 125 °C on the present cells, and
       the rule that every part keeps the reset code 1, which holds 4.85 to 5.95 MHz over the three processes and
       temperatures (model note).

Review of the first closed loop
-------------------------------

The first loop was read with its netlists, notes, lock transient and sign-off figures, its measurement code was fed
synthetic waveforms, and three short runs were made on its cells: the clock paths under 10 mV of supply ripple, the
PFD from each start state, and the references against supply. A review of the changed plan then worked its cases by
hand and with a linear phase-domain loop, and a phase-noise estimate of the first oscillator added R27.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - ``vref`` was a divider of the supply and the regulators followed the supply, so vreg spanned 0.909 to 1.031 V
       and vclk sat at 0.93 to 0.95 V at 1.14 V. At slow, tspc1 on vclk divided by 3. The slow-corner misses of
       ``divider_range``, ``lock`` and ``lock_count`` came from the vclk chain, not from the CML divider.
     - fatal
     - A bandgap on pnpMPA gives ``vref`` and ``vclamp``, and the regulators hold vreg and vclk from it. fabbuf and
       tspc1 to tspc4 divide the top band at the lowest vclk.
     - Bench ``bias_op`` at every corner and crossing from 1.14 to 1.26 V and ``ldo_dc`` at every corner and
       crossing (bias and regulator notes). Sign-off bench ``tuning`` (``tuning.divide_errors``) at every
       corner.
   * - R12
     - 10 mV on the 1.2 V rail put 2.0 to 5.0 mV on vclk from 1 to 50 MHz (the feed-forward injection over-cancelled)
       and moved the fabric path by 1.8 to 7.0 ps pk-pk.
     - fatal
     - Rejection of 30 dB or more on vreg from 1 to 5 MHz and 32 dB on vclk from 1 to 50 MHz, with MOS capacitance
       on the output and no cancellation that rests on gds/gm.
     - Regulator benches ``ldo_psrr`` and ``ldo_ripple`` at every corner and crossing (regulator note).
       ``model.dj_ps`` swept from 1 to 50 MHz at every corner (bench ``model``).
   * - R13
     - Started with dn set, the dynamic PFD at fast never recovered and sank 2.46 pC a cycle. The loop decks hid
       this with ``.ic``.
     - serious
     - The PFD reaches its steady pulses by the second reference edge from every start state, and no loop deck sets
       ``.ic`` on it.
     - PFD start-state bench ``pfd_start`` (``make pfd-start``) at every corner and crossing (PFD note). No
       loop deck sets ``.ic`` on the PFD (bench ``loop``).
   * - R14
     - The oscillator swung 0.28 to 0.30 V a side with a start-up margin of 2.07 at slow, because the bank's park
       resistors lowered the tank's Q on purpose.
     - serious
     - Start-up margin of 3 or more at every corner and crossing, the swing set by the tail current.
     - ``vco_startup`` at every corner and crossing (start-up margin, swing, drain peak) and ``cmldiv_range``
       (sensitivity against swing), oscillator and divider notes.
   * - R15
     - fabbuf stopped at the slow process and −40 °C on a 1.0 V vclk.
     - serious
     - As R11, fabbuf and tspc1 divide at every crossing at the lowest vclk.
     - ``divider_chain`` at every corner and crossing with vreg and vclk at 0.96 V (``make crossings``, divider note).
   * - R16
     - With no ripple, the clk_fab delay alternated 580.2 and 583.6 ps at the ÷8 rate, a 3.4 ps pattern.
     - serious
     - The fabric tap is isolated from the feedback divider, so the pattern stays under 0.3 ps.
     - ``divider_pattern`` at every corner (clk_fab period pattern), and the pattern as a term of ``model.dj_ps``.
   * - R17
     - The 120-cycle transistor loop took 47 to 52 minutes a corner, too long for every corner in CI.
     - serious
     - At slow and fast a settling run on a fitted phase-domain oscillator and divider, and 13 transistor cycles
       with a phase step.
     - Bench ``loop`` at slow and fast in two runs, each figure naming its run and each run printing its wall
       time (loop note). CI's wall time in the README.
   * - R18
     - The measurement code passed failures: a stalled divider, a flipped initial sign, a 40 ps start, a 100 nV
       correction, a ringing tank, a negative Kvco, ``.ic`` on a missing node and a stale or short table.
     - serious
     - Each case is an error or a failing figure.
     - A unit test for each case in ``tests/test_measure.py`` and ``tests/test_figures.py`` (loop note lists them).
   * - R19
     - A pending row covers every corner, so rows listed for slow hid any regression at typical and fast.
     - serious
     - Mend slow so that ``divider_range``, ``lock`` and ``lock_count`` leave the pending list.
     - CI's ``signoff run``: ``divider_range``, ``lock`` and ``lock_count`` have left ``signoff/pending``.
   * - R20
     - Kvco sagged at the ends of tune, to 0.27 to 0.37 of its 0.6 V slope from 0.8 to 0.9 V at slow, so a band
       locked near 0.8 V had a third of the expected loop gain.
     - serious
     - Kvco from 0.45 to 0.8 V at 0.85 or more of its 0.6 V value at every corner, helped by the fixed vreg.
     - Sign-off bench ``tuning`` at every corner prints Kvco at 0.45, 0.6 and 0.8 V for every band;
       ``vco_tuning`` with vreg at 1.0 V (bank note). Still short at 0.45 V, listed as ``kvco_linearity``.
   * - R21
     - ``lock_typical`` is a transistor row, and a 10-cycle transistor run counted over its whole length includes
       the oscillator's start and the first fb edge after release.
     - serious
     - The whole transistor run stays at typical, 80 cycles from the divider release (R39). At slow and fast the
       transistor run lasts 13 cycles with the step after the third, counted over the last ten.
     - Bench ``loop``: the whole 80-cycle transistor run at typical, and at slow and fast a 13-cycle transistor
       run with the step after the third cycle, counted over the last ten.
   * - R22
     - Kvco spans 2.2 times over the lock window at the slow process and −40 °C and 3.1 times at the fast process
       across temperature, against 1.85 for the whole bandwidth window, so one trim code per process can't fit.
     - serious
     - Flatten Kvco over tune and temperature, centre calibration on the varactor's edge, or set the trim at each
       calibration.
     - ``vco_temperature`` at typical (Kvco over tune and temperature, vco note, schematic bank before the layout), and ``make trim``: bandwidth
       with one trim code per process at −40, 27 and 125 °C (model note).
   * - R23
     - With 2 nF on the regulator's output and an amplifier with its own dominant pole, two poles fall below
       1.4 MHz and 30 dB at 1 MHz leaves about 5° of phase margin.
     - serious
     - The output capacitor is the dominant pole, the amplifier stays wideband, and extra DC gain comes from a lag
       doublet well below the output pole.
     - ``ldo_loop`` from 0.5 to 8 mA, ``ldo_step`` (the oscillator's start-up step) and ``ldo_oscload``
       (regulator note).
   * - R24
     - With lock after 64 quiet cycles, lock rose with 21 to 82 ps of error in the plan's own cold-start and relock
       cases.
     - serious
     - Lock qualifies over 128 reference cycles, and cold start closes the loop through the divider release.
     - Logic bench cases ``cold_start_155``, ``cold_start_156`` and ``loss_in_lock`` with the assertion that
       lock never rises over 20 ps (bench ``logic``); ``model.cold_start_us`` and ``model.relock_us``.
   * - R25
     - ``vref`` at −3% and a 1% regulator error leave vreg at 0.960 V before offset, where tspc1 already failed at
       0.98 V.
     - serious
     - ``vref`` within ±2% with a fixed-seed mismatch run, the regulators within ±1%, one floor of 0.96 V for the
       divider rows.
     - ``bias_op`` over a 10-seed mismatch run, ``ldo_dc`` within ±1%, and every divider bench at the 0.96 V floor.
   * - R26
     - The supply-jitter budget left out the feedback path, and |d_fabric − H·d_feedback| peaks near the loop
       bandwidth. The divider release also rested on the PFD holding dn through a 2 µs loss at 125 °C.
     - minor, serious
     - 32 dB on ldo_clk, and the pump is enabled again on the second returning reference edge.
     - ``ldo_psrr`` on the vclk instance at 3 and 1.1 mA, ``model.dj_ps``, and the logic bench's check of the
       release and re-enable edges after a loss.
   * - R27
     - The tail mirror's gate filter had a 16 MHz corner, and the mirror's noise made 85 to 91% of the phase noise
       at 1 MHz.
     - serious
     - Filter the tail mirror's gate below 100 kHz with MOS capacitance, aim at a figure of merit of 185 dB.
     - ``vco_startup`` measures the filter corner (59 to 68 kHz at slow, typical and fast) at every corner and
       crossing. The oscillator's
       phase noise by source, estimated from its impulse sensitivity and ``.noise`` at held points of the cycle,
       puts the tail at 4.45 of the white total of 8.97 rad²·Hz at typical on the extracted bank (oscillator
       noise note), and ``model.rj_ps`` carries it through the loop at every corner (budget note).

Review of the sign-off state
----------------------------

The project as it stood after the bank was drawn was run in a clean clone with every bench's CPU time sampled, its
leaf schematics were read cell by cell, and held-out runs were made of the supply and reference system, of the
oscillator's and pump's noise, and of 93 logic cases on the RTL and its model. R38 to R42 come from a review of the
plan as changed after it. "Later" marks a finding whose fix is work after the sign-off time budget, listed in
``signoff/pending`` where it is a row or cell of the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R28
     - CI needed about 510 CPU-minutes and 124 to 130 minutes on 8 cores against a cut at 120 minutes. Each bench
       started two ngspice workers beside signoff's eight bench-corners, so the whole typical loop got a third of a
       core, and the loop and spur benches swept all 16 codes only to preset the band.
     - fatal
     - A sign-off time budget: at most 45 minutes on 8 cores, 35 minutes for the longest chain, never more
       simulators than cores. Every ngspice and Icarus run takes one of a fixed pool of core slots shared by both
       configurations and the planted faults' copies, and the longest run goes first.
     - Every bench prints its wall time and its simulators' CPU time, every ngspice run writes its own in its log,
       CI prints its own wall time, and the README keeps the table of the last clean-clone run. The clean-clone CI of
       51f616a took 41 minutes on 8 cores and 299 CPU-minutes with the faults' reruns, after the cuts listed in the
       sign-off time note; the clean-clone CI of 6c18720 before them took 56 minutes and about 370. The run named in
       the README took 37 minutes and 271 CPU-minutes.
   * - R29
     - The varactors' n-wells sit on the tank nodes, and neither the kit's MOS model nor the extraction gives them a
       junction. The kit's well diode at the drawn size lowers f0 by 1.3 to 1.4%, which puts the top of the range at
       fast near 5.09 GHz.
     - serious
     - Simulate the well junctions in every deck that holds the tank, and keep 1% of range margin at both ends.
     - The kit's n-well diode at each well's drawn size sits on both tank nodes in the analog top and in every deck
       that holds the tank. The tuning rows at every corner in the clean-clone run named in the README (lowest
       4.782 GHz at slow, highest 5.166 GHz at fast, against the 4.80 and 5.15 GHz of 1% margin), and the bank note's
       per-code table before and after the junctions.
   * - R30
     - With wire loads on the TSPC and fabbuf internal nodes the divider chain stops at 5.6 GHz at slow, against a top
       of range of 5.40 GHz.
     - serious
     - Wire-load estimates on every divider node, and division 15% above the top of the range at 0.96 V.
     - The divider chain bench swept to 6.2 GHz divides at every corner and crossing with wire loads on every node
       of tspc, fabbuf and cmldiv. At 6.31 GHz, 15% above the top of the range that the tuning run finds at slow,
       slow_cold still miscounts in ``tspc3`` (divider note, ``signoff/pending``). fabbuf drives tspc1 through a
       buffer that rests ck low with no input, so the loop's start deck converges at every corner and crossing, its
       closed-loop deck at typical and fast, and the tuning bench at every corner with no divide errors.
   * - R31
     - A missing reference edge stretches a search window by a logic cycle with no loss flag: one window counted 511
       for 507 and the part locked a band off.
     - serious
     - A gap detector on both edges of the ÷16 tap (R42) re-runs the step.
     - Logic bench cases ``missing_edge_first``, ``missing_edge_last`` and ``missing_edge_recount`` at 155.52 and
       156.25 MHz: each re-runs one step and locks on the right band with no cal_fail (logic note). Without the
       detector ``missing_edge_last_155`` ends on band 9, as in the failing case.
   * - R32
     - The oscillator estimate takes each device's flicker through mean(h·√K), which cancels the tail's term,
       while the tail current moves the carrier by about −77 GHz/A. L(100 kHz) is about −62.5 dBc/Hz, not −93.3.
     - serious
     - Add the path through df/dI of the tail and bias currents and through pushing.
     - The ISF run steps the tail current by ±40 µA for df/dI, and the estimate adds the tail's and bias cell's
       slow noise through it, with a unit test of a known df/dI; ``model.rj_ps`` carries it at every corner. A
       second section of the mirror's gate filter and source resistors under the mirror cut the slow path from 226
       to 147 fs at typical (``make budget``, extracted bank, estimate), and ``vco_tail_start`` at every corner and
       crossing shows that the tail starts no slower. L(100 kHz) and L(1 MHz) are −61.8 and −105.2 dBc/Hz at
       typical (oscillator noise note).
   * - R33
     - The pump's sampled noise was scaled by the PFD's duty d rather than d², so the pump line is about 1.8 times
       high.
     - minor
     - Scale by d² with sinc-weighted folding above fref.
     - Unit tests of the pulse sampling with white sources band-limited to 2.5 fref and to 40/τ, a flicker-like
       source and a seeded time-domain sampling; the pump line falls from 260 to 141 fs at typical (budget note).
   * - R34
     - The committed datasheet came from a run that ended in SIGNOFF FAIL and named a temporary folder.
     - serious
     - Generate the datasheet from a clean-clone run that ends in SIGNOFF OPEN or PASS, named by its commit.
     - ``make datasheet`` names the run by its commit and gives each bench's wall and CPU time and the faults'
       reruns. The committed datasheet comes from the clean-clone run of 51f616a, which ended in SIGNOFF PASS.
   * - R35
     - The regulators' rejection used an ideal vref; with the bandgap's ripple it is 28.9 dB on vreg at slow and
       1 MHz. At slow_cold the rails reach 1.119 V for 0.1 µs during start-up.
     - minor
     - Measure rejection with the bias cell, and limit the bias start-up so that no rail passes 1.05 V.
     - ``ldo_system_psrr`` and ``ldo_system_start`` hold the real bias cell at every corner and crossing (regulator
       and bias notes). A two-stage vref filter lifts the worst rejection to 29.3 dB on vreg and 31.8 dB on vclk. The
       followers' own tail bias behind rhigh limits their start current at the cold corners, so the rails peak at
       1.040 V at worst over the corners and crossings, and the model's bias and regulator start at slow is 1.02 µs.
       At the other end of the supply range the rails still reach 1.058 V in runs by hand. The rejection and that
       peak are listed in ``signoff/pending``. The model's supply-jitter term already took the regulators from a deck
       with the bias cell.
   * - R36
     - The regulators' 5 nF of MOS gate each is 93% of the device area and draws 0.22 to 0.30 A at enable.
     - serious
     - An area target of 0.25 mm² without the coil, with the supply-jitter row held.
     - Later, after the specification stands: the datasheet's area table and ``model.dj_ps`` with smaller
       regulators.
   * - R37
     - The 13-cycle transistor runs started about 0.6% off frequency: the twin run fell 38 ps behind in its first
       cycle and 225 to 231 ps over 13 cycles at typical.
     - serious
     - Trace the offset and start the counted cycles in lock with the twin's drift under 5 ps a cycle.
     - The loop bench prints the twin's drift per cycle at every corner (``twin_drift_ps``, 2.80 ps at typical and
       3.25 ps at worst, at slow, in the clean-clone run named in the README). The cause was the preset's tank deck, whose tune is driven through
       100 Ω, against the loop filter in the whole top (loop note).
   * - R38
     - A time budget of 250 CPU-minutes could not hold, and a fault on a model row would rerun a 43 CPU-minute
       bench at three corners.
     - fatal
     - At most 300 CPU-minutes with the faults. The model bench fits its tank table from one stepped run, steps its
       oscillator model by edges and takes 20 impulse kicks. menflat's configuration runs first, the bank's beside
       it.
     - Bench wall and CPU times printed by CI, and the README's table. In the clean-clone CI of 51f616a the model
       bench took 13.5 to 15.6 CPU-minutes a corner, and 5.4 to 6.6 minutes a corner under the fault
       ``filter_c1_unit``, which peaking caught at every corner.
   * - R39
     - The PFD and pump hold about 16 ps of static error in lock, so a whole run from 300 ps has no margin at 80
       cycles.
     - serious
     - The typical whole run starts from the divider release (about 1.6 ns) and runs as many cycles as leave the
       last 16 under 5% of the start.
     - The whole run of 80 cycles in the clean-clone run named in the README starts from 1071 ps and reads 5.23% over
       its last 16 cycles, against the row's 10%. The first fb edge after the release now comes 6495 ps after it,
       against 7012 ps at commit a256a20, so the first error fell from 1669 ps while the slow settling tail did not:
       the error is still −56 to −27 ps over the last 16 cycles, above the 5% that set the run's length (loop note,
       section Results).
   * - R40
     - Regulators of 0.5 nF cost about 20 dB of rejection with the present topology.
     - serious
     - A clock path or regulator whose rejection does not scale with its capacitor, after the specification stands.
     - Later: ``model.dj_ps`` at slow with smaller regulators.
   * - R41
     - Re-centring the bank gives about 1.0% of margin at each end of the range, not 2%.
     - serious
     - At least 1% at both ends with the well junctions; fabbuf toggles at 3.15 GHz at slow_cold.
     - The switched units grew from 40 to 50 fF and the fixed capacitor was cut, so the tuning rows keep at least 1%
       at both ends at every corner with the junctions and the filter (bank note, and the clean-clone run named in the
       README). fabbuf drives tspc1 rail to rail at 3.15 GHz at slow_cold (−0.10 to 1.08 V, divider chain at 6.31 GHz,
       divider note). The feedback chain there is open, as for R30.
   * - R42
     - A window counted in reference edges still spans 129 periods with one edge missing, and the loss detector on
       fb/2 fires falsely when fb runs 1.5 to 2% fast with the loop open.
     - serious
     - The gap detector counts both edges of the ÷16 tap, is cleared by each reference edge and flags a missing
       edge at a count of 7.
     - The missing-edge cases above, and two cases with fb 2% fast on band 15 and no edge missing, which re-run no
       step (logic note).

The held-out logic cases also found that a bank made non-monotonic by two swapped codes locks one band off with no
flag, and that a trim write in lock takes effect at once. Neither matters for a monotonic bank with 72 MHz of
overlap, and both are left as they are.

Review of relock, calibration and area
--------------------------------------

Held-out runs on the project after the sign-off time budget: 194 logic cases on the RTL and its model, the transistor
relock at typical and slow against the model's relock edge by edge, a clean-clone CI on a second machine of the same
kind, and an area and supply-jitter analysis from the netlists and the model's equations. R53 to R61 come from two
later readings of the plan as changed after it. "Later" marks a finding whose fix is not built yet. R47 to R49, R51,
R53 and R54 belong to the relock work that follows, and R50 and R57 to the area redesign. The figures that they leave
short stand in ``signoff/pending`` (``relock_first_error``, ``ldo_area``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R43
     - Two missing reference edges one present edge apart inside a search step toggle each half of the gap detector
       twice between two samples of the logic clock, so the step is not re-run and the part locks a band off.
     - serious
     - Each half of the gap detector holds a flag from the first gap after a window opens until the next window
       opens, and the step reads it after its count.
     - Now: the 24 logic cases ``missing_pair_*``, edges k and k + 2 dropped at four positions in the first window,
       the last window and the final count at both references. Each re-runs one step and locks on the right band;
       on the RTL before the change none re-ran and eight ended a band off (logic note, section Results).
   * - R44
     - One extra reference pulse in a search step ends the window one logic cycle early (−4 counts), and the band
       comes out one code off with no flag.
     - serious
     - A short-period detector counts the tap's edges in each reference period on the raw reference, and a
       period with two or fewer re-runs the step. No filter is used.
     - Now: the 24 logic cases ``extra_pulse_*``, one pulse of 0.3 or 1.0 ns at a quarter, a half and three
       quarters of a period in the first and last windows at both references. Each re-runs one step and locks on
       the right band; on the RTL before the change none re-ran and twelve ended a band off.
   * - R45
     - The gap detector flags 13 ns after the regulators start in every 155.52 MHz cold start, masked only by the
       0.19 µs before START clears it.
     - minor
     - The detector's counts start saturated, so only a restart after a reference edge can lead to a flag.
     - Now: logic cases ``early_gap_155`` and ``early_gap_156`` assert no flag before the first window. With
       counts that start at zero, ``early_gap_155`` fails at 1.058 µs.
   * - R46
     - With 30 to 100 ps of reference edge jitter lock rose with 27 to 71 ps of error.
     - minor
     - The logic note states the reference jitter for which the 20 ps lock assertion holds: 5 ps rms.
     - Now: logic cases ``jitter_3ps_155`` and ``jitter_3ps_156`` pass (lock rose with 4.0 and 2.1 ps of error),
       and ``jitter_30ps_155`` and ``jitter_30ps_156`` stay in as listed misses (35.4 and 33.5 ps). 16 seeds at
       each reference and level from 3 to 30 ps give the figure (logic note, section Reference jitter).
   * - R47
     - The first up pulse after the pump is enabled is lost on transistors, so the relock error grows for two to
       three cycles and crosses zero 12 cycles after the model's.
     - serious
     - Enable the pump before the first pulse after a release, and model both sources' recovery after ``en``.
     - Later: ``make relock`` against the model's relock at typical.
   * - R48
     - The model holds the tune node at 1.6 pF where the transistors show 2.0 to 4.4 pF, and its ``wide`` fires at
       222 ps where the loop's transistors fire near 360 ps.
     - serious
     - Take the tune node's capacitance against voltage and the ``wide`` threshold from transistor runs in the
       loop's conditions.
     - Later: the same comparison.
   * - R49
     - During a loss the pump sinks for 9.7 ns until the flag, tune falls to about 0.02 V and C1 ends 84 mV low.
     - serious
     - Cut dn in the pump when it lasts beyond about 1.2 ns.
     - Later: tune's minimum and C1's change across the loss in ``make relock``.
   * - R50
     - Matched fabric and feedback paths cancel vclk only below about 1 MHz, so 0.5 nF regulators give 3.3 to 3.4 ps
       of supply jitter at slow.
     - serious
     - Pass devices sized for their load, a faster fabric driver, fb retimed through a copy of its predriver, and
       regulators of 0.6 to 1.0 nF.
     - Later, with the area redesign: ``model.dj_ps`` at slow with the smaller regulators.
   * - R51
     - The model's sensitivity to the 1.2 V rail is −0.092 ps/mV at typical where the divider supply bench gives
       −0.065.
     - minor
     - Take the term from the bench that the model names, or explain the difference.
     - Later: the model's fit printed beside the bench's figure.
   * - R52
     - A clean-clone CI on a second machine of the same kind took 85 minutes and 557 CPU-minutes against 41 and 299,
       and ``make loop`` took 39 minutes there with other simulations sharing the machine, against about 12.
     - serious
     - New benches and sweeps of more than a few CPU-minutes are make targets outside CI, and every change gives
       back the CI time that it adds.
     - Now: CI's printed wall and CPU times. The filter, wells and wire loads of the tank and divider decks took CI to
       320 CPU-minutes and 47 minutes (clean-clone run of b3eb98b); 4 ps steps in the divider and bank decks, one
       noise sweep a held point, a 5 ns tank start and 3.2 ns bank runs gave it back, and the run named in the README
       took 271 CPU-minutes and 37 minutes (sign-off time note).
   * - R53
     - A 1.2 ns cut on both up and dn stops legitimate acquisition and relock pulses, and a cut made by resetting the
       PFD stalls with fb late.
     - serious
     - Cut dn only, in the pump, and the same in the model.
     - Later: the lock rows at every corner and ``make relock``.
   * - R54
     - The pump's sources need 16 to 34 ns after ``en``, but the release leaves 6.4 ns before the first comparison.
     - serious
     - Keep ``en`` high through a loss, and clear the PFD with ``hold``.
     - Later: the first pulse after the release in ``make relock``.
   * - R55
     - A reference filter ahead of the release flops would delay the release by its own width.
     - moderate
     - Re-run the step on a short period. The PFD, the release flops and both detectors keep the raw reference.
     - Now: the ``extra_pulse_*`` cases above, and ``loss_in_lock``, which still releases the dividers on the first
       returning edge and enables the pump on the second. ``make relock`` was not run again, since the release
       path did not change.
   * - R56
     - On the second machine the time budget is already exceeded, and the longest chain takes 31 to 39 minutes.
     - serious
     - CI prints the CPU time of a fixed calibration deck, and budget rows are read in its units.
     - Now: ``make test`` runs three copies of the frozen deck ``bench/calibration/tank_typical.spice`` before sign-off
       and prints every bench's CPU time in its units after it, and ``.ci/run`` prints the deck's figure beside its
       wall time. The run named in the README used 270 decks of 60.2 CPU-seconds against the budget's 254, a figure
       estimated for the budget's machine, which stands in ``signoff/pending`` (sign-off time note).
   * - R57
     - The area target's rows add to 0.22 to 0.24 mm², and widening fabdrv's output stage alone cannot reach 30 ps.
     - minor
     - A corrected area table, a faster predriver, and the pass-conductance limit at full load.
     - Later, with the area redesign: device area from the netlists, fabdrv's fall at slow.
   * - R58
     - The tank decks drive tune from an ideal source through 100 Ω, so tune rides 204 mV pk-pk at twice the carrier
       and the top of the range at fast reads 0.73% high; the model's tank table carries the same offset and locks
       at 0.60 V where the transistors lock at 0.73 V.
     - serious
     - Every deck that holds the tank carries the loop filter and the disabled pump on tune.
     - The tuning bench reads the mean of v(tune) in every window and fails beyond 2 mV. In the clean-clone run named
       in the README the loop's start runs find the whole top 0.045 to 0.046% below the tank deck at typical, 0.020
       to 0.024% at slow and 0.069 to 0.070% at fast, within 0.1% at every corner, where it was 0.42 to 0.44% off at
       typical. The model locks 156.25 MHz at 0.684 V where the whole top locks at 0.692 V (bank and loop notes).
   * - R59
     - The relock sweep's steps of a sixteenth of a reference period land on only two positions of the ÷4 period.
     - serious
     - Step the return phase by 9/128 of a reference period.
     - Later: the model bench's relock figure and the first error at each phase.
   * - R60
     - The 128-cycle qualification is 0.82 of the 0.96 µs relock.
     - improvement
     - Qualify a relock over 80 cycles where every corner's model keeps lock rising under 10 ps.
     - Later: model relock at every corner over the 16 positions of R59.
   * - R61
     - At slow the first relock error reaches 1134 ps and the first two up pulses after ``en`` barely move tune.
     - serious
     - The later release and the pump held enabled through a loss, shown at slow as well as typical.
     - Later: ``make relock`` at typical and slow.
   * - R62
     - The band search counted the oscillator 84 to 209 MHz fast while its tail still rose through the gate filter.
     - fatal
     - ``clamp`` shorts the filter, whose capacitors barely leak, and the search waits 128 logic cycles.
     - Now: row ``search_tail``.
