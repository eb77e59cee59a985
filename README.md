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

The table gives every row of the specification and the project's own rows, at tt (0.70 V, 25 °C), ss
(0.665 V, 125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives -20 %). Every figure is the one that the run of
`.ci/run` on a clean clone of commit 7f46fe1 printed (2026-12-21, on a machine of 8 cores). The analog blocks are schematics, since nothing analog is drawn on the kit, and the
source column says whether a figure comes from the schematic, from the behavioural model fitted to it at
the same corner, or from the controller's routed layout. Jitter figures are estimates from device noise
and simulated sensitivities, with BSIM-CMG's default flicker coefficients because the kit's model cards
carry none. A dash marks a row set at fewer corners.

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| Output range, lowest frequency | at most 3.0 GHz | 1.21 GHz | 0.92 GHz | 1.80 GHz | `oscillator`, schematic |
| Output range, highest frequency | at least 4.5 GHz | 5.81 GHz | 5.08 GHz | 6.91 GHz | `oscillator`, schematic |
| Smallest overlap of adjacent bands | at least 30 % | 62.69 % | 45.02 % | 68.22 % | `oscillator`, schematic |
| Prescaler ratio in /3 at 4.5 GHz | 2.99 to 3.01 | 3 | 3 | 3 | `prescaler`, schematic |
| Prescaler ratio in /4 at 4.5 GHz | 3.99 to 4.01 | 4 | 4 | 4 | `prescaler`, schematic |
| Prescaler ratio in /3, doubled wire load | 2.99 to 3.01 | 3 | 3 | 3 | `prescaler`, schematic |
| Prescaler ratio in /4, doubled wire load | 3.99 to 4.01 | 4 | 4 | 4 | `prescaler`, schematic |
| Prescaler fmax (stretch) | at least 5.4 GHz | ≥ 20 GHz | ≥ 20 GHz | ≥ 20 GHz | `prescaler`, schematic; 20 GHz is the top of its search |
| Prescaler fmax, doubled wire load (stretch) | at least 5.4 GHz | ≥ 20 GHz | 15.88 GHz | ≥ 20 GHz | `prescaler`, schematic |
| Divider misses, N = 12 to 18, at 4.5 GHz and at band 15 | 0 | 0 | 0 | 0 | `divider`, schematic |
| Divider wake misses, N = 12 to 18 (project row) | 0 | 0 | 0 | 0 | `divider`, schematic |
| Transistor loop hold error at 4.0 GHz | at most 5 ps | 4.27 ps | – | – | `loop`, schematic |
| Same, doubled wire load | at most 5 ps | 3.82 ps | – | – | `loop`, schematic |
| Power at 4.0 GHz, all phases loaded | at most 13 mW | 5.25 mW | – | – | `loop`, schematic |
| Behavioural settling hold error | at most 5 ps | 1.19 ps | 1.07 ps | 0.959 ps | `cycles`, model |
| Transistor cycles with a wrong count or correction | 0 | 0 | 0 | 0 | `cycles`, schematic |
| Reference spur at 4.0 GHz | at most -35 dBc | -51.33 dBc | -51.48 dBc | -53.34 dBc | `cycles`, schematic |
| Model against transistors, halving time of a 30 ps step | at most 20 % | 11.87 % | 3.29 % | 19.92 % | `cycles`, model and schematic |
| Cold start to LOCK, worst of N = 12, 16, 18 | at most 3 µs | 1.54 µs | 1.54 µs | 1.54 µs | `model`, model |
| Relock from standby to 5 ps | at most 500 ns | 266.8 ns | 300.7 ns | 188.4 ns | `model`, model |
| Relock (stretch) | at most 250 ns | 266.8 ns | 300.7 ns | 188.4 ns | `model`, model |
| Bandwidth, smallest over N = 12 to 18 | at least 6 MHz | 9.08 MHz | 9.60 MHz | 10.23 MHz | `model`, model |
| Bandwidth, largest over N = 12 to 18 | at most 15 MHz | 13.13 MHz | 13.59 MHz | 11.65 MHz | `model`, model |
| Phase margin, smallest over N = 12 to 18 | at least 50° | 61.68° | 58.77° | 59.29° | `model`, model |
| Loop gain apart from typical (project row) | at most 15 % | 1.22 % | 4.46 % | 13.47 % | `model`, model |
| Integrated jitter, 10 kHz to 125 MHz, 4.0 GHz | at most 5 ps | – | 4.31 ps | – | `noise`, schematic, estimate |
| Same (stretch) | at most 4 ps | – | 4.31 ps | – | `noise`, schematic, estimate |
| Ring's share of that jitter (project row) | at most 3.5 ps | – | 3.16 ps | – | `noise`, schematic, estimate |
| Adjacent phase spacing at 3 sigma, no trim | at most 3 ps | 2.16 ps | 1.81 ps | 2.73 ps | `phases`, schematic, 40 seeds |
| Pump current against code x unit, codes 12 to 18 (project row) | at most 5 % | 0.744 % | 2.39 % | 1.30 % | `pump`, schematic |
| Pump up and down apart, worst over codes (project row) | at most 5 % | 0.18 % | 0.408 % | 0.221 % | `pump`, schematic |
| Pump leakage onto VCTRL, EN low (project row) | at most 1 nA | 0.0302 nA | 0.0336 nA | 0.0465 nA | `pump`, schematic |
| PFD pulses while RST is high (project row) | 0 | 0 | 0 | 0 | `pfd`, schematic |
| PFD reset pulse (project row) | at most 50 ps | 36.65 ps | 49.12 ps | 29.23 ps | `pfd`, schematic |
| LATE wrong at ±100 and ±400 ps (project row) | 0 | 0 | 0 | 0 | `pfd`, schematic |
| Logic bench failures | 0 | 0 | – | – | `logic`, RTL around a real-number loop |
| Logic bench cases passed | at least 6 | 14 | – | – | `logic`, RTL around a real-number loop |
| Outputs unknown after reset | 0 | 0 | – | – | `logic`, Icarus reset test |
| Controller setup slack, slow and fast, 5 % derate | at least 0 ns | 0.0377 ns | – | – | `flow`, routed layout |
| Controller hold slack, slow and fast, 5 % derate | at least 0 ns | 0.0252 ns | – | – | `flow`, routed layout |
| Routing DRC and antenna violations | 0 | 0 | – | – | `flow`, routed layout |

