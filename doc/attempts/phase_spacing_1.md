# Phase spacing, attempt 1: five times the starving fins

## Change

The ring stages' starving devices (M1 and M2 of `ring_stage`) went from 96 to 480 fins, since at tt they
set most of the sigma of a spacing. The V-to-I's starving references (M57, M58 and M59 of `vtoi`) went
from 576 to 2880 fins with them, so the 6:1 mirror ratio, the stage current, the tuning current and the
power stay as they were. Nothing else changed (commit c3ff994).

## Runs

Every figure below is from `signoff sim` on the schematic, one bench at a time.

| Bench, corner | Figure | Before (CI run of 098ab64) | Attempt 1 | CPU time |
|---|---|---|---|---|
| phases, tt | spacing_3sigma_ps | 4.00 ps | 2.99 ps | 1038 s |
| | unscaled_3sigma_ps | | 2.93 ps | |
| | systematic_ps | | 0.27 ps | |
| | sigma_max_ps | | 0.94 ps | |
| | band, VTUNE | 10 | 10, 0.3232 V | |
| | period over the seeds | | 232.4 to 251.0 ps | |
| oscillator, tt | f_low_ghz | 0.995 GHz | 1.166 GHz | 1458 s |
| | f_high_ghz | 5.80 GHz | 5.88 GHz | |
| | overlap_min_pct | 63.99 % | 64.22 % | |
| | kvco_ghz_per_v (band 10) | | 3.92 GHz/V | |
| | step_check_pct | | -0.010 % | |
| | startup_ns | | 4.45 ns | |

At tt the phases bench printed these spacings, scaled to 4.0 GHz:

| Spacing | Mean | Sigma | abs(mean) + 3 sigma |
|---|---|---|---|
| PH0-PH1 | -0.233 ps | 0.919 ps | 2.990 ps |
| PH1-PH2 | 0.114 ps | 0.731 ps | 2.307 ps |
| PH2-PH3 | -0.058 ps | 0.847 ps | 2.599 ps |
| PH3-PH4 | 0.074 ps | 0.848 ps | 2.617 ps |
| PH4-PH5 | -0.274 ps | 0.748 ps | 2.519 ps |
| PH5-PH6 | 0.235 ps | 0.865 ps | 2.829 ps |
| PH6-PH7 | 0.003 ps | 0.939 ps | 2.820 ps |
| PH7-PH0 | 0.138 ps | 0.834 ps | 2.640 ps |

The row is met at tt by 0.01 ps, and the oscillator rows still pass at tt. The phases bench at ff was not
run for this attempt, because attempt 2 took the time that was left. The CI run's ratio of ff to tt
(4.78 against 4.00 ps) puts this attempt near 3.6 ps at ff, which is an estimate and not a run.

## Analysis

The free-running period spread over the seeds fell from 203 to 300 ps to 232 to 251 ps, but the sigma
of a spacing fell only from about 1.25 ps to 0.94 ps. The errors of the 40 seeds (`spacing.csv` of the tt
run) are far from independent. Adjacent spacings correlate at -0.6 to -0.8, and spacings two apart at
+0.3 to +0.8, so most of each seed's error is one alternating pattern (+a, -a, +a, ...) over the eight
spacings. That pattern has a sigma of 0.69 ps over the seeds, and what is left after it is removed has
0.39 to 0.59 ps on each spacing.

A scratch run of the bench's own functions on the cells of the tt run (band 10, VTUNE 0.3232 V, seeds 101
to 108) varied one group of devices at a time:

| Devices varied | Sigma of a spacing, rms over the eight | Alternating pattern | Rest |
|---|---|---|---|
| Ring stages' starving devices M1 and M2 | 1.04 ps | 1.01 ps | 0.25 ps |
| V-to-I, all devices | 0.014 ps | 0.009 ps | 0.011 ps |

With eight seeds these sigmas are good to about 25 %. The starving devices still set the alternating
pattern, and the V-to-I sets none of it, although its references M58 and M59 shift every stage's pull-up
against every pull-down. This follows from how the pseudo-differential ring carries its two edges. The
edge that raises PH0 is pulled down in stages 1 and 3 and up in stages 2 and 4, and the edge that raises
PH1 the other way round. Only the keepers hold the two edges half a period apart. A stage whose source
and sink are unequal makes one edge faster than the other, and the keepers must hold them apart against
that, so the even phases move against the odd ones. The difference that counts is the sum over the
stages of (pull-up delay minus pull-down delay) with alternating signs, so a shift common to all stages
cancels, and the mismatch of each stage's own starving pair is what remains.

## Verdict

Met at tt (2.99 ps) with the oscillator rows passing at tt, but with no margin, and not run at ff or ss.
The starving devices are still the largest share. At 480 fins and the same current they are closer to
weak inversion, where gm/I stops rising with the fins, so a further four times their fins should halve
their share. Attempt 2 takes them to 1920 fins.
