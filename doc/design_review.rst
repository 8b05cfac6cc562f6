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
     - Now: delay against supply of the loaded fabric and feedback paths at typical and slow (divider note).
       Later: ``model.dj_ps`` swept from 1 to 50 MHz at slow.
   * - R2
     - A regulator with 140 mV of headroom and 140 mV of dropout drops out at each trough of a 10 mV ripple at
       1.14 V. With the filter returned to vss the varactor bias is vreg − tune, so pushing equals Kvco and gives 10
       to 29 ps pk-pk.
     - fatal
     - Both filter capacitors and the parked varactors return to vreg, so pushing stays under 20 MHz/V. Dropout at
       most 70 mV at 6 mA at ss and 125 °C, PSRR of 30 dB or more from 1 to 50 MHz at 1.135 V, vref RC filtered.
     - Now: LDO dropout margin and PSRR at 1.135 V with 6 mA at typical and slow (regulator note); oscillator
       pushing (oscillator note). Later: pushing on all 16 bands inside the model fit.
   * - R3
     - Logic on ref/2 (77.76 MHz) can't count the ÷16 tap (311 MHz) or fb (155.5 MHz); a synchronised tap aliases, the
       search rejects every bit and lock never flags.
     - fatal
     - Tap and feedback counters in their own clock domains, windows opened and closed by toggles through two flops,
       a synchronised done toggle, asynchronous clock groups in the flow.
     - Later: logic bench with the model oscillator on target at both references (count 510 to 514, lock within 66
       reference cycles); flow slack naming the tap clock.
   * - R4
     - One count of the ÷32 or ÷16 clock is 19.4 MHz, so the chosen band can land 39 MHz low or 21 MHz high and lock
       sits at tune 0.49 to 0.79 V, where the varactor slope falls to 0.69 of its 0.6 V value. With a 1.25 band
       ratio and 1.25 trim steps no trim fits 3.5 to 6.5 MHz.
     - serious
     - Count both edges of the ÷16 tap (9.7 MHz a count, threshold 510 of 512), trim steps of 1.19 (336, 400, 476,
       566 µA), Kvco ratio at most 1.10 and Kvco from 0.45 to 0.8 V at least 0.85 of its 0.6 V value as design
       targets.
     - Now: tuning bench with Kvco at 0.45, 0.6 and 0.8 V for every band (``make bench``, bench ``tuning`` at every
       corner). Later: model bandwidth with the band at both quantisation extremes, both references, every trim.
   * - R5
     - At the slow corner and tune 0.9 V the up source and its switch share 0.24 V, so no cascode fits and a single
       source must hold 2.5% over 0.6 V of swing.
     - serious
     - Replica-biased pump with an amplifier servoing the sink to a replica held at tune, sources with Vdsat of
       120 mV or less at the top trim at ss and 125 °C.
     - Now: pump up and down currents against tune 0.3 to 0.9 V in 50 mV steps at every trim, typical and slow
       (pump note). Later: bench ``pump`` with 10 mismatch samples (``pump.mismatch_pct``).
   * - R6
     - Lock from equal counts over 32 cycles can't see a 39 MHz error, so lock asserts with the pump off, and a
       railed loop that slips every 872 cycles reads locked.
     - serious
     - Lock after 64 consecutive cycles without an up or dn pulse wider than 0.5 ns (``wide``, sampled through real
       delay cells in the PFD) and with equal counts. Lock drops at the first wide pulse.
     - Now: PFD bench with ``wide`` just under and over 0.5 ns (PFD note). Later: logic bench case with the pump held
       off 39 MHz from target; model phase error when lock rises.
   * - R7
     - A 2 µs reference loss during the MSB window stops the logic clock with the window open while the tap counter
       runs on, so bit 3 is kept, the search ends 140 MHz short and nothing recovers.
     - fatal
     - A loss during a search step repeats the step. Without lock 512 reference cycles after the loop closes, the
       search runs once more, then cal_fail is set.
     - Later: logic bench cases, a 2 µs gap in the first step on the slow-corner model, and a band forced 6 MHz out
       of reach.
   * - R8
     - The search never counts code 0, so a part whose top band is 110 MHz slow returns code 0, rails, and raises
       neither lock nor cal_fail.
     - serious
     - Count the final code once more; fail on code 0 with a count of 506 or less or on code 15 with 518 or more,
       leaving the loop open.
     - Later: logic bench cases with the oscillator model scaled to 0.92, band 15 at target and at target + 40 MHz,
       band 0 at target + 20 MHz.
   * - R9
     - The slow pole (zero at 0.68 MHz) leaves 9 to 10% of a step after 80 cycles at the lowest loop gain, and the
       pump's static offset adds 7.5 ps, 12 to 17% in all against the 10% lock row.
     - serious
     - The transistor loop runs 120 reference cycles from a phase error of 300 ps or more, and the two-run form is
       used where a corner would pass 30 minutes.
     - Now: bench ``loop`` (``loop.lock_error_pct``, 1.09% at typical after 120 cycles) and its wall time, 50 minutes
       a corner, so the two-run form is planned (loop note). Later: model phase step at each corner's trimmed gain at
       80, 100 and 120 cycles.
   * - R10
     - The reference returns at a random phase up to 6.4 ns, so settling takes 1.1 to 1.2 µs plus 0.41 µs of lock
       detection, over 1.5 µs; tune rails through R during the loss, outside a fit over 0.3 to 0.9 V.
     - serious
     - Hold tspc2 to tspc4 in reset during a loss and release them on the first returning reference edge, qualify
       lock while settling, fit pump current and Kvco over 0 to 1.2 V.
     - Now: the ``hold`` input of the analog top resets tspc2 to tspc4, and the loop bench starts the loop by
       releasing it. Later: model relock over 16 return phases at each corner (``model.relock_us``).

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
     - Later: model relock with the PFD state kept, and a transistor relock run. Open in ``signoff/pending``.
   * - S2
     - A band chosen at −40 °C, accepted at a count 29 MHz low, locks near 0.75 V and leaves about 31 MHz of range to
       0.9 V. A tank drift of more than 38 ppm/°C over 165 °C then runs tune out of range, and no new search is
       defined for a locked loop.
     - serious
     - Calibrate at each temperature limit and hold that band to the other limit, with temperature-tracking vclamp
       or wider bands if tune leaves 0.3 to 0.9 V.
     - Later: a run that calibrates at one temperature end and keeps the band to the other. Open in
       ``signoff/pending``.
   * - S3
     - The bandwidth rows pick the best trim for each corner separately, but a part has one process and one trim
       value while its temperature moves, and nothing readable tells which code to write.
     - serious
     - Check bandwidth with one trim code per process corner at −40, 27 and 125 °C, and define how a part finds its
       code (for example a second clamp voltage and a readable count that give Kvco).
     - Later: model bandwidth with one trim across temperature. Open in ``signoff/pending``.
