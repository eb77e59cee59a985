# Durix

Durix is an eight-phase receive-clock PLL for the shared clock of a four-lane serial receiver, designed on
the ASAP7 FinFET PDK at 0.7 V. It multiplies a 250 MHz reference by N = 12 to 18 and drives eight phases,
45 degrees apart, at 3.0, 4.0 or 4.5 GHz. The loop is an integer-N charge-pump PLL with a four-stage
pseudo-differential current-starved ring and a 16-band switched-capacitor bank. Its divider starts with a
divide-by-3/4 state-selection prescaler of TSPC flip-flops, in which a transmission-gate MUX forces the
second flip-flop to 0 to skip a state, so no NAND gate sits in the full-speed path (Tang, Aktas, Ismail and
Bibyk, "A Fully Integrated Dual-Mode Frequency Synthesizer for GSM and Wideband CDMA in 0.5 µm CMOS",
Section 3). A controller in SystemVerilog, `durix_ctrl`, runs the band search, lock detection, standby and
wake from the reference clock.

```
 REFCLK ─ ref_buffer ─ REF ─► pfd ─UP/DN─► charge_pump ─VCTRL─► loop_filter ─VTUNE─► vtoi ─► ring ─► phase_buffer x8 ─► PH0..PH7
                              ▲  (RST)  │   (dummy OTA)           (HOLD to VMID)       ▲     │ 8 band_bank
                              │         └► late_sampler ─► LATE                        │     └► tap_buffer x8 (PH0 feeds the divider)
                              └────────── FB ◄── counters P, S ◄── prescaler /3 /4 ◄───┘
 bias ─► pump unit current, vtoi current, OTA bias, VMID      durix_ctrl (REF domain) ─► P, S, BANDT[14:0], ICP, PUMP_EN, HOLD, PH_EN, DIV_RST
```

## Results

