# Phase spacing, attempt 3: fifteen times the starving fins

## Change

The ring stages' starving devices (M1 and M2 of `ring_stage`) went from 96 fins to 1440, and the V-to-I's
starving references (M57, M58 and M59 of `vtoi`) from 576 to 8640, which keeps the 6:1 mirror ratio and so
the stage current and the power. Nothing else changed (commit 99d0cc9).

The size comes from the first two records. The alternating pattern that the starving devices set halved
from 480 to 1920 fins at tt, as weak inversion predicts, while the rest of the sigma (0.39 to 0.59 ps a
spacing at tt) did not move with them. At ff attempt 2 left a pattern of 0.51 ps under a largest sigma
of 0.77 ps, so about 0.58 ps of rest on the worst spacing. Holding that rest and letting the pattern
fall as the root of the fins, 960 fins (the geometric middle of attempts 1 and 2) give 2.8 to 3.0 ps at
ff, and a largest sigma of 0.83 ps (2.7 ps with 0.2 ps of systematic error, 0.3 ps inside the limit)
needs a pattern of 0.59 ps, or about 1430 fins.

The attempt took two steps. 960 fins with 5760-fin references went first (commit d30d629), because they
are the smaller change from the 96-fin cells, and attempt 2 lost the model's relock at ss for a reason
that was not found. They read 3.14 ps at ff, so the cells went to 1440 fins, the smallest size with the
margin above, and every later run is on those.

## Runs

Every figure below is from `signoff sim`, one bench at a time, with the scripts of commit 1070064. The
phases figures are from the schematic, and the model figures from the model fitted to the schematic at
the same corner.

| Bench, corner | Figure | 96 fins (CI run of 098ab64) | 960 fins | 1440 fins | CPU time |
|---|---|---|---|---|---|
| phases, ff | spacing_3sigma_ps | 4.78 ps | 3.14 ps | 2.73 ps | 931 s, 893 s |
| | unscaled_3sigma_ps | | 3.07 ps | 2.67 ps | |
| | systematic_ps | | 0.26 ps | 0.22 ps | |
| | sigma_max_ps | | 0.97 ps | 0.85 ps | |
| | band, VTUNE | | 6, 0.3388 V | 6, 0.3474 V | |
| | period over the seeds | | 227.9 to 250.7 ps | 228.3 to 250.2 ps | |
| phases, tt | spacing_3sigma_ps | 4.00 ps | not run | 2.16 ps | 820 s |
| | unscaled_3sigma_ps | | | 2.12 ps | |
| | systematic_ps | | | 0.17 ps | |
| | sigma_max_ps | | | 0.69 ps | |
| | band, VTUNE | | | 10, 0.3448 V | |
| | period over the seeds | | | 232.3 to 250.5 ps | |
| phases, ss | spacing_3sigma_ps | 2.96 ps | not run | 1.81 ps | 831 s |
| | unscaled_3sigma_ps | | | 1.79 ps | |
| | systematic_ps | | | 0.12 ps | |
| | sigma_max_ps | | | 0.60 ps | |
| | band, VTUNE | | | 12, 0.3702 V | |
| | period over the seeds | | | 237.2 to 251.5 ps | |
| model, ss (model fitted to the schematic) | relock_ns | 313.4 ns | not run | 300.7 ns | 973 s |
| | cold_start_us | 1.74 us | | 1.538 us | |
| | bw_min_mhz, bw_max_mhz | 9.04, 12.84 MHz | | 9.60, 13.59 MHz | |
| | pm_min_deg | 59.37 deg | | 58.77 deg | |
| | loop_gain_spread_pct | 2.55 % | | 4.46 % | |
| model, ff (model fitted to the schematic) | relock_ns | 173.0 ns | not run | 188.4 ns | 1124 s |
| | cold_start_us | 1.54 us | | 1.538 us | |
| | bw_min_mhz, bw_max_mhz | 10.98, 12.30 MHz | | 10.23, 11.65 MHz | |
| | pm_min_deg | 60.02 deg | | 59.29 deg | |
| | loop_gain_spread_pct | 8.70 % | | 13.47 % | |

At ff and tt the 1440-fin cells gave these spacings, scaled to 4.0 GHz. At ss the worst were PH6-PH7
(mean 0.017 ps, sigma 0.598 ps, 1.810 ps) and PH5-PH6 (1.787 ps).

| Spacing | Mean, ff | Sigma, ff | abs(mean) + 3 sigma, ff | Mean, tt | Sigma, tt | abs(mean) + 3 sigma, tt |
|---|---|---|---|---|---|---|
| PH0-PH1 | -0.191 ps | 0.847 ps | 2.731 ps | -0.125 ps | 0.671 ps | 2.137 ps |
| PH1-PH2 | 0.073 ps | 0.682 ps | 2.120 ps | 0.035 ps | 0.534 ps | 1.636 ps |
| PH2-PH3 | -0.068 ps | 0.737 ps | 2.278 ps | -0.048 ps | 0.558 ps | 1.722 ps |
| PH3-PH4 | 0.042 ps | 0.751 ps | 2.295 ps | 0.026 ps | 0.579 ps | 1.764 ps |
| PH4-PH5 | -0.218 ps | 0.656 ps | 2.186 ps | -0.169 ps | 0.482 ps | 1.615 ps |
| PH5-PH6 | 0.224 ps | 0.830 ps | 2.715 ps | 0.167 ps | 0.664 ps | 2.161 ps |
| PH6-PH7 | -0.012 ps | 0.838 ps | 2.525 ps | 0.004 ps | 0.686 ps | 2.061 ps |
| PH7-PH0 | 0.151 ps | 0.751 ps | 2.402 ps | 0.108 ps | 0.547 ps | 1.750 ps |

