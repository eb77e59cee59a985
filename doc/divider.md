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

RESULTS

## Bench time

Until this release the bench ran each N at each point as its own deck, with 3 ns before the release and
1.1 x (2N + 6) input periods after it, and chose the preset with `tuning.preset` itself. That function
measures the ring alone at a 1 ps step, and each of its two or three decks starts with 20 ns of settling,
so it took 369 s at tt (a scratch run on this machine, schematic). The last CI run gave the bench 1682 to
1774 s of ngspice CPU time a corner.

The counted cycles now set the bench time. Each N at each point needs its release, two FB periods and a
short reset, so about 220 input periods at each point remain.
