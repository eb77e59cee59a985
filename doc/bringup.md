# Loop bring-up

The loop was closed on behavioural blocks first, and each block was then replaced by its transistors
while the loop stayed locked. Every run below settles from a 150 ps phase step at N = 16 and 4.0 GHz at
the typical corner, with the testbench of `benches/loop.py`: VDD ramps from 0 V, the filter and VMID start
at their preset voltages, and the pump is enabled a quarter of a reference period before the reference
edge that leads a settled FB edge by 150 ps. The stand-ins are in `spice/behavioural.sp`: a quadrature
oscillator of 3 GHz/V with bands 0.347 GHz apart, a digital counter between bridges, a PFD of XSPICE
flip-flops, an ideal pump current and the planned filter. The oscillator stand-in was preset to band 7 at
VTUNE 0.374 V.

| Step | Transistors | Maximum step | Hold error | Final offset | ngspice CPU |
|---|---|---|---|---|---|
| 1 | none | 4 ps | 1.71 ps | -1.5 ps | 9 s |
| 2 | bias, charge_pump, pump-enable inverter | 4 ps | 1.77 ps | -2.1 ps | 341 s |
| 3 | as 2, with ref_buffer, pfd and loop_filter | 3 ps | 1.33 ps | -3.4 ps | 583 s |
| 4 | as 3, with prescaler and counters | 2 ps | 1.21 ps | -3.7 ps | 1113 s |
| 5 | every block, with an earlier iteration of the ring cells | 1.5 ps | 2.08 ps | -5.7 ps | 3681 s |
| 6 | every block, with the committed ring cells | 1.5 ps | 0.44 ps | -1.6 ps | 5061 s |
| 7 | as 6, with the late sampler and the divider's wake change, 180 ns | 2 ps | 1.15 ps | -3.8 ps | 2561 s |

In these runs the hold error was the largest deviation from the mean phase error over the last 16
reference cycles, and the final offset that mean, so a run still in the filter's tail could read well. The
bench now reads the largest absolute error (see below). The behavioural runs hold about 1 to 2 ps, which is
the reading resolution of their bridges and coarse steps.

The first attempt at step 4 released the divider 2 ns after a start from the loop's operating point. The
counters then ran at the prescaler's rate for about seven FB edges before their state settled, and the
first of those edges was taken as the reference pair, so the loop started with a 1.2 ns error and slipped.
The testbench now ramps VDD from 0 V, because the TSPC divider has no operating point of its own, and it
takes the reference pair at the first FB edge whose period and the one before it agree within 1 % and lie
within 10 % of N input cycles.

Step 5 ran every block on transistors, with the ring cells of an earlier design iteration (the same
topology, with smaller keepers and a different V-to-I than the committed cells), preset by hand to band 8
at VTUNE 0.390 V from that iteration's tuning table. It settled from 140 ps to a mean offset of -5.7 ps
and held within 2.08 ps over the last 16 reference cycles, at 4.0 GHz and 0.63 mW. The main run took
3681 s of ngspice CPU time, and the probe run before it about 330 s. `doc/plots/lock_transient_tt.png`
was drawn from that run at the time.

Step 6 is the loop bench itself, `signoff sim signoff/durix.toml loop --corner tt`, on the committed ring
cells, with the band and VTUNE that the bench measured at tt (band 8, VTUNE 0.3254 V, about 25 mV below
VMID). It ran for 300 ns after the first reference edge with a 1.5 ps maximum step. The reference now
starts from the second FB edge after the divider's release (see below), so the run needed no probe. It
settled from 140.6 ps to a mean offset of -1.6 ps and held within 0.44 ps over the last 16 reference
cycles, with exactly 16 PH0 edges in each of them, at 4.000 GHz and 0.727 mW. The same bench with doubled
wire loads preset band 9 and held within 0.60 ps at 0.745 mW. Each run took about 5000 s of ngspice CPU
time on a machine shared with other simulations. `doc/plots/lock_transient_tt.png` is the tt run, drawn
by `tools/plots.py lock` from the settling record that the loop bench writes.

The error is within 11 ps of its final value 90 ns after the step and then decays with the R1 C1 time
constant of about 100 ns, so the hold window of the last 16 cycles reads about 2 ps from 180 ns on. The
bench in CI therefore runs 180 ns after the first reference edge with a 2 ps maximum step. On the same
cells that version held within 1.08 ps at tt and 1.90 ps with doubled wire loads, at 0.727 mW, in 2622 s
of ngspice CPU time, about half of the longer run. `make loop-halfstep` repeats it with a 1 ps step, and
has not been run yet.

Step 7 is the same bench after the late sampler joined the analog top and the divider took its wake
change: it started 142.5 ps off and held within 1.15 ps at 0.729 mW, with exactly 16 PH0 edges in every
period of the hold window and LATE low throughout it, in 2561 s, and within 1.97 ps with doubled wire
loads in 2490 s.

