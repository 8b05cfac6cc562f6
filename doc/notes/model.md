# Model

The model bench (`menflat/model.py` with the block runs in `menflat/fit.py`, sign-off bench `model`) measures every
block at its corner on transistors, fits the parameters of the real-number model from those runs, and computes the
loop bandwidth, the peaking and the supply jitter from the fit in the linear phase domain. The time-domain figures
(cold start, relock, codes held, loss detection) come from the real-number SystemVerilog model of the logic, run in
Icarus through `menflat.logic.run_model` with the fitted parameter file. The bench reads no result of another bench
and keeps nothing between runs.

You run it at one corner with `make model CORNER=slow` (run folder `build/run/model-CORNER`) or under sign-off with
`signoff sim signoff/menflat.toml model --corner slow`. It writes `model_params.txt` in its run folder, in the
format that `model/params_nominal.txt` uses, with a first comment line that names the corner.

## Block runs

Every run includes the corner's models and the leaf netlists through the sign-off header, and feeds each block from
the bias cell and, where the block sits behind one, from a regulator. Stimuli come through 50 or 100 Ω.

| Run | What is in the deck | What it gives |
|---|---|---|
| `regulators` | bias, ldo_osc with 5 mA, ldo_clk with 2 mA, enable at 100 ns | `vreg`, `vclamp`, start times (`bias_start`: vref within 2% and icp within 5%; `ldo_start`: vreg and vclk within 2%), rejection from the 1.2 V rail to vreg and vclk by AC from 0.5 to 100 MHz |
| `filter` | lpf, pump (idle), bank (code 0) and coil on tune, ldo_osc on vreg | R, C1 and C2 fitted to the tune node's admittance from 1 kHz to 1 GHz, so C2 includes the pump and bank loads |
| `pump` | bias and pump, tune held by a source | up and down current against tune from 0 to 1.2 V for trim 0 to 3 |
| `enable` | two bias cells and pumps, one sourcing and one sinking | `cp_enable`, en rising to both currents within 5% |
| `pfd` | bias, PFD and pump, ref and fb through 50 Ω with 40 ps edges, fb offset by −1.0 to 1.0 ns in 0.1 ns steps | `pfd_reset` (width of the up and dn pulses with aligned edges), `wide_threshold` (the smaller of the up and dn thresholds, to ±50 ps) |
| `dividers` | the divider-path instances of the analog top, driven by a 5.0 GHz sine of 0.3 V a side through 100 Ω; vclk, the 1.2 V rail and vreg each stepped by ±10 mV in turn | `fb_delay`, `tap_delay`, delay per mV of each supply on the fabric and feedback paths, the fabric clock's edge pattern |
| `tank_codeNN` | bias, both regulators, coil, oscillator, bank, CML divider and fabbuf | `tank_hz`: 16 codes at tune 0 to 1.2 V in 0.1 V steps, 2 ns a point |
| `pushing` | bias, coil, oscillator, bank and CML divider, vreg stepped by ±10 mV with tune moving with it | frequency per volt of vreg on the band calibrated at 156.25 MHz, at its lock tune |

The divider deck takes its instances from the analog top (`spice/menflat.spice`), so it follows any change of the
divider wiring. A delay is found by walking an output edge back through the chain, stage by stage, to the rising
oscillator crossing that launched it.

## Loop equations

The loop is type II and third order. With Kvco in Hz/V, the filter impedance and the loop gain are

    Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·R·C1·C2/(C1 + C2)))
    G(s) = Icp·Kvco·Z(s) / (N·s),   N = 32
    H(s) = G(s) / (1 + G(s))

H is the transfer from reference phase to output phase over N, and also from a feedback-path delay to the output.
The bandwidth is the frequency at which |H| falls to −3 dB past its peak, and the peaking is the peak of |H| in dB.
With the plan's values (200 MHz/V, 400 µA, 8.4 kΩ, 28 pF, 1.4 pF) this gives 4.70 MHz and 1.32 dB, and a crossover
of 3.18 MHz with 65.4° of phase margin, as the plan states.

Kvco is the slope of a cubic spline through the band's 0.1 V table at the lock tune, and Icp is the mean of the up and
down currents there. The band search is run on the fitted table as the sequencer runs it: the count is
⌊16·f/fref⌋ (both edges of the ÷16 tap over 128 reference cycles), and a bit is kept when the count at tune 0.6 V is
510 or more. The lock tune is where the calibrated band's curve, on its rising part, reaches 32·fref.

The bandwidth rows cover, for each reference, the calibrated band at its lock tune and every band at tune 0.6 V,
each with the trim code that the trim rule gives for that reference's calibrated band.

## Trim rule

The pump trim code is set from the band that calibration finds: band 8 or above takes trim code 2, band 7 or below
takes trim code 1 (the reset value). The fast process calibrates to bands 8 and 9 at both references from −40 to
125 °C, and the typical and slow processes to bands 4 to 7, so the rule gives one code per process at every
temperature. The code must be written once after the first calibration and held afterwards, so that a relock
changes no code.

The rule is forgiving at its edge. A typical or slow part that reaches band 8 gets trim 2, and a fast part that
stays at band 7 gets trim 1; the tables below show that each process holds 3.5 to 6.5 MHz with either code, with the
least margin for the fast process at 125 °C on trim 1 (3.53 MHz) and the slow process at 125 °C on trim 2
(6.47 MHz).

## Supply jitter

For a ripple of ΔV = 10 mV pk-pk on the 1.2 V rail at frequency f, the fabric clock moves by

    J(f) = ΔV·A_clk(f)·|S_fab,vclk − H(f)·S_fb,vclk|
         + ΔV·A_osc(f)·|S_fab,vreg − H(f)·S_fb,vreg|
         + ΔV·|S_fab,vdd − H(f)·S_fb,vdd|
         + P·ΔV·A_osc(f)·|1 − H(f)| / (2π·f·f0)
         + pattern

with A_clk and A_osc the rejections of ldo_clk and ldo_osc (as gains), S the delay per mV of the fabric and feedback
paths from each supply, P the oscillator's pushing from vreg, f0 the oscillator frequency and `pattern` the
peak-to-peak edge error of the fabric clock with no ripple at all (R16). The terms are added linearly, and
`model.dj_ps` is the largest J over 41 frequencies from 1 to 50 MHz and the two lock points. The reference input
and the PFD on the 1.2 V rail are not included, because their delays move ref and fb alike.