At ss the model locked after its cold start at N = 12, 16 and 18 and held LOCK until the first standby.
LOL never rose in any of the three runs, cold start and wakes included (`events.txt` of each run).
Between LOCK and the first standby each run has as many FB edges as reference edges, each within 22 ps
of its reference edge. The longest relock was at N = 12 with the ring not turned (first phase error
+338.7 ps).

## Analysis

Each seed's scaled spacing errors were split, as in attempt 1, into one alternating pattern (+a, -a,
+a, ...) and what is left, from the `spacing.csv` of each run:

| Cells, corner | Sigma of the pattern | Rest, each spacing | Adjacent correlation |
|---|---|---|---|
| 480 fins, tt (attempt 1) | 0.69 ps | 0.39 to 0.59 ps | -0.6 to -0.8 |
| 1920 fins, tt (attempt 2) | 0.34 ps | 0.40 to 0.51 ps | -0.2 to -0.55 |
| 1440 fins, tt | 0.40 ps | 0.39 to 0.51 ps | -0.33 to -0.62 |
| 1920 fins, ff (attempt 2) | 0.51 ps | | |
| 960 fins, ff | 0.76 ps | 0.39 to 0.57 ps | -0.64 to -0.84 |
| 1440 fins, ff | 0.61 ps | 0.39 to 0.54 ps | -0.55 to -0.76 |
| 1440 fins, ss | 0.27 ps | 0.37 to 0.49 ps | -0.16 to -0.56 |

The pattern follows the root of the fins at both corners: scaled from attempt 2, 1440 fins predict 0.39
ps at tt and 0.59 ps at ff, and 960 fins 0.72 ps at ff. The starving devices therefore behave as in weak
inversion from 960 fins at ff and from 480 at tt. The rest is the same on every size, so it does not come
from the starving devices. The scratch runs in Phase spacing failures put it in the phase buffers and the
ring's inverters (M3 to M6). At ff 960 fins left the pattern larger than the rest on every spacing, and
the two worst spacings (PH0-PH1 and PH5-PH6, the pair that attempt 2 also found worst) read 3.14 and 3.06
ps.

The free-running period over the seeds spans 228 to 250 ps at ff and 232 to 251 ps at tt, against 203
to 300 ps with 96 fins, so the scaling to 250 ps now moves the figure by 0.04 to 0.07 ps.

The larger starving devices add gate capacitance to VBN and VBP and put the references further into
weak inversion. At ss the model bench fitted 2.82 GHz/V at N = 16 (band 12) and a loop gain 4.46 %
above typical, against 2.55 % with 96 fins and 4.33 % with 1920 fins. At ff the loop gain fell to
13.47 % below typical, against 8.70 % with 96 fins and 13.88 % with 1920, so the loop_gain_spread row
(at most 15 %) keeps only 1.5 points of margin at ff.

## Attempt 2's cells in the model at ss

To look for the cause of attempt 2's loss of lock, the model bench was run once more at ss on the
1920-fin and 11520-fin netlists of attempt 2, with the scripts and every other cell of this attempt
(`signoff sim` at ss, model fitted to the schematic, not a change to the cells). It repeated the failure.
At N = 12, 16 and 18 the model locked at 1.538 us, and LOL rose 344, 356 and 232 ns later with the
window count at 38, after which every wake read at least 558 ns, the whole window, so relock_ns
read 560 ns (1240 s of CPU time).

The controller's own event log (`events.txt`) shows why. In each of these runs the logic's REF input has
no rising edge for 92, 104 and 108 ns (23 to 27 reference cycles), starting 76 to 168 ns after LOCK,
while FB edges keep arriving every 4 ns within 4 ps of the reference grid. The FB counter, read once per
controller clock, then sees 23 to 27 FB edges in one clock period. Its 4-bit difference wraps and
reads the saturated 7 instead of 1, so the window holds 31 ordinary periods and one of 7, which is the
38 that set LOL at every N. FB held its place on the reference grid through the gap, which it could not
have done had the PFD lost REF as well, so the REF edges were lost between ngspice and the logic in the
d_cosim link, not in the loop. The 1440-fin runs at ss and ff have no such gap. What makes
the link drop the reference input on the 1920-fin fit was not found, and the model's result at ss for
any cells should be read with this failure in mind.

## Verdict

The row is met at every corner on the schematic: 2.73 ps at ff, 2.16 ps at tt and 1.81 ps at ss, with
0.27 ps of margin at ff. With these cells the model at ss relocked within 300.7 ns and never set LOL, so
the loss of lock that attempt 2 met at ss did not appear at 1440 fins, and at ff it relocked within 188.4
ns. That loss of lock came from reference edges lost on the way into the model's logic, not from the
loop, but its trigger is still unknown. Power should not move, because the stage current keeps its mirror
ratio, but no bench that measures it was run.

The oscillator bench (range and overlap rows), the ring_noise and noise benches (jitter, where attempt 2
lost the 4 ps stretch through the references), and the loop, cycles and divider benches were not run
on these cells, and neither was a whole signoff run. They must be read before the cells are adopted,
the jitter at ss above all, since the references sit between those of the 96-fin cells (bias share
1.80 ps) and those of attempt 2 (2.86 ps).