Step 8 is the same bench on the V-to-I scaled by 24, the larger phase buffers and R1 at 9 kohm, ending
150 ns after the first reference edge, so that it fits the CPU budget. In the CI run on a clean clone of
this release it preset band 10 at VTUNE 0.3387 V, started 123.1 ps off, settled to a mean offset of
-10.1 ps and held within 2.97 ps over the last 16 reference cycles, with exactly 16 PH0 edges in each, at
5.01 mW for the whole loop, in 2187 s of ngspice CPU time. The wider V-to-I loads VTUNE, and the loop's
tail now decays more slowly, which the offset shows. These were the figures of that release's README.

## Starting the reference without a probe

The ring's phase when the divider is released is not known in advance, so an earlier version of the
bench ran the first 30 ns once as a probe, found a settled FB edge and placed the reference ahead of it in
the main run. The bench now counts FB edges after the release with two XSPICE flip-flops. A first ramp of
1 V/ns times the FB period from the first FB edge to the second and then holds it, and a second ramp starts
on the second FB edge. REFCLK and the pump enable are functions of the second ramp less the held period, so
the first reference edge falls the lead before the second FB edge plus one FB period, which is where the
third FB edge comes while the ring's frequency holds. The reference then runs free at exactly 4 ns, and
the pump is enabled a quarter period ahead of that first edge. `tests/test_reference_start.py` drives the
circuit with FB periods of 3.98 and 4.03 ns and finds the same lead for both, short by about 4 ps of FB
sensing. A version that timed the reference from the second FB edge alone started the loop 1.9 ps off for
a lead of 30 ps at tt, because the ring still ran fast from the supply ramp's kick on VTUNE.

## The loop bench in CI

The loop bench first runs REF's path inside durix_pll alone at the corner (the reference buffer, with the
PFD, the LATE sampler and the wire on REF) from the same REFCLK source, and places REFCLK earlier by that
delay, 10.4 ps at tt and 12.1 ps with doubled wire load. The start circuit also takes out its own 3.5 ps of
bridge delay. It asks for 36.5 ps at the PFD, and the ring's short first FB period after the supply ramp
adds about 4 ps, so the loop started 40.2 ps off at tt and 41.0 ps with doubled wire load. It held within
3.32 ps and 4.57 ps (window means -2.75 and -3.53 ps), at 7.43 and 7.50 mW, with 1470 and 1491 s of
ngspice CPU (signoff sim of the loop bench at tt on the tree of commit 8b45b07, schematic). Before this the
lead was placed at REFCLK, and the CI run of commit f34ee04 started 25.8 ps off at the PFD, under the
bench's floor, and gave no figure.

The loop bench in earlier releases led by 36 ps at REFCLK and settled for 230 ns after the reference starts, with a 2 ps
maximum step. It fails if the loop starts less than 30 ps off in phase. The hold error is the largest
absolute phase error over the last 16 reference cycles, static offset included. The bench also prints
these figures of the tail.

| Figure | Meaning |
|---|---|
| `static_offset_ps` | Asymptote of a + b exp(-t / tau) fitted to the last 24 phase errors |
| `tail_tau_ns` | Time constant tau of that fit |
| `hold_slope_ps_per_cycle` | Slope of a least-squares line through the last 16 phase errors |
| `hold_mean_ps` | Mean of the last 16 phase errors |

While the tail still decays over the hold window, its mean is not the static offset. Note that the fit
must start after the undershoot, because a single exponential fitted across it reads an asymptote far
off. When the undershoot falls inside the last 24 cycles, or the fit leaves tau uncertain by more than
half (a tail already settled into noise, for example), the bench prints why and reports neither
`static_offset_ps` nor `tail_tau_ns`.

At tt the loop started 41.37 ps off and held within 4.06 ps. Over its last 24 cycles the error decays with a
time constant of 95.6 ns toward -0.22 ps, which is the static offset, while the hold window's mean is
-3.01 ps and its slope +0.115 ps a cycle (signoff sim of the loop bench at tt on the tree of commit e8e077f,
schematic, 1913 s of CPU). The hold window still lies on that tail, so lock_typical and lock_wire2x are
conservative by about 3 ps. The run was not lengthened, because its CPU is the sign-off's largest.
In the CI run of commit abafdf6, on the cells with the V-to-I's transmission-gate legs and with 260 ns of
settling, the loop at tt started 38.93 ps off and held within 2.80 ps, with a 67.7 ns tail toward
-1.02 ps, a window mean of -2.22 ps and a slope of +0.072 ps a cycle (schematic, 1910 s of ngspice CPU). With doubled wire load it started
40.42 ps off and held within 3.60 ps, with a 67.8 ns tail toward -1.00 ps and a window mean of -2.72 ps.