The table gives every row of the specification and the project's own rows that a bench of this release
judges, from the schematic (no layout is drawn) or from the behavioural model fitted to it, at tt
(0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives -20 %). Each
figure comes from a `signoff sim` run of the bench named in the last column, on the cells of this release,
except the two marked †, which come from a run with the V-to-I scaled for the jitter budget, a change that
is not in this release. The model's figures come from runs made before the late sampler and the divider's
wake change, which its bandwidth and margin do not use. A dash marks a row set at fewer corners.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Output range, lowest frequency | at most 3.0 GHz | 0.976 GHz | 0.806 GHz | 1.448 GHz | `oscillator` bench, schematic |
| Output range, highest frequency | at least 4.5 GHz | 6.823 GHz | 5.822 GHz | 8.113 GHz | `oscillator` bench, schematic |
| Smallest overlap of adjacent bands | at least 30 % | 64.9 % | 34.9 % | 77.0 % | `oscillator` bench, schematic |
| Prescaler ratio in /3 at 4.5 GHz | 2.99 to 3.01 | 3 | 3 | 3 | `prescaler` bench, schematic |
| Prescaler ratio in /4 at 4.5 GHz | 3.99 to 4.01 | 4 | 4 | 4 | `prescaler` bench, schematic |
| Both ratios, doubled wire load | as above | 3, 4 | 3, 4 | 3, 4 | `prescaler` bench, schematic |
| Prescaler fmax (stretch) | at least 5.4 GHz | ≥ 20 GHz | ≥ 20 GHz | ≥ 20 GHz | `prescaler` bench, schematic; 20 GHz is the top of its search |
| Prescaler fmax, doubled wire load (stretch) | at least 5.4 GHz | ≥ 20 GHz | 15.9 GHz | ≥ 20 GHz | `prescaler` bench, schematic |
| Divider misses, N = 12 to 18, at 4.5 GHz and at band 15 | 0 | 0 † | 0 | 0 | `divider` bench, schematic |
| Divider wake misses, N = 12 to 18 (project row) | 0 | 0 † | 0 | 0 | `divider` bench, schematic |
| Transistor loop hold error at 4.0 GHz | at most 5 ps | 1.15 ps | – | – | `loop` bench, schematic |
| Same, doubled wire load | at most 5 ps | 1.97 ps | – | – | `loop` bench, schematic |
| Power at 4.0 GHz, all phases loaded | at most 13 mW | 0.729 mW | – | – | `loop` bench, schematic |
| Bandwidth, smallest over N = 12 to 18 | at least 6 MHz | 12.69 MHz | 9.15 MHz | 16.40 MHz | `model` bench, model |
| Bandwidth, largest over N = 12 to 18 | at most 15 MHz | 13.36 MHz | 9.92 MHz | 19.04 MHz (unmet) | `model` bench, model |
| Phase margin, smallest over N = 12 to 18 | at least 50° | 61.4° | 60.9° | 61.8° | `model` bench, model |
| Loop gain apart from typical (project row) | at most 15 % | typical | 23.5 % (unmet) | 38.2 % (unmet) | `model` bench, model |
| Cold start to LOCK | at most 3 µs | not run | not run | not run | `model` bench, model (open) |
| Relock from standby | at most 500 ns | not run | not run | not run | `model` bench, model (open) |
| Ring's share of jitter at 4.0 GHz (project row, estimate) | at most 3.5 ps | – | 6.94 ps (unmet) | – | `ring_noise` bench, schematic, estimate from device noise and simulated sensitivities |
| Pump current against code x unit, codes 12 to 18 (project row) | at most 5 % | 0.74 % | 2.39 % | 1.30 % | `pump` bench, schematic |
| Pump up and down apart, worst over codes (project row) | at most 5 % | 0.18 % | 0.41 % | 0.22 % | `pump` bench, schematic |
| Pump leakage onto VCTRL, EN low (project row) | at most 1 nA | 0.030 nA | 0.034 nA | 0.046 nA | `pump` bench, schematic |
| PFD pulses while RST is high (project row) | 0 | 0 | 0 | 0 | `pfd` bench, schematic |
| PFD reset pulse (project row) | at most 50 ps | 36.7 ps | 49.1 ps | 29.2 ps | `pfd` bench, schematic |
| LATE wrong at ±100 and ±400 ps (project row) | 0 | 0 | 0 | 0 | `pfd` bench, schematic |
| Logic bench failures, cases passed | 0, at least 6 | 0, 14 | – | – | `logic` bench, RTL around a real-number loop |
| Outputs unknown after reset | 0 | 0 | – | – | `logic` bench, Icarus reset test |

The ring, bias, V-to-I and every other analog block run as transistors in the loop bench: it measures
the band and VTUNE for 4.0 GHz at the corner, ramps the supply from 0 V, starts the reference 150 ps ahead
of the third FB edge after the divider's release, and judges the last 16 of about 45 reference cycles
(`doc/bringup.md`). Every reference period of that window must hold exactly 16 PH0 edges.

![Lock transient](doc/plots/lock_transient_tt.png)

![Tuning curves](doc/plots/tuning_tt.png)

The lock transient is the loop bench at tt with a 1.5 ps step over 300 ns, and the tuning curves are the
oscillator bench at tt, both on the ring cells of this release (`doc/bringup.md`). Three faults are
planted, each a patch that signoff applies to a copy: the prescaler's MUX select inverted (aimed at
`prescaler_div3`), the band search keeping the band farther from 32 counts (aimed at `logic_bench`) and the
V-to-I's tuning legs left on as in band 0 (aimed at `phase_margin`, which the model bench read as 45.6°
at tt with it in a run outside CI).

These rows are not met and stand in `signoff/pending` with their reasons:
- Cold start and relock. The model's closed-loop run, with `durix_ctrl` through d_cosim and Icarus, stops
  advancing at the controller's first DIV_RST release, so the model bench prints neither figure.
