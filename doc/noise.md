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
| Icp at code 16 | 26.86 µA |
| R1, C1 | 9.6 kohm, 14.4 pF |
| C2 | 0.300 pF |
| R3, C3 | 3.6 kohm, 0.360 pF |
| Band, VTUNE, Kvco | 12, 0.311 V, 2.625 GHz/V |
| Sampling delay | 2 ns |
| Bandwidth, phase margin | 10.85 MHz, 58.8° |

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

The table comes from the `noise` bench at ss (0.665 V, 125 °C, passives +20 %) in the clean-clone CI run
of commit b003820 (2026-12-25), on the schematic with the V-to-I's transmission-gate legs and the pump unit
of 5 Vgs-over-R fins and 3 long PTAT fins. The ring's tuning run and the front end ran at 2 ps and the kicks at 1 ps.
It took 257 s of CPU time.
`make noise-halfstep`, run once on commit 891f46b, gave 4.3846 ps in all and 3.1922 ps for the ring's line
at 1 ps, against 4.3723 and 3.2107 ps at 2 ps.

| Source | Jitter, ps rms | Budget, ps rms |
|---|---|---|
| Ring (stages 2.67, banks 0.18, V-to-I 1.32) | 2.98 | 3.5 |
| Bias (0.59 through the V-to-I, 0.36 through the pump) | 0.69 | 1.5 with the pump |
| Pump | 1.24 | (with the bias) |
| Filter (R1, R3) | 0.93 | 1.2 |
| Reference buffer | 0.03 | 1.5 with the PFD |
| PFD | 0.26 | (with the reference buffer) |
| Divider | 0.11 | 1.0 |
| Total | 3.45 | 5 (stretch 4) |

The total meets the 5 ps limit and the 4 ps stretch goal. Before the filter the bias gave 3.06 ps and the
total was 4.56 ps (CI run of commit 4548e5e). The V-to-I's line includes the filter resistor R3. The ring's
line of the budget, shaped by the planned loop rather than the corner's, is 3.14 ps against its 3.5 ps
share (`ring_jitter_ps`).

Of the pump's 1.24 ps, the switch drivers' edges give 0.09 ps. The rest is current noise while both
currents flow. Its largest sources are the code switches that connect the gates of the 64-fin current
sources to their bias lines (NM59 and NM57), whose channel noise reaches those gates unfiltered.

The estimate leaves out the phase buffers, tap buffers and dummy loads, and sums the bias's paths through
the V-to-I and the pump as if they were uncorrelated. Both are open (`signoff/pending`, case.jitter_all_devices).

![Phase noise by source](plots/phase_noise_ss.png)

The plot is the same run, drawn by `make noise-plot`.

## Reference filter

The ring's fixed starving current is copied from the bias's Vgs-over-R reference (M11 to M14 and M9 of
`bias`). Those devices run at about 0.2 µA a fin, in weak inversion, where white current noise is 2qI
whatever the fin count, so more fins do not lower it. Before the filter they gave 3.03 ps of the bias's
3.06 ps at ss, through the V-to-I. The V-to-I therefore takes the gate of its fixed-branch mirror (M2 and
M3 of `vtoi`, node quiet) from its diode M1 through R3 (200 kohm), with C1 (20 pF) to VDD. The pole lies at
40 kHz, far under the loop bandwidth of 9 to 12 MHz, and the loop's high-pass removes what passes below it.
C1 goes to VDD so that the mirror's source-gate voltage, and with it the fixed current, holds against
supply ripple above the pole.

The filter resistor's own noise passes below the pole, and the mirror's gm/I of about 25 per volt turns it
into current noise, so R and C were weighed with `.noise` runs of the bias, the V-to-I in band 7 at VMID
and one 1440-fin starving device at ss. These were one-off decks on the cells of commit 4548e5e with the
filter edited in, not kept in the project. The table gives the starving current's noise over its DC value,
per root hertz.

| Filter | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|
| None | 8.7e-8 | 7.9e-8 | 7.8e-8 |
| 40 kohm and 15 pF before M9's gate in `bias` (265 kHz) | 6.1e-7 | 1.7e-7 | 5.0e-8 |
| 40 kohm and 15 pF before the V-to-I's mirror | 2.8e-7 | 8.5e-8 | 4.2e-8 |
| 100 kohm and 20 pF before the V-to-I's mirror | 2.9e-7 | 5.5e-8 | 4.1e-8 |
| 200 kohm and 20 pF before the V-to-I's mirror (drawn) | 2.4e-7 | 4.9e-8 | 4.1e-8 |

A filter before M9's gate leaves M9's own noise, and a pole of a few hundred kHz lets the resistor's noise
through near the loop bandwidth. Before the mirror, with the pole at 40 kHz, what is left at 10 MHz is the
starving device itself and the V-to-I's output mirror.

The filter would take microseconds to settle, so M61 and M62 of `vtoi` (48 fins each) short R3 while HOLD
is high. HOLD is high from reset through the bias wait, the band search and the alignment, and in every
restart, so C1 follows the reference within the bias wait. In lock and in standby HOLD is low and the
filter is in. The `bias_startup` bench ramps VDD in 2 ns with every node at 0 V and HOLD high. The bias
settled within 1 % after 42.96, 67.60 and 25.63 ns at tt, ss and ff, against 40.44, 59.50 and 24.93 ns
before the filter (CI run of commit 4548e5e; after it, signoff sim on the tree of commit 90cdd7f). The `hold_restart` row read 0.193 counts at
ss, against 0.163 before (same tree).

A deck that starts from a supply ramp with HOLD low must preset the filtered gate. `tuning.bias_state`
gives it against VDD, because C1 holds the source-gate voltage through the ramp, and `tuning.filter_preset`
corrects it from a short copy of the deck through the ramp, against the diode's operating point. A deck that starts with `uic` from a saved state
must keep VDD in it for the same reason. `doc/failures/reference_filter.md` gives the failures behind these
rules.

`make bias-startup` runs the `bias_startup` bench at tt, ss and ff.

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