A run with a 48 ps lead at tt (`signoff sim signoff/durix.toml loop --corner tt`, 2026-12-22,
schematic) started 48.1 ps off, undershot to -6.4 ps near 100 ns and held within 3.92 ps, with the error
still decaying from -3.9 to -2.3 ps over the hold window. With doubled wire load it started 46.3 ps off
and held within 3.22 ps. Each took about 1990 s of ngspice CPU time. The lead was then cut to 36 ps so that
the tail is smaller at the same settling time. In the CI run of commit bc663a3 the loop started 36.1 ps
off, undershot to -4.7 ps near 104 ns and held within 3.14 ps, with a mean of -2.50 ps over the window and
the error still easing from -3.1 to -1.9 ps, with exactly 16 PH0 edges in every period of the window and
LATE low. With doubled wire load it started 34.3 ps off and held within 2.58 ps. The transistor runs took
1995 and 1980 s of ngspice CPU time.

The tuning runs then began to start from the operating point (commit 1cf1c06), and the preset moved from
0.3448 V to 0.3451 V, 0.2 mV below the 0.34533 V at which the loop settles instead of 0.5 mV. In the CI
run of commit 6235455 the loop started 36.6 ps off as before, but undershot to -8.2 ps at 96 ns and held
within 4.37 ps, with a mean of -3.27 ps over the window and the error still easing from -4.4 to -2.5 ps,
16 PH0 edges in every period of the window and LATE low. A ring that starts slow keeps adding FB lag while
the loop pulls in, which works against the type-2 loop's overshoot, so the preset nearer lock gives the
deeper undershoot. With doubled wire load the preset stayed at 0.3393 V, and the loop started 34.7 ps off,
undershot to -3.2 ps at 128 ns and held within 2.51 ps. The row still holds at tt, with 0.63 ps of margin.
The transistor runs took 2842 and 2826 s of ngspice CPU time on a machine that gave unchanged benches 1.42
to 1.52 times the CPU time of the run before (`doc/failures/ci_time.md`).

`make loop-start150` runs the same bench with a 165 ps lead and 360 ns of settling at `CORNER`. Its run at
tt on commit bc663a3 (schematic, 2026-12-22) started 165.0 ps off, undershot to -23.5 ps at 88 ns, stayed
within 5 ps from 228 ns on and held within 2.26 ps over the last 16 reference cycles, with a mean of
-1.87 ps, exactly 16 PH0 edges in every period of the window and 5.25 mW. Its transistor run took 3055 s
of ngspice CPU time at low priority beside a CI run.

## Wake from standby on transistors

`make loop-wake` runs the whole transistor loop through standby and wake at `CORNER`, with the release
sequence of `durix_ctrl`. The loop starts in lock as in the loop bench, with the band and VTUNE of
`tuning.preset` for 4.0 GHz, the filter preset to that VTUNE, and the reference started from the second FB
edge so that its first edge leads the third FB edge by 10 ps, the offset at which the loop bench settled
at tt. The controller's outputs are functions of the same ramp as REFCLK, 40 ps after the reference edge
that clocks them, to stand for the reference buffer and a flip-flop's clock-to-output delay.

| Reference edge | DIV_RST | PUMP_EN and PFD | PH_EN |
|---|---|---|---|
| 1 to 3 | low | enabled | high |
| 4 (standby) | rises | off, PFD held in reset | falls |
| 5 (two ALIGN cycles) | high | off | rises |
| 7 (ACQUIRE) | falls | rises at the falling REF edge that follows | high |
| 8 to 17 | low | enabled | high |

HOLD stays low throughout, so the filter keeps its charge and the ring keeps running. The bench prints
the phase error of the locked pairs before standby, the FB edges seen while DIV_RST was high, the
prescaler edge that raises the first FB edge after the release and the input edges to the second, the
delay from reference edge 7 to the first FB edge in VCO periods, and the phase error of every pair that
the PFD sees after PUMP_EN rises.

One run at tt (`make loop-wake CORNER=tt`, schematic, 951 s of ngspice CPU) printed these figures. The
loop had not settled before standby, so its last pairs read -16.1, -17.9 and -14.9 ps.

| Figure | tt |
|---|---|
| FB edges while DIV_RST was high | 0 |
| Prescaler edge that raises the first FB edge after the release | 1 |
| Input edges from the first FB edge to the second | 16 |
| First FB edge after reference edge 7 | 119.8 ps, 0.48 VCO periods |
| Phase error of pairs 1 to 10 after PUMP_EN | +122.5, +115.0, +101.5, +85.6, +69.6, +54.7, +41.3, +29.8, +20.3, +12.4 ps |

The wake starts within half a VCO period, and the error falls steadily with no slip.
