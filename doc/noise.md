# Loop jitter

The `noise` bench estimates the integrated jitter of the whole loop at ss and 4.0 GHz (N = 16), from 10 kHz
to 125 MHz, which is where the specification sets its jitter limit. ngspice has no periodic noise analysis
and its devices are silent in a transient, so each source is taken from `.noise` of its own cell at its
operating points and carried to the output phase through the loop fitted at the corner. Every figure here
is an estimate from device noise and simulated sensitivities, on the schematic with wire loads, with
BSIM-CMG's default flicker coefficients because the kit's model cards carry none.

## Sources

| Source | Cells simulated | Operating points | Path to the output phase |
|---|---|---|---|
| Ring | ring_stage, band_bank, vtoi | 32 points over one cycle, weighted by the impulse sensitivity from 32 charge kicks | free-running phase noise, high-passed by 1 / (1 + G) |
| Bias | bias | the ring's 32 points (through IVTOI and VMID into the V-to-I), and the pump's two states | as the ring, and as pump current |
| Pump | charge_pump | DC with UP and DN both on, and both off, and the switch drivers at each edge | current into VCTRL, times 2 pi N / Icp, low-passed by G / (1 + G) |
| Filter | loop_filter (R1, R3, the HOLD clamp off) | DC, with VCTRL fed only by the pump | voltage at VTUNE, times Kvco / f, high-passed by 1 / (1 + G) |
| Reference buffer and PFD | ref_buffer, pfd, late_sampler as a load | every node on the traced edges, at its crossing | timing error at the PFD, times 2 pi f_out, low-passed by G / (1 + G) |
| Divider | tap_buffer, prescaler, counters | every node on the traced FB edge, at its crossing | as the reference buffer |

G is the open loop Icp Z(s) Kvco / (N s), with the sampling delay of half a reference period. The ring part
is the `ring_noise` bench's method, run by the same code (Ring phase noise, How the estimate is made). Its
frozen runs hold the bias cell too, so the bias noise that reaches the ring through the V-to-I comes from
the same runs. The testbench's VTUNE resistor in those runs is left out, because the filter line counts R3. From
the same ring run the bench also prints `ring_jitter_ps`, the ring's line of the budget shaped by the
planned loop, which the project row ring_jitter judges.

## Edge timing

The front end runs one transient with REF and FB in phase, each fed through 100 ohm with 20 ps edges. The
reference buffer drives the PFD and the LATE sampler, and the PFD drives the pump at code 16 with VCTRL
held at VMID. The divider runs at N = 16, clocked at 4 GHz through its tap buffer, as the model bench
measures it. From each switching node the bench traces back to the gate or channel neighbour that crossed
VDD/2 last within 150 ps before it, until it reaches the input. The edges traced are the pump's switch
gates turning on (from REF and from FB), the same gates turning off after the reset, and FB rising. The
release edges share the reset path, which moves UP and DN together, so the nodes that both of them share
are left out.

At each node's crossing every net is held at its voltage from the transient, and `.noise` gives the noise
current into the node's hold. The DC current of that hold is the current that charges the node, C times
its slew rate. The noise charge gathered over the time the edge takes to reach the threshold,
w = (VDD/2) / slew, divided by that current, is the edge's timing error. Its density is
S_i(f) w² sinc²(f w) / I². Each edge samples it once a reference period, so the part above 125 MHz folds
down as white. Gate shot noise is left out, as in the ring, because BSIM-CMG gives it implausibly large
values at some frozen points.

## Pump

Both pump currents flow into the filter for the longer of the UP and DN pulses in lock, a fraction D of
the reference period. Noise slower than the reference passes as D² of the on-state density, and the white
part, read near 1 GHz, folds down as D (1 - D) of its level. For the rest of the period the pump leaks
through its off switches, which is taken from the off state in the same way with 1 - D.

## Loop at ss

The bench fits the loop from the cells at the corner. Icp comes from a DC sweep of bias and pump, the filter
is as drawn times rscale and cscale, and Kvco is the slope of the tuning curve at the ring's operating point.

| Item | Value |
|---|---|
| Icp at code 16 | 27.77 µA |
| R1, C1 | 9.6 kohm, 14.4 pF |
| C2 | 0.300 pF |
| R3, C3 | 3.6 kohm, 0.360 pF |
| Band, VTUNE, Kvco | 12, 0.370 V, 2.822 GHz/V |
| Sampling delay | 2 ns |
| Bandwidth, phase margin | 12.18 MHz, 57.7° |

## Running it

```
make netlists
signoff sim signoff/durix.toml noise --corner ss
make noise-plot
```

`make noise` does all three. The bench writes `phase_noise.csv` into its run folder, and `make noise-plot`
draws `doc/plots/phase_noise_ss.png` from it with `tools/plots.py`. The jitter rows hold at ss alone, so
`signoff run` calls the bench at ss only.

## Results