- Bandwidth at ff and the loop-gain spread at ss and ff. The ring's Kvco follows the devices (2.0, 3.6 and
  6.3 GHz/V at ss, tt and ff in the oscillator bench), and neither the pump reference nor the V-to-I
  compensates it yet (`doc/failures/bias_pump.md`).
- The ring's share of jitter at ss, an estimate of 6.94 ps against 3.5 ps. A V-to-I scaled by 24 met it,
  but the transistor loop then settled too slowly, so it is not in this release (`doc/ring_noise.md`).

Every part not built yet (the cycles, phases, noise and flow benches, and the layout fault) is listed there
too.

## Running it

You need ngspice 45 with OSDI, xschem 3.4, Icarus Verilog, OpenVAF, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the ASAP7 PDK under `$PDK_ROOT`,
Python 3.11 with numpy, scipy, control, pytest and matplotlib, and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the open list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | Netlists the cells and runs the closed transistor loop at typical (`CORNER=ss` or `ff` for another corner), with the kit's and with doubled wire loads, printing the figures. Each run takes about 40 minutes of CPU time. |
| `make loop-halfstep` | The same loop with its 2 ps maximum step halved, to show that its figures have converged. |
| `make loop-wire2x` | The loop with doubled wire loads at ss and ff, the corners that CI leaves out. |
| `make cycles` | The cycles bench at `CORNER`: the model's settling run and the transistor cycles started in lock. `make cycles-halfstep` repeats it with a 1 ps transistor step. |
| `make model-halfstep` | The model bench with a 1 ps model step, to show that its figures have converged. |
| `make phases` | The 40 mismatch seeds of the phases bench at `CORNER`. `make phases-halfstep` repeats them with a 1 ps step. |
| `make ring-noise` | The ring's phase-noise and jitter estimate at the corner. |
| `make noise` | The jitter estimate at ss by source, and its plot `doc/plots/phase_noise_ss.png`. |
| `make flow` | Runs `durix_ctrl` through the OpenROAD flow on the ASAP7 kit into `build/flow`. `make layout-plot` then draws `doc/plots/controller_layout.png`. |
| `make logic` | Compiles `durix_ctrl` with Icarus. |
| `make model` | Compiles the model's Verilog-A with OpenVAF and its logic with Icarus. |
| `make check` | Builds everything, runs the pytest suite, then `signoff run` on every configuration in `signoff/`. This is what CI runs. |

`.ci/run` installs the Python packages and calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/cells` | Leaf cells as xschem schematics, with the reason for each size beside the device |
| `xschem/symbols` | FinFET symbols with `nfin` and `l`, since the PDK has no xschem symbols |
| `spice` | Hand-written levels above the leaf cells: `ring`, `divider` and the analog top `durix_pll`, and the behavioural stand-ins used to close the loop first |
| `rtl` | The controller `durix_ctrl` in SystemVerilog |
| `flow` | The controller's OpenROAD flow settings, constraints and scripts |
| `tb` | The controller's testbench, its real-number loop model and its reset test |
| `model` | The behavioural model: Verilog-A oscillator, filter and pump, and its logic wrapper for d_cosim |
| `benches` | Command benches that signoff runs at each corner |
| `durix` | Python for the benches: ngspice runs (`sim`), waveform measurements (`measure`), tuning curves, model fits, noise and logic output |
| `tools` | Netlisting with wire loads, and the datasheet plots |
| `tests` | pytest tests of the measurements, fits and netlisting; `tests/faults` holds the planted faults |
| `doc` | Bring-up notes, design failures, the controller, the model, the ring's noise and the design review |
| `signoff` | The signoff configuration, the locked limits and the open list |

`tools/netlist.py` netlists each schematic with xschem, opens its `.subckt` and adds a `{wire}` capacitor
on every net that is not a port. Resistors and capacitors are written `{value*rscale}` and
`{value*cscale}`, so that they spread with the corner.
