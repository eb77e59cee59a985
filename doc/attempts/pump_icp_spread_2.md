# Pump current spread, attempt 2: a 32-unit pump input and legs at half the density

## Change

Attempt 1 left the bias with nearly all of the spread and let the 3 um up legs leave saturation at ss.
The schematic of commit 4c670b5 doubles the bias's core and output copies again and halves the legs'
current density:

| Cell | Device | Attempt 1 | Attempt 2 |
|---|---|---|---|
| bias | M1, M2, M3, M4 (core) | 64, 256, 64, 64 fins | 128, 512, 128, 128 fins |
| bias | R1 | 1.6375k | 818.75 ohm |
| bias | M8, M16 | 64, 32 fins | 128, 64 fins |
| charge_pump | M1, M2 (input mirror) | 768 and 768 fins | 1536 and 768 fins, 1 um |
| charge_pump | M3 (down diode) | 585 fins | 1188 fins, 3 um |
| charge_pump | down legs | 36 fins a unit | 72 fins a unit, 3 um |
| charge_pump | up legs | 60 fins a unit | 120 fins a unit, 3 um |
| charge_pump | M10, M7 (replica, 16 units) | 576 and 960 fins | 1152 and 1920 fins |

IPUMP now carries 32 units (57 uA at tt), and the pump's input mirror halves it into M3. The core draws
64 uA in each branch. M3 carries 36 fins over 16 units, which trims the 3 % that the legs at VMID gain
over the diode at tt.

## Runs

Each figure is from `signoff sim signoff/durix.toml pump` on the schematic of commit 4c670b5.

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_spread_3sigma_pct | 19.34 % | | |
| unit current (ipump_ua) | 1.7872 uA | 1.7363 uA | 2.0258 uA |
| up, down at code 16 | 28.32, 28.64 uA | 27.18, 27.81 uA | 32.63, 32.80 uA |
| pump_matching | 1.32 % | 3.53 % | 0.63 % |
| pump_current | 1.01 % | 2.19 % | 1.30 % |
| pump_leakage | 0.030 nA | 0.029 nA | 0.046 nA |
| ngspice CPU | 158 s | 33 s | 36 s |

At tt the sigmas were 5.99 % (up, code 12), 6.24 % (down, code 12), 5.94 % (up, code 18) and 6.45 %
(down, code 18), and the unit's 6.41 %, over 60 seeds, in 118.8 s of ngspice CPU for the mismatch part.

The up current at ss stays 2.3 % below the down current across the window. The operating point shows
why: the gate of the 16-unit up leg sits 1.25 mV above vbpa at ss and 125 C, because the gate leakage of
the 3 um legs flows through the 1-fin pass device of the leg's code switch.