The table comes from the `noise` bench at ss (0.665 V, 125 °C, passives +20 %) in the CI run of commit
6235455, on the schematic with the 1440-fin starving devices and the 8 kohm and 12 pF filter
(2026-12-22). The ring's tuning run and the front end ran at 2 ps and the kicks at 1 ps. It took 429 s of
CPU time on a machine that gave unchanged benches 1.42 to 1.52 times the CPU time of the run before.
`make noise-halfstep`, run once on commit 891f46b, gave 4.3846 ps in all and 3.1922 ps for the ring's line
at 1 ps, against 4.3723 and 3.2107 ps at 2 ps.

| Source | Jitter, ps rms | Budget, ps rms |
|---|---|---|
| Ring (stages, banks, V-to-I) | 3.03 | 3.5 |
| Bias | 2.70 | 1.5 with the pump |
| Pump | 1.28 | (with the bias) |
| Filter (R1, R3) | 0.95 | 1.2 |
| Reference buffer | 0.04 | 1.5 with the PFD |
| PFD | 0.27 | (with the reference buffer) |
| Divider | 0.12 | 1.0 |
| Total | 4.37 | 5 (stretch 4) |

The total meets the 5 ps limit and misses the 4 ps stretch goal. The bias reaches the output mostly through
the V-to-I (2.65 ps), and 0.49 ps through the pump. The bias and the pump together exceed the 1.5 ps that
the budget gives them. The ring's line of the budget, shaped by the planned loop rather than the corner's,
is 3.21 ps against its 3.5 ps share (`ring_jitter_ps`), against 3.16 ps in the run of commit bc663a3: the
2 ps step gives 0.02 ps of that, and the rest came with the ring run's start from the operating point.

Of the pump's 1.28 ps, the switch drivers' edges give 0.09 ps. The rest is current noise while both
currents flow. Its largest sources are the code switches that connect the gates of the 64-fin current
sources to their bias lines (NM59 and NM57), whose channel noise reaches those gates unfiltered.

The estimate leaves out the phase buffers, tap buffers and dummy loads, and sums the bias's paths through
the V-to-I and the pump as if they were uncorrelated. Both are open (`signoff/pending`, case.jitter_all_devices).

![Phase noise by source](plots/phase_noise_ss.png)

The plot is the same run, drawn by `make noise-plot`.

## Bias noise and VMID start-up

The bias and the pump together exceed the 1.5 ps that the jitter budget gives them, mostly through the
VMID divider's resistors (R2 and R3 of `bias`), whose noise reaches the ring through the V-to-I's centre
current. C1 of `bias` (1 pF) filters it only above about 32 MHz at tt. A larger C1 cannot be used on its
own, because VMID then rises too slowly after power-up:

- The bias must settle within the controller's bias wait of 64 reference cycles (256 ns). The
  `bias_startup` bench ramps VDD in 2 ns with every node at 0 V, the V-to-I and the pump's mirrors as loads,
  and the filter clamped to VMID as during the bias wait. The bias currents settle within 1 ns, but VMID
  reaches 1 % of its final value only after 515, 635 and 344 ns at tt, ss and ff with C1 as drawn,
  because it charges the filter's C1 (10 pF then, 12 pF now) through the clamp. At the end of the bias wait VMID is still 6.4,
  10.2 and 2.5 % low. With C1 at 10 pF VMID settles after 603 and 694 ns at tt and ss, and at 20 pF after
  678 and 733 ns (the same bench on edited copies of the schematic).
- The oscillator bench started the ring from a supply ramp and needed it running within 15 ns. With C1
  at 20 pF the ring gave only 5 PH0 edges in that time at ss (its start-up deck, run by hand on the edited
  schematic), so the bench would have failed. The start-up run now ends after seven full swings of PH0,
  at the latest 60 ns after the ramp plus eight periods of band 0, so a slow start costs only its own
  length. The 20 pF case was not run again.

In the run of an earlier release that this analysis used, with the pump at 1.32 ps, the bias had to fall from 1.80 to about 0.7 ps, and the runs of this release make the gap larger. A hand calculation of the divider's
noise through the loop in the table above scales its share by about 0.18 with C1 at 10 pF and 0.10 at
20 pF, which would do if the divider is most of the 1.73 ps. This was not confirmed with the noise bench,
because neither value can stay in the design. Meeting the budget therefore takes a VMID
that starts fast and is filtered in lock, for example a faster start-up path for VMID or a separate,
filtered VMID for the V-to-I, and both change more than `bias`.

`make bias-startup` runs the `bias_startup` bench at tt, ss and ff. No row uses it, so `signoff run`
leaves it out.

## Limits of the estimate

- The ring's own limits apply (Ring phase noise, Limits of the estimate).
- The window over which an edge gathers noise is taken from the slew at the threshold, which is an
  estimate of the time the node spends moving before it crosses.
- The trace takes the driver that switched last, which can add a node that only enables the edge (the
  PFD's inverted clock, for one), so the PFD figure errs high.
- The divider's tap buffer is fed a 20 ps edge, sharper than the ring node that drives it in the loop, so
  the tap buffer's first stage reads low.
- The pump's on state is its DC state with both switches on. A pulse of 48 to 59 ps does not settle it.
- The reference source's own phase noise lies outside the IP and is not included.
- The phase buffers add jitter after the loop, which this bench does not estimate.
