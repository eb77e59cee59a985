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
   R1 9 kohm, C1 10 pF, C2 0.25 pF, R3 3 kohm, C3 0.3 pF, N = 16, half a reference period of sampling
   delay, and Kvco measured at the operating point of the run.
6. The shaped phase noise is integrated from 10 kHz to 125 MHz into rms jitter.

The ring's share counts the stages, the band banks and the V-to-I. The taps, phase buffers and dummy
loads reach the ring nodes only through gate current, and BSIM-CMG gives that path implausibly large
values (micro-amperes per root hertz) at some frozen points, so their noise is left out. The bias cell
and the testbench's 3 kohm VTUNE resistor are printed as two more groups, since they belong to other
lines of the jitter budget.

The noise bench makes the same ring run at ss and prints the same `ring_jitter_ps` from it, with the
planned loop of step 5, so CI judges the project row ring_jitter on the noise bench and leaves this bench
out. Run this bench, with its breakdown by group and by device, with:

```
make netlists
signoff sim signoff/durix.toml ring_noise --corner ss
```

## Results

The V-to-I in this release has 24 times the fins of its first size, with R1 and R2 at 208.3 ohm, and the
stages mirror a sixth of its reference. M60 removes the share of the bias's offset current that M11 carries,
so the bias's noise cancels in VBN. Its tuning current is the same in bands 6 to 15, as described in
`doc/failures/oscillator.md`. Run the bench at ss on it and you get the first column below, from one
`signoff sim` run on the schematic. The other columns are the earlier versions, each from one run of the
bench at ss on the schematic. Ring level means everything in `spice/ring.sp` (stages, banks, V-to-I, taps
and phase buffers driving 6 fF), and ring core means the stages and the V-to-I.

| Figure at ss (0.665 V, 125 C) | This release | Scaled by 24, band legs | First size |
|---|---|---|---|
| Band and VTUNE for 4.0 GHz | 11, 0.292 V | 11, 0.287 V | 10 |
| Kvco at the operating point | 2.72 GHz/V | 1.95 GHz/V | not kept |
| Loop bandwidth of the planned loop | 10.4 MHz | not kept | not kept |
| Ring level power | 4.36 mW | 4.59 mW | 0.58 mW |
| Ring core power | 4.23 mW | 4.45 mW | not kept |
| Free-running L(f) at 1 MHz | -80.8 dBc/Hz | -80.7 dBc/Hz | -74.5 dBc/Hz |
| Ring jitter after the loop, 10 kHz to 125 MHz | 3.01 ps | 3.47 ps | 6.94 ps |
| Stages, V-to-I and banks alone | 2.52, 1.63 and 0.22 ps | 2.92, 1.87 and 0.25 ps | 2.8 ps and 6.3 ps (V-to-I) |
| Bias cell and the testbench's VTUNE resistor | 2.05 ps | 2.46 ps | 11.8 ps |
| ngspice CPU time of the bench | 758 s | 643 s | not kept |

The ring's 3.01 ps is within the 3.5 ps that the jitter budget gives it at ss, so the project row
`ring_jitter` is met. It fell from 3.47 ps mostly because Kvco at ss rose from 1.95 to 2.72 GHz/V, which
widens the loop and suppresses more of the ring's own noise. The largest single devices are the V-to-I's
VMID branch diode M8 and its copy M2 (0.72 and 0.71 ps), the VBN diode M57 (0.63 ps) and each stage's
starving source (0.52 ps).

The bias cell and the VTUNE resistor still give 2.05 ps, mostly from the VMID divider's two 10 kohm
resistors, which set the V-to-I's centre current. That is over the 1.5 ps that the budget leaves for the
pump and bias together, and it stays open in `signoff/pending`.

The scaled V-to-I first failed the transistor loop at tt (loop bench, 2 ps step, 180 ns): it started 164 ps
off, drifted to 251 ps before it turned, and still moved 27 ps over its last 16 reference cycles, a hold
error of 17.7 ps against 5 ps. The preset was about 1 % off, because the tuning curves measured while VMID
was still recovering from the start of their transient, and the 480-fin VMID device of this V-to-I made
that kick larger. `doc/failures/oscillator.md` ("Preset 1 % off in the loop") has the runs that found it.
With the longer settle the loop bench at tt (schematic, 2 ps step, 180 ns) preset band 8 at VTUNE 0.3223 V, started
124.9 ps off and held within 1.01 ps over its last 16 reference cycles, with exactly 16 PH0 edges in each,
a final offset of -3.2 ps, 4.85 mW for the whole loop and 2518 s of ngspice CPU time. Its run with doubled
wire loads stopped on a singular-matrix warning at node nloadp7 and gave no figure.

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
