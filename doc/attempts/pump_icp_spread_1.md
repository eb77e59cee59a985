# Pump current spread, attempt 1: a 16-unit pump input and 3 um mirrors

## Change

Before this attempt the pump unit came from a 4-fin copy of the flat reference and a 2-fin copy of the
4-fin beta-multiplier diode, and the pump's mirrors were 60 nm devices of 4 to 21 fins in weak inversion.
Split by the devices that were varied (24 seeds each, scratch runs with the pump bench's DC deck), the
unit's sigma of 38 % came from the core's PMOS mirror (27 %), its NMOS pair (19 %), the 2-fin PTAT copy
(17 %) and the 4-fin flat copy (9 %). The pump's own mirrors added 17 % (M1 to M2), 9 % (M3 to the down
legs) and 24 % on the up side (replica and up legs).

The schematic of commit f5aeb05 changes these devices:

| Cell | Device | Before | Attempt 1 |
|---|---|---|---|
| bias | M1, M2, M3, M4 (core) | 4, 16, 4, 4 fins | 64, 256, 64, 64 fins |
| bias | R1 | 26.2k | 1.6375k |
| bias | M8 (flat copy), M16 (PTAT copy) | 4, 2 fins | 64, 32 fins |
| charge_pump | M1, M2 (input mirror) | 4 and 20 fins, 60 nm | 768 and 768 fins, 1 um |
| charge_pump | M3 (down diode) | 21 fins, 60 nm | 585 fins, 3 um |
| charge_pump | down legs | 4 fins a unit, 60 nm | 36 fins a unit, 3 um |
| charge_pump | up legs | 4 fins a unit, 60 nm | 60 fins a unit, 3 um |
| charge_pump | M10, M7 (replica) | 8 fins each, 2 units | 576 and 960 fins, 16 units |
| charge_pump | M8, M9 (replica switches) | 2 fins | 16 fins |

The core keeps its current density, so its current and R1 scale by 16 exactly and the other consumers of
vbn and vbp keep their fins and currents. IPUMP now carries 16 units (28.6 uA at tt), and the pump bench
divides it by 16 to give the unit. The pump's input diode sits near the old diode's VDD - 0.3 V, so that
M8 and M16 see the same drain voltage, and M3 has 9 fins over 16 units to trim the legs' gain at VMID.

## Runs

Each figure is from `signoff sim signoff/durix.toml pump` on the schematic of commit f5aeb05.

| Figure | tt | ss | ff |
|---|---|---|---|
| icp_spread_3sigma_pct | 26.64 % (123.5 % before) | | |
| unit current (ipump_ua) | 1.7872 uA | 1.7363 uA | 2.0258 uA |
| up, down at code 16 | 28.39, 28.69 uA | 27.20, 27.78 uA | 32.71, 32.86 uA |
| pump_matching | 1.36 % | 5.002 % | 0.61 % |
| pump_current | 0.75 % | 2.18 % | 1.50 % |
| pump_leakage | 0.030 nA | 0.027 nA | 0.046 nA |
| ngspice CPU | 137 s | 33 s | 37 s |

At tt the four currents had sigmas of 8.35 % (up, code 12), 8.65 % (down, code 12), 8.25 % (up, code 18)
and 8.88 % (down, code 18), and the unit 8.96 %, over 60 seeds. The mismatch part took 106 s of ngspice
CPU. The bias still sets nearly all of the spread.

At ss the 3 um up legs leave saturation with VCTRL at VMID + 0.13 V (27.20 uA at VMID, 26.68 uA there),
so pump_matching is missed by 0.002 %, and the down current falls by 2.8 % against its value before this
attempt, because the long legs no longer gain over their diode at ss as the 60 nm legs did.
