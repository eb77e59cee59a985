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

## Analysis

The alternating pattern that attempt 1 found fell from a sigma of 0.69 ps to 0.34 ps over the 40 seeds
at tt, half as much, as four times the fins predict in weak inversion. Adjacent spacings now correlate at
only -0.2 to -0.55. What is left after the pattern is removed is 0.40 to 0.51 ps on each spacing, and it
is now the larger part. Earlier scratch runs put most of it in the phase buffers and the ring's inverters
(M3 to M6), which both load the ring nodes, so a further cut costs frequency range.

The larger starving devices add gate capacitance to VBN and VBP and drain capacitance to each stage's
rails, and the ring at band 10 needs VTUNE 20 mV higher for 4.0 GHz than in attempt 1.

## Verdict

Met at tt with 0.96 ps of margin.
