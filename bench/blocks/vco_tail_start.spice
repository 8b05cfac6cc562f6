* vco tail start through the mirror gate filter

* drains held at 1.0 V, no tank
vsupply vdd 0 dc {vdd}
vdrainp drainp 0 dc 1.0
vdrainn drainn 0 dc 1.0
vsensep drainp outp dc 0
vsensen drainn outn dc 0

* bias current stepped in at 50 ns, as when the bias cell comes up
ibias 0 ibias pwl(0 0 50n 0 51n 50u)

* clamp low holds the filter in, as in lock; the second run raises it with the step, as the sequencer does
.param bypass=0
vclampin clamp 0 pwl(0 0 50n 0 51n {bypass*vdd})

xvco outp outn ibias clamp vdd 0 vco

.option method=trap
.tran 5n 40u 0 20n
.control
set num_threads=1
run
let tail = i(vsensep) + i(vsensen)

* settled current, and its drift over the last 10 us
meas tran tail_final find tail at=39.9u
meas tran tail_30us find tail at=29.9u
let tail_drift = abs(tail_final - tail_30us) / tail_final

* times from the step to 50, 90 and 99% of the settled current
let level50 = 0.5 * tail_final
let level90 = 0.9 * tail_final
let level99 = 0.99 * tail_final
let level999 = 0.999 * tail_final
meas tran cross50 when tail=level50 rise=1
meas tran cross90 when tail=level90 rise=1
meas tran cross99 when tail=level99 rise=1
let tail_start_50 = cross50 - 51n
let tail_start_90 = cross90 - 51n
let tail_start_99 = cross99 - 51n
print tail_final tail_drift tail_start_50 tail_start_90 tail_start_99

* the same start with the filter shorted, against the settled current of the filter
set final = "$&tail_final"
set l90 = "$&level90"
set l99 = "$&level99"
set l999 = "$&level999"
alterparam bypass=1
reset
run
let tail = i(vsensep) + i(vsensen)
meas tran bypass_final find tail at=39.9u
meas tran bypass_cross90 when tail=$l90 rise=1
meas tran bypass_cross99 when tail=$l99 rise=1
meas tran bypass_cross999 when tail=$l999 rise=1
let bypass_start_90 = bypass_cross90 - 51n
let bypass_start_99 = bypass_cross99 - 51n
let bypass_start_999 = bypass_cross999 - 51n
let bypass_excess = bypass_final / $final - 1
print bypass_start_90 bypass_start_99 bypass_start_999 bypass_excess
.endc
