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

The hold error is the largest deviation from the mean phase error over the last 16 reference cycles. The
behavioural runs hold about 1 to 2 ps, which is the reading resolution of their bridges and coarse steps,
not a settling tail.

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
is this run, drawn by `tools/plots.py lock` from the settling record that the loop bench writes.
