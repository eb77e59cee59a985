# Pump current spread, attempt 4: a low-density core, a 64-unit input and a refitted mix

## Change

After attempt 3 the core's NMOS pair, the PTAT copy M16 and the pump's replica path set most of the
spread. For a device of current I at J a fin, sigma(dI/I) is (gm/I) x 15 mV x root(J / I), so at a given
current only a lower (gm/I) x root(J) helps, and in weak inversion that means a lower density. The
schematic of commit f1322c8 changes these devices:

| Cell | Device | Attempt 3 | Attempt 4 |
|---|---|---|---|
| bias | M1, M2 (core pair) | 128, 512 fins, K = 4 | 1280, 10240 fins, K = 8 |
| bias | R1 | 818.75 ohm | 1136 ohm |
| bias | M6, M10 (vbn copies) | 8, 10 fins | 80, 100 fins |
| bias | M8 (flat copy), M16 (PTAT copy) | 128, 64 fins | 237, 1546 fins |
| charge_pump | M1, M2 (input mirror) | 1536 and 768 fins, 1 um | 6400 and 1600 fins, 3 um |
| charge_pump | M3, M10 | 1188, 1152 fins, 3 um | 2376, 2304 fins, 6 um |
| charge_pump | down legs | 72 fins a unit, 3 um | 144 fins a unit, 6 um |
| charge_pump | M12 to M15 (replica OTA) | 4 fins | 32 fins |

The core still draws 64 uA a branch, now at 0.05 uA a fin in M1, and every copy of vbn keeps its current
with ten times the fins. IPUMP carries 64 units (115 uA at tt). The long pump mirrors keep the input
diode near VDD - 0.3 V and the down legs at 0.0125 uA a fin, so that they stay in saturation down to
VCTRL = 0.2 V at ss.

The long legs do not gain over their diode at ss as the 60 nm legs did, so with the old mix Icp at N = 16
would have followed the corners differently. M8 and M16 were therefore refitted from scratch operating
points at tt, ss and ff, with each copy doubled in turn to split the flat and PTAT parts, so that Icp at
N = 16 stays at its values before attempt 1 (28.62, 28.29 and 32.49 uA at tt, ss and ff).

## Runs

Each figure is from `signoff sim signoff/durix.toml pump` on the schematic of commit f1322c8.

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_spread_3sigma_pct | 7.60 % | | |
| unit current (ipump_ua) | 1.7945 uA | 1.7714 uA | 2.0127 uA |
| up, down at code 16 | 28.51, 28.55 uA | 27.99, 28.01 uA | 32.40, 32.43 uA |
| pump_matching | 0.46 % | 2.28 % | 0.31 % |
| pump_current | 0.85 % | 1.51 % | 0.90 % |
| pump_leakage | 0.030 nA | 0.034 nA | 0.047 nA |
| ngspice CPU | 166 s | 45 s | 52 s |

At tt the sigmas were 2.38 % (up, code 12), 2.44 % (down, code 12), 2.38 % (up, code 18) and 2.53 %
(down, code 18), and the unit's 2.35 %, over 60 seeds, so the row is met. Icp at N = 16 is within 1.0 %
of its old value at every corner (28.53, 28.00 and 32.42 uA).

The mismatch part took 130.1 s of ngspice CPU in this run. Each operating point first tried a direct
Newton step that failed and then fell back to gmin stepping, so the bench now skips that step
(`noopiter`), which halves the CPU of a seed and gives the same currents within 1e-8.

The bias and pump now draw about 250 uA more than before attempt 1 at tt. A scratch operating point of
both cells with the pump idle, with the V-to-I's current in a diode load as in the pump bench, drew
1.414 mA from VDD against 1.163 mA with the cells before attempt 1. The core, IPUMP and the pump's M3 and
replica branches take the difference.

## Loop and bias

The model bench was run at each corner on the tree of commit 38b1b08 (the schematic of commit f1322c8
with one reworded note), and the bias_startup bench after it. Each figure is from the model fitted to
the schematic.

| Figure | tt | ss | ss, -40 C | ff |
|---|---|---|---|---|
| loop_gain_mhz | 669.16 MHz | 706.87 MHz | 551.02 MHz | 715.52 MHz |
| loop_gain_spread_pct | 0.50 % | 6.16 % | 17.25 % | 7.46 % |
| unit current, up and down | 1.7816, 1.7843 uA | 1.7492, 1.7511 uA | 1.2498, 1.2515 uA | 2.0247, 2.0267 uA |
| bw_min_mhz | 8.947 MHz | 8.523 MHz | 6.654 MHz | 11.130 MHz |
| relock_ns | 331.3 ns | 598 ns or more | 598 ns or more | 200.6 ns |
| bias_settle_ns (bias_startup) | 40.54 ns | 59.50 ns | | 24.93 ns |
| ngspice CPU, model bench | 219 s | 472 s | 537 s | 409 s |

The loop gain at tt is 0.50 % from the typical value that the model bench divides by, so
loop_gain_typical holds, and loop_gain_spread is met at tt, ss and ff. The smallest bandwidth at ss and
-40 C is 6.65 MHz against 6.70 MHz before attempt 1.

The relock row is missed at ss and at ss and -40 C. The model bench on the cells before attempt 1, run
at ss from a scratch copy of commit a45ef5c, read 426.5 ns and 467.2 ns there, so the sizing causes it. In
the N = 12 run at ss the phase error holds near -5.8 ps from the first standby on, while VTUNE stays
within 0.01 mV of 0.31525 V from 1950 to 2500 ns. The loop settles to a static phase offset just outside
the 5 ps limit, so no wake counts as relocked. Its source in the fitted pump has not been traced yet.

## Not kept

Relock is a locked row, so these cells were not kept. The pump and the bias's pump unit stay as drawn
before attempt 1, where the pump bench at tt reads 123.50 % (sigma 41.17 % up and 38.53 % down at code 12,
and 35.38 % for the unit, 60 seeds, signoff sim on the tree of commit 73b85ec, schematic), and the row
stands in `signoff/pending`. The legs of this attempt carry about 36 times the drain capacitance of the
drawn legs at the switched nodes, which may be where the static offset comes from. That was not checked.
Channel length is not credited by the specification's mismatch, so a leg at 1 um and 4 fins a unit
would keep the drawn drain capacitance and lower gm/I from about 27 to about 9 per volt. That was not run.
