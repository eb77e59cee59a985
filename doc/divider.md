# Divider bench

The `divider` bench runs the bias, the V-to-I, the ring with its taps and phase buffers, and the divider on
transistors, and judges the rows `divider_ratios` and `divider_wake`. Every N from 12 to 18 is checked at
two points of the ring: the preset for 4.5 GHz, and band 15 at the top of the control window, which is the
fastest clock that the band search can give the divider. `benches/divider.py` runs it, and the release
windows are measured by `durix/measure.py`.

## Runs

Every deck ramps VDD from 0 V in 100 ps and starts VMID at VDD/2 with `.ic`. RST, P, S, the band bits and
VTUNE come from sources through a resistor, and each rises with the supply. FB drives an inverter as the
phase detector's input. The maximum time step is 2 ps.

1. The preset is chosen by the rule of `tuning.preset` (three probe bands, then the nearest band and its
   neighbours, solved for VTUNE in the chosen band), but the ring is measured on CK in short decks of this
   bench, with the divider held in reset. Each deck settles for 1 ns and gives every point 0.25 ns and
   about two and a half periods. Band 15 at the top of the window joins the first deck, and its frequency
   sets the release plan at that point.
2. One deck at each point releases RST once for every N. Each release is planned for a ring 3 % slower
   than the measured frequency. It lasts 2N + 1 input periods and 150 ps, which reaches the third FB edge,
   and RST is then held for four input periods (at least 400 ps) before the next release. P and S change
   halfway through that interval. The first release comes at 1 ns.
3. The half-step check repeats N = 12 at band 15 with a 1 ps step, alone in its deck.

Each release is judged as follows. A release that reaches fewer than three FB edges counts as a miss, so a
ring slower than planned fails the row and never shortens the check.

| Figure | Passes when |
|---|---|
| Ratio (`ratio_errors`) | both FB periods after the release hold exactly N input edges, and no FB edge rises while RST is high (from 0.5 ns on) |
| Wake (`wake_count_errors`) | the first FB edge after the release comes on the first prescaler edge, and the second N input edges later |
| Half step (`step_check_ok`, `step_check_pct`) | N = 12 at band 15 divides the same at 1 ps, and its frequency is given against the 2 ps run |

## Results

Every figure below is from the divider bench on the schematic, run through `signoff sim` on this
release, one corner at a time. The CPU times are ngspice's own, taken on a machine shared with other
simulations.

| Corner | Preset for 4.5 GHz | Preset point | Band 15, top of the window | ratio_errors | wake_count_errors | Half step |
|---|---|---|---|---|---|---|
| tt | band 12, VTUNE 0.3420 V | 4.475 to 4.492 GHz | 5.794 to 5.821 GHz | 0 | 0 | same periods, 0.064 % |
| ss | band 15, VTUNE 0.3371 V | 4.487 to 4.498 GHz | 4.845 to 4.858 GHz | 0 | 0 | same periods, 0.047 % |
| ff | band 7, VTUNE 0.3814 V | 4.474 to 4.493 GHz | 6.992 to 7.037 GHz | 0 | 0 | same periods, 0.079 % |

Every release at both points and every corner had its first FB edge on the first prescaler edge, periods
of exactly N, and no FB edge while RST was high. The ring runs about 0.4 % faster for the first 10 ns,
while the bias settles from its `.ic`, and the survey reads it in that time, so the preset point settles
up to 0.6 % below 4.5 GHz.

| Corner | Survey | Preset point | Band 15 point | Half step | Whole bench |
|---|---|---|---|---|---|
| tt | 104 s | 612 s | 549 s | 133 s | 1397 s |
| ss | 114 s | 693 s | 673 s | 130 s | 1610 s |
| ff | 136 s | 753 s | 487 s | 119 s | 1494 s |

## Bench time

Until this release the bench ran each N at each point as its own deck, with 3 ns before the release and
1.1 x (2N + 6) input periods after it, and chose the preset with `tuning.preset` itself. That function
measures the ring alone at a 1 ps step, and each of its two or three decks starts with 20 ns of settling,
so it took 369 s at tt in a scratch run on the same shared machine. The last CI run gave that bench 1682
to 1774 s of ngspice CPU time a corner.

The counted cycles now set the bench time. Each N at each point needs its release, two FB periods and a
short reset, about 2N + 5 input periods in all. At tt the preset point simulated 57.3 ns in 612 s at a
2 ps step. A shorter bench would have to judge an N on fewer than two FB periods, which this bench never
does.
