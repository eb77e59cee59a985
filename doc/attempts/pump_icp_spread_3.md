# Pump current spread, attempt 3: a long PMOS mirror in the core

## Change

In attempt 2 the core's PMOS mirror (M3 and M4 of `bias`, 128 fins at 100 nm and 0.5 uA a fin) was the
largest single part of the unit's spread. The schematic of commit 67659ff makes it 1280 fins at 1 um,
so 0.05 uA a fin. vbp then sits where it did, near VDD - 0.3 V, and the mirror has ten times the fins at
about the same gm/I. M15, which copies vbp to start the flat reference, follows as 160 fins at 1 um for
its 8 uA.

The same commit gives the pass devices of the up legs' code switches 2, 4 and 8 fins for bits 2, 3 and 4
(M41, M49 and M57 of `charge_pump`), so that the 3 um legs' gate leakage no longer lifts their gates above
vbpa at ss. In a scratch operating point at ss and 125 C the 16-unit leg's gate moved from 1.25 mV to
0.21 mV above vbpa.

## Runs

Each figure is from `signoff sim signoff/durix.toml pump` on the schematic of commit 67659ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_spread_3sigma_pct | 14.91 % | | |
| unit current (ipump_ua) | 1.8023 uA | 1.7304 uA | 2.0588 uA |
| up, down at code 16 | 28.82, 28.88 uA | 27.67, 27.72 uA | 33.28, 33.31 uA |
| pump_matching | 0.34 % | 1.53 % | 0.30 % |
| pump_current | 0.28 % | 0.45 % | 1.33 % |
| pump_leakage | 0.030 nA | 0.032 nA | 0.046 nA |
| ngspice CPU | 183 s | 38 s | 36 s |

At tt the sigmas were 4.62 % (up, code 12), 4.94 % (down, code 12), 4.69 % (up, code 18) and 4.97 %
(down, code 18), and the unit's 4.84 %, over 60 seeds. The mismatch part took 134.3 s of ngspice CPU.

The pump's up and down currents now agree within 1.6 % at every corner. The long mirror moved the unit's
corners, however: against the cells before attempt 1, Icp at N = 16 is 0.8 % high at tt, 2.1 % low at ss
and 2.5 % high at ff, so the loop gain over corners no longer stays where it was.

Split by the devices varied (20 seeds each, scratch runs with the pump bench's DC deck), the pump's own
mirrors gave 2.80 % on the up current at code 12 and 1.79 % on the down current: 1.43 % from the input
mirror, about 1 % from M3 and the down legs and 1.97 % from the replica path. The core's PMOS mirror was
down to 1.41 %.
