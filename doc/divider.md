# Divider bench

The `divider` bench runs the bias, the V-to-I, the ring with its taps and phase buffers, and the divider on
transistors, and judges the rows `divider_ratios` and `divider_wake`. Every N from 12 to 18 is checked at
two points of the ring: the preset for 4.5 GHz, and band 15 at the top of the control window, which is the
fastest clock that the band search can give the divider. `benches/divider.py` runs it, and the release
windows are measured by `durix/measure.py`.

## Runs

Every deck ramps VDD from 0 V in 100 ps and starts VMID at VDD/2 with `.ic`. RST, the band bits and
VTUNE come from sources through a resistor, and each rises with the supply. The maximum time step is 2 ps.

1. The preset is chosen by the rule of `tuning.preset` (three probe bands, then the nearest band and its
   neighbours, solved for VTUNE in the chosen band), but the ring is measured on CK in short decks of this
   bench, with a divider held in reset. Each deck settles for 1 ns and gives every point 0.25 ns and
   about two and a half periods. Band 15 at the top of the window joins the first deck, and its frequency
   sets the release plan at that point.
2. One deck at each point holds seven dividers, one for each N from 12 to 18, with P and S tied to their
   codes. The ring's CK clocks the first and ideal copies of CK clock the others, so the ring carries the
   load of one divider, as in the PLL, and every divider sees the same clock. Each FB drives an inverter
   as the phase detector's input. Every divider is released at 0.2 ns and runs for at least five input
   periods (the bench fails if fewer than four CK edges come in that time), then RST is asserted again on the running divider for four input periods (at least 0.4 ns), so
   that the prescaler parks, and released. This is the reset that the controller's search and align states
   give a divider that was counting. The judged releases are planned for a ring 3 % slower than the
   measured frequency. They start at 2.4 ns, longest count first, spread over one input period so that
   they meet the clock, and stop the running counts, at different phases. Each lasts 2N + 1 input periods
   and 150 ps, which reaches the third FB edge.

`make divider-halfstep CORNER=tt` repeats the bench with a 1 ps maximum step.

Each release is judged as follows. A release that reaches fewer than three FB edges counts as a miss, so a
ring slower than planned fails the row and never shortens the check.

| Figure | Passes when |
|---|---|
| Ratio (`ratio_errors`) | both FB periods after the second release hold exactly N input edges, and no FB edge rises while RST is high (from 0.5 ns on) |
| Wake (`wake_count_errors`) | the first FB edge after the second release comes on the first prescaler edge, and the second N input edges later |

## Results

Every figure below is from the divider bench on the schematic in the CI run of commit 6235455, with every
divider reset while it ran before its judged release. The CPU times are the bench's, on a machine that
gave unchanged benches 1.42 to 1.52 times the CPU time of the run of commit bc663a3 (`doc/failures/ci_time.md`).

| Corner | Preset for 4.5 GHz | Preset point | Band 15, top of the window | ratio_errors | wake_count_errors |
|---|---|---|---|---|---|
| tt | band 12, VTUNE 0.3462 V | 4.487 GHz | 5.820 GHz | 0 | 0 |
| ss | band 14, VTUNE 0.3613 V | 4.497 GHz | 5.092 GHz | 0 | 0 |
| ff | band 7, VTUNE 0.3960 V | 4.486 GHz | 6.925 GHz | 0 | 0 |

Every divider at both points and every corner had its first FB edge after the second release on the first
prescaler edge, periods of exactly N, and no FB edge while RST was high. The presets now come from runs
started at the operating point, so the preset point lies within 0.35 % below 4.5 GHz.

| Corner | Preset search | Preset point | Band 15 point | Whole bench |
|---|---|---|---|---|
| tt | 80 s | 399 s | 319 s | 800 s |
| ss | 71 s | 327 s | 360 s | 761 s |
| ff | 75 s | 355 s | 285 s | 718 s |

`make divider-halfstep CORNER=tt`, run once on commit 891f46b (before the divider was reset while running),
gave the same counts and wakes at 1 ps, and the ring's fastest frequency 0.04 % apart.

## Bench time

Until commit 891f46b the bench released one divider after another, each after a reset of four input
periods with P and S changed in it, and repeated N = 12 at band 15 at 1 ps in every run; the CI run of
commit bc663a3 gave it 649 to 681 s a corner. It now runs the seven values of N as seven dividers in one
deck at each point, so the ring's settling and the resets are simulated once, and the half-step run is the
make target. Each divider runs, is reset for a prescaler cycle and is released, so the deck lasts 2.4 ns
plus two FB periods of N = 18 and its third edge. Judging an N on fewer than two FB periods is what a
shorter bench would need, and this bench never does that.
