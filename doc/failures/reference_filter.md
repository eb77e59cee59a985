# Reference filter in the V-to-I

The V-to-I takes the gate of its fixed-branch mirror (node quiet) from its diode through R3 (200 kohm),
with C1 (20 pF) to VDD, and M61 and M62 bypass R3 while HOLD is high. The filter's pole lies at 40 kHz, so
every bench that starts the ring away from its operating point with HOLD low must start quiet exactly
where it will settle. Three benches failed on that before they were changed.

## Phases bench: the ring stopped

The first seed stopped after one PH0 edge (signoff sim of the phases bench at tt on the tree of commit
90cdd7f). Each seed starts with `uic` from the nominal ring's saved node voltages, and VDD was left out of
them as a source node. With `uic` a capacitor starts from the node voltages given and takes 0 V for the
others, so C1 started with quiet 0.34 V above a VDD of 0 V and quiet sat at 1.04 V once VDD was applied.
That switched the fixed branch off. VDD is now kept in the saved state (commit 6d8ed6f), and the bench
read 1.864 ps at tt against 1.801 ps before the filter.

## Loop bench: the supply ramp moved quiet

The transistor loop at tt held only within 11.81 ps, with a static offset of -7.79 ps, against 3.32 ps
before the filter (signoff sim of the loop bench at tt on the tree of commit 90cdd7f). The loop deck
ramps VDD in 100 ps with HOLD low, and quiet was preset against VDD from the operating point. During
the ramp the mirror's gate charge moved quiet by -0.22 mV, about 0.6 % of the fixed current, and the
filter kept that offset through the run, so the loop started with a frequency error that then drifted.
A run of bias and ring alone through the same ramp, which moved quiet's preset by what the ramp put on
it (commit c1dacaa), left the loop at tt within 5.58 ps, still 0.74 mV of VTUNE away from its preset at
the end.

## Tuning runs: each staircase step moved quiet

The rest came from the preset itself. The tuning runs step the band and VTUNE in one transient with HOLD
low, and each step of VBN moved quiet through M2's drain capacitance for the rest of the run, so the
preset for 4.0 GHz came out 0.63 mV above its value before the filter (0.351933 against 0.351303 V at
tt). The band search runs with HOLD high, so the tuning runs now close the bypass too (commit 6d0c15c).
The preset is back at 0.351303 V, and the loop at tt held within 3.58 ps with a static offset of
-2.75 ps and 7.43 mW (signoff sim of the loop bench at tt on the tree of commit 6d0c15c, schematic). The
noise bench's kick and frozen runs keep HOLD low, as in lock, and start from the operating point.

## Cycles bench: the stand-in deck missed at ss

In the `.ci/run` of commit 23358da on a clean clone, the transistor cycles at ss started 7.52 ps off
against -1.88 ps in the model, ran 6.5 MHz slow (3.9905 against 3.9970 GHz before the filter), and counted
15 and then 17 PH0 edges in two reference periods, so lock_cycles read 2 against 0. The ramp run of bias
and ring alone had moved quiet's preset by +0.50 mV at ss, which did not match what the ramp does in the
whole durix_pll deck. A copy of the cycles deck itself through the ramp (commit 0f309e5) moved it by
+0.51 mV and still ran 6.7 MHz slow with the same two wrong counts, because at ss the V-to-I's diode is
still 0.3 mV above its operating point 5 ns after the ramp, and the copy aimed quiet at it. The gate stops
moving within the ramp, so `tuning.filter_preset` now runs the copy for 1 ns after the ramp and aims quiet
at the diode's operating point from `tuning.bias_state`. At ss and 125 °C the HOLD-low operating point
lies 0.18 mV higher again, from leakage through R3, which the 40 kHz filter reaches only after
microseconds, so a run of 100 ns starts at the HOLD-high point that the model's bands were fitted at.

## Band run at ss and -40 °C: no operating point

In the same CI run the 48-point band run at ss and -40 °C, which the oscillator and model benches share,
found no operating point (gmin and source stepping failed, "Timestep too small" on xbias.vbp), with HOLD
high and with HOLD low alike, so the seven rows there had no figure. With a nodeset of VDD/2 on the
V-to-I's diode and on quiet, beside the bias's own, it converges (`tuning.RING_NODESET`, commit 0f309e5;
signoff sim of the oscillator bench at ss and -40 °C).

## Drift bench at ff: singular matrix at the bypass

The drift bench at ff stopped in its 42.5 °C window run on "singular matrix: check nodes
xring.xvtoi.holdb and ivtoi", so temperature_span had no figure at ff (the `.ci/run` of commit 667d6bc,
and signoff sim of the drift bench at ff on the tree of commit a2b3de9). The warning came from the direct
Newton step of the operating point. ngspice then found the operating point by gmin stepping and ran the
transient to its end, but the bench's log check fails a run with a singular matrix outside a stepping.
The nodeset's values were not at fault. They are fractions of VDD, not values taken at the corner's
temperature, and the run stayed singular with ivtoi and quiet preset at their operating point of 0.3805 V.

A nodeset fixes its node during the first Newton steps, where every other node starts at 0 V. The
bypass's gate holdb had none, so its row held only the HOLD inverter (two fins a device) at zero bias,
and at ff and 42.5 °C the solver found it singular. The same deck at ff ran clean at 40, 45, -40 and
125 °C.
Short copies of the tuning deck, at each corner at nine temperatures from -40 to 125 °C with six first
bands and offsets, failed in this way at ff and 42.5 °C for three first points and nowhere else. A
nodeset on holdb alone contradicted HOLD, which still started at 0 V, and the band centres at ss and
-40 °C then found no operating point (signoff sim of the drift bench at ss on the tree of commit
6dd5580). That version went into commit 47856cc.

The tuning decks now preset HOLD at VDD and holdb at 0 V beside the other nodes
(`tuning.ring_nodeset`, commit d25c06f). Short copies of the tuning deck then found the operating point
in all 534 cases tried, every 7.5 °C from -40 to 125 °C at each corner, and at VDD ±10 mV at the
corner's own temperature, -40, 42.5 and 125 °C, with six first points each. The drift bench read the following.

| Corner | temperature_span_c | Run |
|---|---|---|
| tt | 98.55 °C | signoff sim on the tree of commit d25c06f |
| ss | 122.37 °C | signoff sim on the tree of commit d25c06f |
| ff | 114.98 °C | signoff sim on the tree of commit 7281679 with the change of d25c06f |

The fifteen transients of these runs, repeated without HOLD and holdb in the nodeset, reached the same
operating point, to the six digits that ngspice prints, on every node of the bias and the V-to-I. Only the floating nodes behind the
band banks' open switches, which leakage alone sets, moved, by up to 1.1 mV at -40 °C. The window
frequencies moved by up to 7.7 ppm at -40 °C and 0.3 ppm at 42.5 and 125 °C. The phases bench runs with
HOLD low and keeps `tuning.RING_NODESET`.
