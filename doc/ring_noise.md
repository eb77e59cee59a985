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
5. The loop's high-pass shapes the free-running phase noise. The loop is the plan's: Icp = 16 x 1.5 uA,
   R1 10 kohm, C1 10 pF, C2 0.25 pF, R3 3 kohm, C3 0.3 pF, N = 16, half a reference period of sampling
   delay, and Kvco measured at the operating point of the run.
6. The shaped phase noise is integrated from 10 kHz to 125 MHz into rms jitter.

The ring's share counts the stages, the band banks and the V-to-I. The taps, phase buffers and dummy
loads reach the ring nodes only through gate current, and BSIM-CMG gives that path implausibly large
values (micro-amperes per root hertz) at some frozen points, so their noise is left out. The bias cell
and the testbench's 3 kohm VTUNE resistor are printed as a separate group, since they belong to other
lines of the jitter budget.

Run the bench with:

```
make netlists
signoff sim signoff/durix.toml ring_noise --corner ss
```

## Results

RESULTS

## Against the budget

BUDGET

## Limits of the estimate

- The flicker and other offset-frequency noise is an upper bound, because the cycle mean is taken over
  magnitudes.
- The starved rails and the V-to-I are frozen with the ring nodes, so their noise reaches the nodes as a
  quasi-static current.
- The loop uses the plan's pump current and filter values with the measured Kvco. The pump's own spread
  over corners is not included.
- The phase buffers add their own jitter after the ring, which this bench does not estimate.