The ring, bias, V-to-I and every other analog block run as transistors in the loop bench. It measures
the band and VTUNE for 4.0 GHz at the corner, ramps the supply from 0 V, starts the reference 150 ps ahead
of the third FB edge after the divider's release, and judges the last 16 reference cycles, each of which
must hold exactly 16 PH0 edges (`doc/bringup.md`). The cycles bench does the same at every corner from
the model's settled state, with a 30 ps reference step (`doc/cycles.md`). The model runs `durix_ctrl`
itself through d_cosim and Icarus for the cold start and the wakes (`doc/model.md`).

![Lock transient](doc/plots/lock_transient_tt.png)

![Tuning curves](doc/plots/tuning_tt.png)

![Phase noise by source](doc/plots/phase_noise_ss.png)

![Controller layout](doc/plots/controller_layout.png)

The lock transient is the loop bench at tt, the tuning curves the oscillator bench at tt and the phase
noise the noise bench at ss, each from the run named above. The controller's layout is the flow bench's
routed GDS (`doc/flow.md`). Five faults are planted, each a patch that signoff applies to a copy: the
prescaler's MUX select inverted (aimed at `prescaler_div3`), the band search keeping the band farther from
32 counts (aimed at `logic_bench`), the pump's bit-4 legs drawn at twice their size (aimed at
`bandwidth_high`), the controller's clock period written in ns in an SDC that is in ps (aimed at
`flow_setup`) and the V-to-I's tuning legs left on as in band 0 (aimed at `bandwidth_high`). The last runs
in release runs only (`release = true`), because its three model runs would lengthen CI's fault phase,
which the other four fill. With it the model bench measures band ends that give few edges over more periods, and a
loop that never locks is judged by its bounds, so the bench read 28.5, 27.6 and 26.6 MHz of bandwidth at
tt, ss and ff on a patched copy of the 96-fin cells (`signoff sim`, model fitted to the schematic).

Every row is met. The phase spacing is met with 1440-fin starving devices in the ring stages
(`doc/phases.md`), and the model's agreement with the transistors with those cells too, by 0.08 % at ff
(`doc/cycles.md`). The stretch goals for relock (250 ns) and jitter (4 ps) are missed.

The margins with doubled wire loads are in `doc/margins.md` and the crossings of the corners in
`doc/crossings.md`. Their misses stand in `signoff/pending` as open cases.

