# Phase spacing, attempt 2: twenty times the starving fins

## Change

The ring stages' starving devices (M1 and M2 of `ring_stage`) went from the 480 fins of attempt 1 to
1920, and the V-to-I's starving references (M57, M58 and M59 of `vtoi`) from 2880 to 11520, which keeps
the 6:1 mirror ratio and so the stage current and the power. Attempt 1 showed that these devices still
set the alternating part of the spacing error. At tt the nominal ring now has VBN at 0.209 V and VBP at
0.488 V (0.249 V and 0.441 V in attempt 1), so the starving devices run near weak inversion, where their
current error falls as the root of their fins (commit 0f9aa0d).

## Runs

Every figure below is from `signoff sim` on the schematic, one bench at a time.

| Bench, corner | Figure | Attempt 1 | Attempt 2 | CPU time |
|---|---|---|---|---|
| phases, tt | spacing_3sigma_ps | 2.99 ps | 2.04 ps | 1285 s |
| | unscaled_3sigma_ps | 2.93 ps | 2.01 ps | |
| | systematic_ps | 0.27 ps | 0.15 ps | |
| | sigma_max_ps | 0.94 ps | 0.65 ps | |
| | band, VTUNE | 10, 0.3232 V | 10, 0.3427 V | |
| | period over the seeds | 232.4 to 251.0 ps | 232.3 to 250.7 ps | |
| oscillator, tt | f_low_ghz | 1.166 GHz | 1.208 GHz | 1355 s |
| | f_high_ghz | 5.88 GHz | 5.86 GHz | |
| | overlap_min_pct | 64.22 % | 62.10 % | |
| | kvco_ghz_per_v (band 10) | 3.92 GHz/V | 3.68 GHz/V | |
| | step_check_pct | -0.010 % | -0.006 % | |
| | startup_ns | 4.45 ns | 4.35 ns | |
| phases, ff | spacing_3sigma_ps | not run | 2.48 ps | 1355 s |
| | unscaled_3sigma_ps | | 2.43 ps | |
| | systematic_ps | | 0.20 ps | |
| | sigma_max_ps | | 0.77 ps | |
| | band, VTUNE | | 6, 0.3497 V | |
| | period over the seeds | | 228.5 to 250.1 ps | |

At tt the phases bench printed these spacings, scaled to 4.0 GHz:

| Spacing | Mean | Sigma | abs(mean) + 3 sigma |
|---|---|---|---|
| PH0-PH1 | -0.098 ps | 0.635 ps | 2.004 ps |
| PH1-PH2 | 0.017 ps | 0.509 ps | 1.543 ps |
| PH2-PH3 | -0.044 ps | 0.521 ps | 1.608 ps |
| PH3-PH4 | 0.012 ps | 0.549 ps | 1.658 ps |
| PH4-PH5 | -0.144 ps | 0.447 ps | 1.485 ps |
| PH5-PH6 | 0.148 ps | 0.631 ps | 2.041 ps |
| PH6-PH7 | 0.007 ps | 0.650 ps | 1.957 ps |
| PH7-PH0 | 0.102 ps | 0.506 ps | 1.620 ps |

At ff the largest spacings were PH5-PH6 (mean 0.200 ps, sigma 0.761 ps, 2.482 ps) and PH0-PH1 (mean
-0.156 ps, sigma 0.768 ps, 2.461 ps), and the smallest PH1-PH2 (1.877 ps).

## Analysis

The alternating pattern that attempt 1 found fell from a sigma of 0.69 ps to 0.34 ps over the 40 seeds
at tt, half as much, as four times the fins predict in weak inversion. At ff it is 0.51 ps. Adjacent spacings now correlate at
only -0.2 to -0.55. What is left after the pattern is removed is 0.40 to 0.51 ps on each spacing, and it
is now the larger part. Earlier scratch runs put most of it in the phase buffers and the ring's inverters
(M3 to M6), which both load the ring nodes, so a further cut costs frequency range.

The larger starving devices add gate capacitance to VBN and VBP and drain capacitance to each stage's
rails, and the ring at band 10 needs VTUNE 20 mV higher for 4.0 GHz than in attempt 1. Kvco in band 10 at
tt fell from 3.92 to 3.68 GHz/V, which moves the loop's gain and bandwidth, so the model would need to be
fitted again before the loop rows can be read on these cells.

## Verdict

Met at tt (2.04 ps) and at ff (2.48 ps), the worst corner of the CI run, with 0.52 ps of margin there.
Power does not change, because the stage current keeps its mirror ratio. The oscillator bench at tt,
run after the ff run, meets the range and overlap rows. The phases and oscillator benches at ss were not
run in the time available, and neither were the ring_noise, noise, loop, cycles and divider benches,
which all see the larger VBN and VBP capacitance and the lower starving overdrive. No third attempt was
made, because this one meets the row at the two corners that failed.

## Whole run and outcome

One whole `signoff run --release` on a clean clone of commit 1c590b2, which carried these cells, gave the
figures below (schematic, or model fitted to the schematic where marked).

| Figure | tt | ss | ff | 96-fin cells, CI run of 098ab64 |
|---|---|---|---|---|
| spacing_3sigma_ps | 2.04 ps | 1.78 ps | 2.48 ps | 4.00, 2.96, 4.78 ps |
| f_low_ghz, f_high_ghz | 1.208, 5.858 GHz | 0.925, 5.135 GHz | 1.793, 6.967 GHz | 0.995 to 1.504, 4.848 to 6.997 GHz |
| relock_ns (model) | 283.1 ns | at least 560 ns, over 500 | 184.1 ns | 267.0, 313.4, 173.0 ns |
| loop_gain_spread_pct (model) | 0.00 % | 4.33 % | 13.88 % | 0.00, 2.55, 8.70 % |
| agreement_pct (cycles) | 11.39 % | 7.78 % | 22.10 % | |
| hold_error_ps, power (loop) | 3.63 ps, 5.27 mW | | | 2.97 ps, 5.01 mW |
| ring_jitter_ps (estimate) | | 3.26 ps | | 2.98 ps |
| jitter_ps (estimate) | | 4.49 ps, bias 2.86 ps | | 3.67 ps, bias 1.80 ps |

At ss the model locked after its cold start and then set LOL about 340 ns later, with the window count at
38 against 32, while VTUNE stayed at VMID + 0.036 V and FB stayed within 2 ps of REF. Every wake at ss then
restarted the search, so relock read the whole 560 ns window. The cause was not found. With the 96-fin
cells and the same scripts the model bench at ss relocked in 313.4 ns (`signoff sim` at ss with the
scripts of this release and the two cells returned to 96 and 576 fins). The bias's share of the jitter grew from 1.80
to 2.86 ps, almost all through the V-to-I's 11520-fin references, which now sit in weak inversion, so the
4 ps stretch goal is lost.

The cells were therefore returned to 96-fin starving devices and 576-fin references. The row stays unmet,
and this attempt shows that it can be met at the cost of the relock at ss and the jitter stretch.
