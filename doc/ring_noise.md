# Ring phase noise

The ring's phase noise is an estimate from device noise and simulated sensitivities, because ngspice has
no periodic noise analysis and its devices are silent in a transient. The kit's model cards carry no noise
section, so flicker noise comes from BSIM-CMG's default coefficients. Every figure below is from the
schematic, with wire loads, and names the run that made it.

## How the estimate is made

The `ring_noise` bench works on bias, V-to-I, ring, taps and loaded phase buffers, as the oscillator bench
does, at the band and VTUNE that `durix.tuning.operating_point` chooses for 4.0 GHz. It takes these steps:

1. One transient puts 32 charge kicks of 0.2 fC on ring node n0, 3.618 periods apart, so that their
   phases spread over the cycle. The run starts from the operating point and settles 6 ns first. A least
   squares fit of the rising edges of n0 gives the phase shift of each kick, and so the impulse sensitivity
   of n0 in rad/C. The fit fails the bench when its residual exceeds 50 fs.
2. Every other node takes the sensitivity of n0, shifted by its measured lag (an eighth of a period a
   node).
3. At 32 points spread over the last cycle before the first kick, every ring node is held at its voltage
   and `.noise` runs from 1 kHz to 10 GHz. The output sums the nodes' currents, each weighted by its
   sensitivity at that point, so each device's contribution comes out in rad/s per root hertz.
4. Noise at the offset frequency reaches the phase through the cycle mean of its weight, and noise near
   the carrier folds down through the rest of the weight, as in Hajimiri and Lee, "A General Theory of
   Phase Noise in Electrical Oscillators". Because `.noise` gives no sign, the cycle mean is taken
   over magnitudes, which makes the offset part an upper bound.
5. The loop's high-pass shapes the free-running phase noise. The loop is the planned one: Icp = 16 x 1.5 uA,
   R1 10 kohm, C1 10 pF, C2 0.25 pF, R3 3 kohm, C3 0.3 pF, N = 16, half a reference period of sampling
   delay, and Kvco measured at the operating point of the run.
6. The shaped phase noise is integrated from 10 kHz to 125 MHz into rms jitter.

The ring's share counts the stages, the band banks and the V-to-I. The taps, phase buffers and dummy
loads reach the ring nodes only through gate current, and BSIM-CMG gives that path implausibly large
values (micro-amperes per root hertz) at some frozen points, so their noise is left out. The bias cell
and the testbench's 3 kohm VTUNE resistor are printed as two more groups, since they belong to other
lines of the jitter budget.

Run the bench with:

```
make netlists
signoff sim signoff/durix.toml ring_noise --corner ss
```

## Results

The V-to-I in this release is the one at its first size. On it the `ring_noise` bench at ss (band 10,
4.0 GHz) estimated 6.94 ps for the ring after the loop, with 0.58 mW in the ring level and -74.5 dBc/Hz at
1 MHz. The V-to-I gave 6.3 ps of that and the stages 2.8 ps, and the bias cell reached the ring at 11.8 ps
through the offset current that the V-to-I copies into VBN. That is over the 3.5 ps that the jitter budget
gives the ring at ss, so the project row `ring_jitter` stands open in `signoff/pending`. These figures
come from that first run of the bench, on the schematic. A later `signoff sim` run at ss on the same cells,
with the fixes to the kick fit, gave 6.96 ps for the ring (2.74 ps from the stages, 6.39 ps from the V-to-I
and 0.26 ps from the banks), and 12.3 ps for the bias cell. It took 573 s of ngspice CPU time.

A V-to-I scaled by 24, with one more device that removes the offset share carrying the bias's noise, was
tried. Its figures, from one `signoff sim` run of the bench at each corner on the schematic, were these.
Ring level means everything in `spice/ring.sp` (stages, banks, V-to-I, taps and phase buffers driving 6 fF),
and ring core means the stages and the V-to-I.

| Figure | ss (0.665 V, 125 C) | tt (0.70 V, 25 C) |
|---|---|---|
| Band and VTUNE for 4.0 GHz | 11, 0.287 V | 8, 0.320 V |
| Kvco at the operating point | 1.95 GHz/V | 3.37 GHz/V |
| Ring level power | 4.59 mW | 4.94 mW |
| Ring core power | 4.45 mW | 4.79 mW |
| Free-running L(f) at 1 MHz | -80.7 dBc/Hz | -81.8 dBc/Hz |
| Ring jitter after the loop, 10 kHz to 125 MHz | 3.47 ps | 2.48 ps |
| ngspice CPU time of the bench | 643 s | 741 s |

At ss the ring's 3.47 ps split into 2.92 ps from the stages, 1.87 ps from the V-to-I and 0.25 ps from the
banks. The bias cell and the testbench's VTUNE resistor gave 2.46 ps, mostly from the VMID divider's two
10 kohm resistors, which set the V-to-I's fixed starving current. That is over the 1.5 ps that the budget
leaves for the pump and bias together.

The scaled V-to-I is not in this release. With it, the transistor loop at tt (loop bench, 2 ps step,
180 ns) started 164 ps off, drifted to 251 ps before it turned, and still moved 27 ps over its last
16 reference cycles, a hold error of 17.7 ps against 5 ps. The same bench on the first V-to-I held within
1.08 ps. The cause was not found before the release: the 480-fin tuning device loads VTUNE, and the
preset taken from the tuning curves left the loop about 0.5 % off frequency. The ring's current, and the
VMID noise path, stay open in `signoff/pending`.

## Limits of the estimate

- The flicker and other offset-frequency noise is an upper bound, because the cycle mean is taken over
  magnitudes.
- The starved rails and the V-to-I are frozen with the ring nodes, so their noise reaches the nodes as a
  quasi-static current.
- The loop uses the planned pump current and filter values with the measured Kvco. The pump's own spread
  over corners is not included.
- Only n0 is kicked. The other nodes take its sensitivity, shifted by their lags, which the ring's
  symmetry allows because every node carries the same bank, tap and phase buffer.
- The phase buffers add their own jitter after the ring, which this bench does not estimate.
