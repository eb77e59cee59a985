# Durix

Durix is an eight-phase receive-clock PLL for the shared clock of a four-lane serial receiver, designed on
the ASAP7 FinFET PDK at 0.7 V. It multiplies a 250 MHz reference by N = 12 to 18 and drives eight phases,
45 degrees apart, at 3.0, 4.0 or 4.5 GHz. The loop is an integer-N charge-pump PLL with a four-stage
pseudo-differential current-starved ring and a 16-band switched-capacitor bank. Its divider starts with a
divide-by-3/4 state-selection prescaler of TSPC flip-flops, in which a transmission-gate MUX forces the
second flip-flop to 0 to skip a state, so no NAND gate sits in the full-speed path (Tang, Aktas, Ismail and
Bibyk, "A Fully Integrated Dual-Mode Frequency Synthesizer for GSM and Wideband CDMA in 0.5 µm CMOS",
Section 3). 

```
 REFCLK ─ ref_buffer ─ REF ─► pfd ─UP/DN─► charge_pump ─VCTRL─► loop_filter ─VTUNE─► vtoi ─► ring ─► phase_buffer x8 ─► PH0..PH7
                              ▲  (RST)      (dummy OTA)           (HOLD to VMID)       ▲     │ 8 band_bank
                              │                                                        │     └► tap_buffer x8 (PH0 feeds the divider)
                              └────────── FB ◄── counters P, S ◄── prescaler /3 /4 ◄───┘
 bias ─► pump unit current, vtoi current, OTA bias, VMID
```

## Results

This release has every block but the ring as committed transistor cells. The ring's cells are still in
design, so the rows that need them are open. The table gives the rows that `signoff run` judged in the
CI run of this release, from the schematic (no layout is drawn), at tt (0.70 V, 25 °C), ss (0.665 V,
125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives -20 %).

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Prescaler ratio in /3 at 4.5 GHz | 2.99 to 3.01 | 3 | 3 | 3 | `prescaler` bench, schematic |
| Prescaler ratio in /4 at 4.5 GHz | 3.99 to 4.01 | 4 | 4 | 4 | `prescaler` bench, schematic |
| Both ratios, doubled wire load | as above | 3, 4 | 3, 4 | 3, 4 | `prescaler` bench, schematic |
| Prescaler fmax (stretch) | at least 5.4 GHz | ≥ 20 | ≥ 20 | ≥ 20 | `prescaler` bench, schematic; 20 GHz is the top of its search |
| Prescaler fmax, doubled wire load (stretch) | at least 5.4 GHz | ≥ 20 | 15.9 | ≥ 20 | `prescaler` bench, schematic |
| Pump up and down apart (project row) | at most 5 % | 0.08 % | 0.11 % | 0.08 % | `pump` bench, schematic |
| Pump leakage onto VCTRL, EN low (project row) | at most 1 nA | 0.030 nA | 0.024 nA | 0.047 nA | `pump` bench, schematic |
| PFD pulses while RST is high (project row) | 0 | 0 | 0 | 0 | `pfd` bench, schematic |
| PFD reset pulse (project row) | at most 50 ps | 36.7 ps | 49.1 ps | 29.2 ps | `pfd` bench, schematic |

The planted fault, the prescaler's MUX select inverted, is caught by `prescaler_div3`.

The whole loop on transistors was run once outside CI, with an earlier iteration of the ring cells
preset by hand to band 8 (`doc/bringup.md`, step 5). It settled from a 150 ps phase step and held within
2.08 ps over the last 16 reference cycles at tt (the row allows 5 ps), at 4.0 GHz and 0.63 mW, in 3681 s
of ngspice CPU time. This is a schematic figure of that run, not of CI, and `lock_typical` stays open
until the committed ring runs in CI.

![Lock transient](doc/plots/lock_transient_tt.png)

Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`.

## Running it

You need ngspice 45 with OSDI, xschem 3.4, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 with numpy,
scipy, control, pytest and matplotlib, and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is
on the open list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | Netlists the cells and runs the closed transistor loop at typical (`CORNER=ss` or `ff` for another corner), printing its figures. It needs the ring's cells, and takes about an hour of CPU time. |
| `make check` | Runs the pytest suite, then `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`.ci/run` installs the Python packages and calls `make check`. On a clean clone it took about 10 minutes of wall time on 8 cores in this release, with the ring's rows open.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/cells` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `xschem/symbols` | FinFET symbols with `nfin` and `l`, since the PDK has no xschem symbols |
| `spice` | Hand-written levels above the leaf cells: `ring`, `divider` and the analog top `durix_pll`, and the behavioural stand-ins used to close the loop first |
| `benches` | Command benches that signoff runs at each corner |
| `durix` | Python for the benches: ngspice runs (`sim`) and waveform measurements (`measure`) |
| `tools` | Netlisting with wire loads, and the datasheet plots |
| `tests` | pytest tests of the measurements and the netlisting; `tests/faults` holds the planted faults |
| `doc` | Bring-up notes, design failures and the design review |
| `signoff` | The signoff configuration, the locked limits and the open list |

`tools/netlist.py` netlists each schematic with xschem, opens its `.subckt` and adds a `{wire}` capacitor
on every net that is not a port. Resistors and capacitors are written `{value*rscale}` and
`{value*cscale}`, so that they spread with the corner.
