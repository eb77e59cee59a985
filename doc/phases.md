# Phase spacing with mismatch

The eight phases PH0 to PH7 are the ring nodes n0 to n7, each through its own phase buffer. Node nk lags
n(k-1) by one stage delay, so in a perfect ring every adjacent spacing is an eighth of the period. Device
threshold mismatch moves the stage delays and the buffers' switching points, and the `phases` bench
measures what that does to the spacing, with no trim. The figure is from the schematic, with wire loads.

## How the bench works

The bench simulates the bias, V-to-I, ring stages, band banks, taps with their dummy loads and the phase
buffers, each buffer loaded by 6 fF and its own wire, as the oscillator bench does. It takes these steps
at each corner:

1. `durix.tuning.preset` chooses the band and VTUNE for 4.0 GHz.
2. One nominal run of 3 ns from a start with VMID and one ring pair set gives the voltage of every node.
3. Each of 40 fixed seeds (101 to 140) draws a threshold shift for every device from a normal
   distribution with a sigma of 15 mV divided by the root of its nfin, read from the netlist. Each
   instance of a cell gets its own copy of the cell, so that no two instances share a draw.
4. Each seed starts from the nominal node voltages with `uic`, settles for 0.75 ns and measures four
   cycles of the rising edges of PH0 to PH7 at half of VDD, with a 2 ps maximum step.
5. Each spacing error is the mean over those cycles of the time from PHk to PH(k+1), less the measured
   period over 8. The last spacing runs from PH7 to the next PH0 edge.
6. Each seed's errors are scaled to the 250 ps period (see below). For each of the eight spacings the
   mean and sigma over the seeds are taken, and `spacing_3sigma_ps` is the worst abs(mean) + 3 sigma.

The kit has no mismatch models, so the shift goes into BSIM-CMG's instance parameter `delvtrand`. A scratch
run at tt on one fin (Vgs 0.35 V, Vds 0.7 V) showed that a positive `delvtrand` lowers the threshold: +15 mV
raised the NMOS current from 6.60 uA to 7.88 uA and the PMOS current from 5.03 uA to 6.01 uA, and -15 mV
lowered them to 5.42 uA and 4.15 uA. The bench therefore writes `delvtrand` as the negated shift, so that a
positive shift slows the device. signoff passes the cells' device lines with their `nfin` and `l`, renamed
to N for the OSDI device, and the bench adds `delvtrand` to each line of its copies.

The free-running period of a seed moves with the bias and V-to-I mismatch, from 203 ps to 300 ps at tt
with VTUNE fixed, which the band and VTUNE would take out in the locked loop. The bench scales each
seed's spacing errors by 250 ps over its own period, since the errors of a starved ring follow its stage
delay, and prints the unscaled figure as `unscaled_3sigma_ps` beside it. The scaling is first-order. A
scratch run of seed 101 at tt (band 10) ran at 273.4 ps with the preset VTUNE of 0.3439 V and at 249.0 ps
with VTUNE at 0.439 V, and the scaled errors of the first were 0 % to 8 % larger than the errors of the
second (2.33 ps against 2.17 ps on the largest spacing).

Run the bench with:

```
make phases CORNER=tt
make phases-halfstep CORNER=tt
```

The second target reruns the same seeds with a 1 ps maximum step. Set `DURIX_PHASES_ONLY` to a pattern
of device paths (for example `xph` or `xstage.*\.nm[12]$`) to vary only those devices, which splits the
sigma by group. The bench writes every seed's period and raw spacing errors to `spacing.csv` in its run
folder.

## Results

Every figure below is from the `phases` bench on the schematic in the CI run of commit dbe972f, with
1440-fin starving devices. The systematic part is the largest abs(mean) over the spacings and the sigma is
the largest sigma.

| Corner | Band, VTUNE | spacing_3sigma_ps | Unscaled | Systematic | Largest sigma | Period over seeds |
|---|---|---|---|---|---|---|
| tt (0.70 V, 25 C) | 10, 0.3448 V | 2.16 ps | 2.12 ps | 0.17 ps | 0.69 ps | 232.3 to 250.5 ps |
| ss (0.665 V, 125 C) | 12, 0.3702 V | 1.81 ps | 1.79 ps | 0.12 ps | 0.60 ps | 237.2 to 251.5 ps |
| ff (0.735 V, -40 C) | 6, 0.3474 V | 2.73 ps | 2.67 ps | 0.22 ps | 0.85 ps | 228.3 to 250.3 ps |

The limit is 3 ps at every corner. With 40 seeds the systematic part is mostly the sampling error of the
mean (about sigma over the root of 40, or 0.18 ps at tt). The nominal run of the same bench, measured
afterwards from its data, had no spacing error above 0.03 ps at tt, 0.05 ps at ss and 0.02 ps at ff.

## Convergence

The `phases` bench at tt with the maximum step halved to 1 ps (`make phases-halfstep`), on the 96-fin
starving devices of the first design, gave 3.677 ps against 3.676 ps at 2 ps, in 1288 s of CPU time. No seed's spacing error moved by more than 0.04 ps, and
no period by more than 0.1 ps, so the 2 ps step is kept.

A scratch run of seed 101 at tt (band 8, VTUNE 0.3252 V, the earlier phase buffer) agreed within 0.06 ps
on every spacing between a settling time of 0.75 ns and one of 3 ns. Without mismatch the spacing errors
were at most 0.04 ps after 0.75 ns.

## Larger starving devices

The ring stages' starving devices M1 and M2 have 1440 fins, and the V-to-I's starving references M57, M58
and M59 have 8640, so that the 6:1 mirror ratio and the stage current are those of the first design, whose
starving devices had 96 fins and gave 4.00, 2.96 and 4.78 ps at tt, ss and ff. The records "Phase spacing,
attempt 1" to "attempt 3" give the three sizes that were tried (480, 1920 and 1440 fins). 1920 fins met the
row as well, but the model then lost lock at ss, because reference edges were lost on the way into its
logic, and the bias's jitter share grew to 2.86 ps.

Most of a starving device's error takes one form. The edge that raises the even phases is pulled down in
stages 1 and 3 and up in stages 2 and 4, and the edge that raises the odd phases the other way round, and
only the keepers hold the two edges half a period apart. A stage whose source and sink are unequal makes
one edge faster than the other, so the even phases move against the odd ones and adjacent spacings err in
opposite directions. A shift common to every stage cancels, which is why the V-to-I adds almost nothing.

## What the figure needs

With 96 fins the ring stages' starving devices (M1 and M2) set most of the sigma at tt. Five times their
fins gave 2.99 ps at tt, which left no margin, fifteen times 2.16 ps and twenty times 2.04 ps. From 1440
fins on, the part of the sigma that does not alternate (0.39 to 0.51 ps a spacing at tt) is the larger,
and the earlier scratch runs put most of it in the phase buffers and the ring's inverters. The tap
buffers and the band banks add less than 0.02 ps each. The phase buffer's input devices have eight times
their original fins. The scratch runs that varied one group of devices at a time are under "Phase buffers
and starving devices over their share" in Phase spacing failures. The 0.27 ps of margin at ff would grow
most by cutting that part, at some cost in frequency range.