`.ci/run` was run whole on a clean clone of commit 7f46fe1, with an empty HOME, on an otherwise idle
machine of 8 cores, from 20:02 to 21:37 on 2026-12-21, 95 minutes. Its spec phase took 4905 s and its
fault phase, which caught all four planted faults, 753 s. Its last line was `SIGNOFF PASS durix: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. Every bench
starts at once, and every bench but the transistor loops runs at low priority, so the two loops (at tt,
with the kit's and with doubled wire load) and the three cycles benches keep a core each
(`doc/failures/ci_time.md`).
An earlier whole run, of commit 6107ca0, took 98 minutes and also ended in `SIGNOFF PASS durix`, with
the same figures. It still ran the ring_noise bench beside the noise bench, the model's closed-loop runs
one after another and the flow on two threads. The commits after 7f46fe1 change documents, plots and the open list only.

`signoff run signoff/durix.toml --release` was run once, on a clean clone of commit 1c590b2, from 06:15 to
08:14 on 2026-12-21, on ring stages with 1920-fin starving devices. Its last line was `SIGNOFF FAIL durix
(not signed off): 1 passed; failed: spec, faults`, because the model set LOL in lock at ss with those cells
(relock 560 ns) and model_agreement read 22.1 % at ff. No `--release` run has been made on the cells of
this release.

## Running it

You need ngspice 45 with OSDI, xschem 3.4, Icarus Verilog, OpenVAF, Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 with numpy,
scipy, control, pytest and matplotlib, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the open list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | Netlists the cells and runs the closed transistor loop at typical (`CORNER=ss` or `ff` for another corner), with the kit's and with doubled wire loads, printing the figures. Each run takes about 55 minutes of CPU time, 50 of them in the 164 ns transistor run. |
| `make loop-halfstep` | The same loop with its 2 ps maximum step halved, to show that its figures have converged. |
| `make loop-wire2x` | The loop with doubled wire loads at ss and ff, the corners that CI leaves out, settling 250 ns (`WIRE2X_CORNERS=ff` for one corner). |
| `make wire2x` | The oscillator and pfd benches with doubled wire loads at tt, ss and ff, into `build/signoff/wire2x` (`doc/margins.md`). It ends with an error while a row is missed there. |
| `make oscillator-step` | The ring's frequency at its fastest point, band 15 at VMID + 0.13 V, at the 1 ps step of the oscillator bench and at 0.5 ps, at tt, ss and ff, to show that the tuning curves have converged. CI leaves it out. |
| `make loop-wake` | The whole transistor loop at `CORNER` from lock through standby and wake, with the controller's release sequence. It prints the first FB edge after the release and the phase error of the first pairs (`doc/bringup.md`). |
| `make cycles` | The cycles bench at `CORNER`: the model's settling run and the transistor cycles started in lock. `make cycles-halfstep` repeats it with a 1 ps transistor step. |
| `make model-halfstep` | The model bench with a 1 ps model step, to show that its figures have converged. |
| `make phases` | The 40 mismatch seeds of the phases bench at `CORNER`. `make phases-halfstep` repeats them with a 1 ps step. |
| `make ring-noise` | The ring's phase-noise and jitter estimate at the corner. |
| `make standby` | The model's wake after standbys of 10 µs to 30 ms at tt, ss and ff, for the longest standby after which relock holds (`doc/model.md`). |
| `make bias-startup` | The time for VMID and the bias currents to settle after a supply ramp. |
| `make crossings` | The pump, pfd, prescaler, oscillator and model benches at the four crossings of the corners, into `build/signoff/crossings` (`doc/crossings.md`). `make hold-clamp` gives the HOLD clamp's settling at ss and at ss and -40 °C. |
| `make noise` | The jitter estimate at ss by source, and its plot `doc/plots/phase_noise_ss.png`. |
| `make flow` | Runs `durix_ctrl` through the OpenROAD flow on the ASAP7 kit into `build/flow`. `make layout-plot` then draws `doc/plots/controller_layout.png`. |
| `make logic` | Compiles `durix_ctrl` with Icarus. |
| `make model` | Compiles the model's Verilog-A with OpenVAF and its logic with Icarus. |
| `make check` | Builds everything, runs the pytest suite, then `signoff run` on every configuration in `signoff/`. This is what CI runs. It gives signoff 36 workers (`SIGNOFF_JOBS`), one for each run of the spec phase, so that every bench starts at once. Every bench but `loop` and `cycles` runs at nice 19, so the five transistor loop runs keep a core each and the rest fill the cores around them. |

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
