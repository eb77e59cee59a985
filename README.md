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
                              ▲  (RST)  │   (dummy OTA)           (HOLD to VDD/2)      ▲     │ 8 band_bank
                              │         └► late_sampler ─► LATE                        │     └► tap_buffer x8 (PH0 feeds the divider)
                              └────────── FB ◄── counters P, S ◄── prescaler /3 /4 ◄───┘
 bias ─► pump unit current, vtoi current, OTA bias, VMID      durix_ctrl (REF domain) ─► P, S, BANDT[14:0], ICP, PUMP_EN, HOLD, PH_EN, DIV_RST
```

## Results

The table gives every row of the specification and the project's own rows, at tt (0.70 V, 25 °C), ss
(0.665 V, 125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives -20 %), and the rows held at ss with
the chip at -40 °C and at ff with the chip at 125 °C. Every figure is the one that the run of `.ci/run` on a clean clone of commit abafdf6
printed (2026-12-25, on a machine of 8 cores). The analog blocks are schematics, since nothing analog is drawn
on the kit, and the source column says whether a figure comes from the schematic, from the behavioural
model fitted to it at the same corner, or from the controller's routed layout. Jitter figures are
estimates from device noise and simulated sensitivities, with BSIM-CMG's default flicker coefficients
because the kit's model cards carry none. A dash marks a row set at fewer corners.

| Row | Limit | tt | ss | ff | Bench and source |
|---|---|---|---|---|---|
| Output range, lowest frequency | at most 3.0 GHz | 1.31 GHz | 0.93 GHz | 1.93 GHz | `characterise`, schematic |
| Output range, highest frequency | at least 4.5 GHz | 6.37 GHz | 5.24 GHz | 7.66 GHz | `characterise`, schematic |
| Smallest overlap of adjacent bands | at least 30 % | 50.85 % | 36.63 % | 60.36 % | `characterise`, schematic |
| Prescaler ratio in /3 at 4.5 GHz | 2.99 to 3.01 | 3 | 3 | 3 | `prescaler`, schematic, every period |
| Prescaler ratio in /4 at 4.5 GHz | 3.99 to 4.01 | 4 | 4 | 4 | `prescaler`, schematic, every period |
| Prescaler ratio in /3, doubled wire load | 2.99 to 3.01 | 3 | 3 | 3 | `prescaler`, schematic, every period |
| Prescaler ratio in /4, doubled wire load | 3.99 to 4.01 | 4 | 4 | 4 | `prescaler`, schematic, every period |
| Prescaler fmax (stretch) | at least 5.4 GHz | ≥ 20 GHz | ≥ 20 GHz | ≥ 20 GHz | `prescaler`, schematic; 20 GHz is the top of its search |
| Prescaler fmax, doubled wire load (stretch) | at least 5.4 GHz | ≥ 20 GHz | 15.88 GHz | ≥ 20 GHz | `prescaler`, schematic |
| Divider misses, N = 12 to 18, at 4.5 GHz and at band 15 | 0 | 0 | 0 | 0 | `divider`, schematic |
| Divider wake misses, N = 12 to 18 (project row) | 0 | 0 | 0 | 0 | `divider`, schematic |
| Transistor loop, largest absolute phase error over the last 16 cycles, 4.0 GHz | at most 5 ps | 2.80 ps (started 38.9 ps off, static offset -1.02 ps) | – | – | `loop`, schematic |
| Same, doubled wire load | at most 5 ps | 3.60 ps (started 40.4 ps off, static offset -1.00 ps) | – | – | `loop`, schematic |
| Power at 4.0 GHz, all phases loaded | at most 13 mW | 7.26 mW | – | – | `loop`, schematic |
| Behavioural settling, largest absolute phase error over the last 16 cycles | at most 5 ps | 1.21 ps | 2.13 ps | 0.47 ps | `characterise`, model |
| Transistor cycles with a wrong count or correction | 0 | 0 | 0 | 0 | `characterise`, schematic |
| Reference spur at 4.0 GHz | at most -35 dBc | -66.19 dBc | -61.50 dBc | -73.89 dBc | `characterise`, schematic |
| Model against transistors, halving time of a 30 ps step | at most 20 % | 0.30 % | 11.78 % | 1.64 % | `characterise`, model and schematic |
| Cold start to LOCK, worst of N = 12, 16, 18 | at most 3 µs | 1.666 µs | 1.666 µs | 1.538 µs | `characterise`, model |
| Relock from standby until the absolute phase error stays within 5 ps | at most 500 ns | 306.5 ns | 429.2 ns | 191.2 ns | `characterise`, model |
| Relock (stretch) | at most 250 ns | 306.5 ns, missed | 429.2 ns, missed | 191.2 ns | `characterise`, model |
| Bandwidth, smallest over N = 12 to 18 | at least 6 MHz | 8.64 MHz | 8.44 MHz | 12.43 MHz | `characterise`, model |
| Bandwidth, largest over N = 12 to 18 | at most 15 MHz | 12.46 MHz | 12.45 MHz | 14.08 MHz | `characterise`, model |
| Phase margin, smallest over N = 12 to 18 | at least 50° | 58.75° | 57.50° | 56.85° | `characterise`, model |
| Loop gain apart from typical (project row) | at most 15 % | 0.00 % | 2.30 % | 11.38 % | `characterise`, model |
| Loop gain apart from its typical constant at tt (project row) | at most 1 % | 0.00 % | – | – | `characterise`, model |
| Highest frequency, ss at -40 °C | at least 4.5 GHz | – | 5.857 GHz | – | `oscillator`, schematic |
| Smallest band overlap, ss at -40 °C | at least 30 % | – | 47.07 % | – | `oscillator`, schematic |
| Highest frequency, ss with R and C at -20 % | at least 4.5 GHz | – | 6.257 GHz | – | `oscillator`, schematic |
| Smallest band overlap, ss with R and C at -20 % | at least 30 % | – | 15.35 %, missed | – | `oscillator`, schematic |
| Smallest band overlap, ff with R and C at +20 % | at least 30 % | – | – | 61.01 % | `oscillator`, schematic |
| Cold start, ss at -40 °C | at most 3 µs | – | 1.666 µs | – | `model`, model |
| Relock, ss at -40 °C | at most 500 ns | – | 467.7 ns | – | `model`, model |
| Bandwidth, smallest, ss at -40 °C | at least 6 MHz | – | 7.42 MHz | – | `model`, model |
| Bandwidth, largest, ss at -40 °C | at most 15 MHz | – | 11.02 MHz | – | `model`, model |
| Phase margin, smallest, ss at -40 °C | at least 50° | – | 58.70° | – | `model`, model |
| Bandwidth, smallest, ff at 125 °C, Kvco at each N's lock point (project row) | at least 6 MHz | – | – | 13.01 MHz | `bandwidth`, model |
| Bandwidth, largest, ff at 125 °C, Kvco at each N's lock point (project row) | at most 15 MHz | – | – | 14.43 MHz | `bandwidth`, model |
| Phase margin, smallest, ff at 125 °C, Kvco at each N's lock point (project row) | at least 50° | – | – | 56.96° | `bandwidth`, model |
| Integrated jitter, 10 kHz to 125 MHz, 4.0 GHz | at most 5 ps | – | 3.45 ps | – | `noise`, schematic, estimate |
| Same (stretch) | at most 4 ps | – | 3.45 ps | – | `noise`, schematic, estimate |
| Ring's share of that jitter (project row) | at most 3.5 ps | – | 3.14 ps | – | `noise`, schematic, estimate |
| Adjacent phase spacing at 3 sigma, no trim | at most 3 ps | 1.88 ps | 1.70 ps | 2.29 ps | `phases`, schematic, 40 seeds |
| Pump current against code x unit, codes 12 to 18 (project row) | at most 5 % | 0.186 % | 2.58 % | 0.220 % | `pump`, schematic |
| Pump up and down apart, worst over codes (project row) | at most 5 % | 0.149 % | 0.421 % | 0.208 % | `pump`, schematic |
| Pump leakage onto VCTRL, EN low (project row) | at most 1 nA | 0.0301 nA | 0.0304 nA | 0.0465 nA | `pump`, schematic |
| Pump current's three-sigma spread from mismatch, 60 seeds (project row) | at most 10 % | 109.97 %, missed | – | – | `pump`, schematic |
| PFD pulses while RST is high (project row) | 0 | 0 | 0 | 0 | `pfd`, schematic |
| PFD reset pulse (project row) | at most 50 ps | 36.71 ps | 49.16 ps | 29.32 ps | `pfd`, schematic |
| LATE wrong at ±100 and ±400 ps (project row) | 0 | 0 | 0 | 0 | `pfd`, schematic |
| Logic bench failures | 0 | 0 | – | – | `logic`, RTL around a real-number loop |
| Logic bench cases passed | at least 6 | 14 | – | – | `logic`, RTL around a real-number loop |
| Outputs unknown after reset | 0 | 0 | – | – | `logic`, Icarus reset test |
| Controller setup slack, slow and fast, 5 % derate | at least 0 ns | 0.0377 ns | – | – | `flow`, routed layout |
| Controller hold slack, slow and fast, 5 % derate | at least 0 ns | 0.0252 ns | – | – | `flow`, routed layout |
| Routing DRC markers, antenna nets, unrouted and open nets | 0 | 0 | – | – | `flow`, routed layout |
| Bias, VMID and starving current ready after a supply ramp (project row) | at most 256 ns | 42.5 ns | 67.0 ns | 25.2 ns | `bias_startup`, schematic |
| Band search count after a restart from a rail, first window, N = 12 (project row) | at most 1 count | – | 0.193 counts | – | `hold_restart`, schematic |
| Temperature span that a calibrated band holds (project row) | at least 165 °C | 98.50 °C, missed | 122.31 °C, missed | 110.58 °C, missed | `drift`, schematic |
| Supply pushing at 4.0 GHz, VTUNE - VMID held (project row) | at most 1.0 MHz/mV | +1.31 MHz/mV, missed | +1.35 MHz/mV, missed | +1.68 MHz/mV, missed | `characterise`, schematic |

The ring, bias, V-to-I and every other analog block run as transistors in the loop bench. It measures the
band and VTUNE for 4.0 GHz at the corner, ramps the supply from 0 V, times the first FB period after the
divider's release and starts the reference ahead of the third FB edge by 36.5 ps at the PFD, plus the
delay of REF's path that it measures at the corner first, so the loop starts about 40 ps off in phase,
and at least 30 ps off or the bench fails. It settles for 260 ns and judges the last 16 reference cycles by
their largest absolute phase error, the static offset included, and each of them must hold exactly 16
PH0 edges (`doc/bringup.md`). The characterise bench settles the model at every corner from a 150 ps step for
800 ns and judges it the same way, then runs the transistors from the model's settled state with a 30 ps
reference step (`doc/cycles.md`). Both read the phase error where REF and FB enter the PFD. The model runs
`durix_ctrl` itself through d_cosim and Icarus for the cold start and the wakes, and times relock to the
last time the absolute phase error exceeds 5 ps (`doc/model.md`). Its bandwidth and margin take Kvco from
the ring at each N's lock point, measured in the band that the search keeps and 20 mV either side, and
include the PFD's sampling delay of half a reference period. The `bandwidth` bench runs the same band, pump
and lock-point decks alone at ff with 125 °C.

![Lock transient](doc/plots/lock_transient_tt.png)

![Tuning curves](doc/plots/tuning_tt.png)

![Phase noise by source](doc/plots/phase_noise_ss.png)

![Controller layout](doc/plots/controller_layout.png)

The lock transient is the loop bench at tt, the tuning curves the characterise bench's band run at tt and
the phase noise the noise bench at ss, all from the run named above and drawn from their records by
`tools/plots.py`. The controller's layout is the flow bench's
routed GDS (`doc/flow.md`). Five faults are planted, each a patch that signoff applies to a copy: the
prescaler's MUX select inverted (aimed at `prescaler_div3`), the band search keeping the band farther from
32 counts (aimed at `logic_bench`), the pump's bit-4 legs drawn at twice their size (aimed at
`pump_current`), the controller's clock period written in ns in an SDC that is in ps (aimed at
`flow_setup`) and the V-to-I's tuning legs left on as in band 0 (aimed at `bandwidth_high_cold`, the model
bench at ss and -40 °C). The last runs in release runs only (`release = true`), to keep its CPU out of the
sign-off. Its patch applied to a copy of the tree of commit 4cd87a9 read 23.75 MHz there against 15 MHz
(signoff sim of the model bench, model fitted to the schematic, stopped once that figure was printed);
`signoff run --release` was not run.

This release draws the ring's starving current from a Vgs-over-R reference, which starves the ring far
less at ss and -40 °C than the beta multiplier did, so every row there is met: the ring starts there, band 15 reaches 5.86 GHz and N = 18 locks. The transistor loop bench places
its reference from the delay of REF's path, measured at the corner, and its three rows are met. The
V-to-I's tuning legs are switched through transmission gates, so the legged bands are nearly straight, and
the pump unit takes 0.44 of its current from the beta multiplier's PTAT core at tt, so it rises about 25 %
from -40 to 125 °C. The bandwidth then stays within 7.12 to 14.43 MHz at every crossing of supply and
temperature that was run (`doc/crossings.md`, `doc/failures/bandwidth.md`). With R and
C at -20 % against slow devices the smallest band overlap is 15.35 %, against 30 %, because the ring's
fixed current follows 1/R while the band steps follow C, and that row stands in `signoff/pending`. The
project rows for the temperature span of a calibrated band and for supply pushing are missed after three
recorded attempts and stand there too. The V-to-I filters the reference at 40 kHz before its fixed-branch
mirror, so the bias's share of the jitter estimate fell from 3.06 to 0.68 ps at ss and the 4 ps stretch goal
is met. The stretch goal for relock (250 ns) is missed at tt and ss and stands in `signoff/pending` as
`case.relock_stretch`.

The margins with doubled wire loads are in `doc/margins.md` and the crossings of the corners in
`doc/crossings.md`. Their misses stand in `signoff/pending` as open cases, with the findings of the
design review that are not mended yet.

`.ci/run` was run whole on a clean clone of commit abafdf6, with an empty HOME, on a machine of 8 cores
from 08:40 on 2026-12-25, alone. It took 40 minutes 42 s and 256 CPU-minutes of benches with the faults.
Its 758 tests passed. The spec phase passed 52 of its 56 items in 2035 s, and the four that failed
(band_overlap_rc_low, temperature_span, supply_pushing and pump_icp_spread) are in `signoff/pending`. The
fault phase caught all four planted faults in 371 s, and the run ended in `SIGNOFF OPEN` with exit 0. The
longest bench was the loop with doubled wire load, 2000 s of CPU. The run of commit 827c4c4, with the
logic bench's band table retaken, printed the same figures at every row and corner from 09:30, in 46
minutes 8 s and 291 CPU-minutes, the same decks taking about 14 % more CPU than an hour before. No bench reads another's runs. The same
tree under `taskset -c 0,1` (commit fc9d735) ran 131 minutes and ended in `SIGNOFF FAIL`, because the
characterise, phases, noise, flow and logic benches and the pump at tt reached their 120-minute time-outs
while they waited for core slots, so the sign-off does not fit two cores, and `case.bench_time` stays
open. `doc/failures/ci_time.md` gives every bench's CPU time in these runs.

## Running it

You need ngspice 45 with OSDI, xschem 3.4, Icarus Verilog, OpenVAF, Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 with numpy,
scipy, control, pytest and matplotlib, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the open list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | Netlists the cells and runs the closed transistor loop at typical (`CORNER=ss` or `ff` for another corner), with the kit's and with doubled wire loads, printing the figures. Each run took about 33 minutes of CPU in the CI run of commit abafdf6, most of it in the 260 ns transistor run. |
| `make loop-halfstep` | The same loop with its 2 ps maximum step halved, to show that its figures have converged. |
| `make loop-start150` | The loop started 165 ps off in phase, settling for 360 ns, at `CORNER`. |
| `make loop-wire2x` | The loop with doubled wire loads at ss and ff, the corners that CI leaves out, settling 300 ns (`WIRE2X_CORNERS=ff` for one corner). |
| `make wire2x` | The oscillator and pfd benches with doubled wire loads at tt, ss and ff, into `build/signoff/wire2x` (`doc/margins.md`). It ends with an error while a row is missed there. |
| `make oscillator-step` | The ring's frequency at its fastest point, band 15 at VMID + 0.13 V, at the 2 ps step of the oscillator bench and at 1 ps, at tt, ss and ff, to show that the tuning curves have converged. CI leaves it out. |
| `make oscillator-halfstep` | The whole oscillator bench at 1 ps, half its step, at tt, ss and ff. |
| `make loop-wake` | The whole transistor loop at `CORNER` from lock through standby and wake, with the controller's release sequence. It prints the first FB edge after the release and the phase error of the first pairs (`doc/bringup.md`). |
| `make characterise` | The characterise bench at `CORNER`: the blocks measured once, the ring's range and pushing, the model's fit and closed-loop runs, then the model's settling run and the transistor cycles started in lock. `make cycles-halfstep` repeats it with a 1 ps transistor step. |
| `make model-halfstep` | The model bench with its closed-loop runs at 2 ps, half their step, at `CORNER`, to show that its figures have converged. |
| `make divider-halfstep`, `make prescaler-halfstep`, `make noise-halfstep`, `make pfd-halfstep`, `make pump-halfstep` | Each of those benches with its maximum time step halved (at `CORNER`, at ss for noise, and at tt, ss and ff for pfd and pump), to show that its figures have converged (`doc/failures/ci_time.md`). |
| `make phases` | The 40 mismatch seeds of the phases bench at `CORNER`. `make phases-halfstep` repeats them with a 1 ps step. |
| `make drift` | The temperature span over which the band picked at -40 or 125 °C still reaches 3.0, 4.0 and 4.5 GHz, at `CORNER` (`doc/drift.md`). |
| `make ring-noise` | The ring's phase-noise and jitter estimate at the corner. |
| `make standby` | The model's wake after standbys of 10 µs to 30 ms at tt, ss and ff, for the longest standby after which relock holds (`doc/model.md`). |
| `make bias-startup` | The time for VMID, the bias currents and a ring stage's starving current to settle after a supply ramp, at every corner. CI runs it for the `bias_ready` row. |
| `make hold-restart` | The band search's count in its first window after HOLD restarts the filter from either rail, at tt, ss and ff. CI runs it at ss only, and at ff it does not run yet (`doc/crossings.md`). |
| `make hold-restart-halfstep` | The same at `CORNER` with the 3 ps step halved. |
| `make hold-restart-long` | The first two search windows at 2 ps, at tt, ss and ff, about an hour of CPU a corner. |
| `make crossings` | The pump, pfd, prescaler, oscillator and model benches at the four crossings of the corners, into `build/signoff/crossings` (`doc/crossings.md`). `make hold-clamp` gives the HOLD clamp's settling at ss and at ss and -40 °C. |
| `make noise` | The jitter estimate at ss by source, and its plot `doc/plots/phase_noise_ss.png`. |
| `make flow` | Runs `durix_ctrl` through the OpenROAD flow on the ASAP7 kit into `build/flow`. `make layout-plot` then draws `doc/plots/controller_layout.png`. |
| `make logic` | Compiles `durix_ctrl` with Icarus. |
| `make model` | Compiles the model's Verilog-A with OpenVAF and its logic with Icarus. |
| `make check` | Builds everything, runs the pytest suite, then `signoff run` on every configuration in `signoff/`. This is what CI runs. It gives signoff 38 workers (`SIGNOFF_JOBS`), one for each run of the spec phase, so that every bench starts at once. The two transistor loops keep a core each while they run, and every other simulation waits for one of the cores that the running loops leave (`durix/sim.py`, core slots), so that the machine never runs more simulations than it has cores and no core idles once the loops have ended. Benches share no runs: each runs every deck that its figures come from. One script, `benches/characterise.py`, measures the blocks once a corner and gives the ring's, the model's and the transistor cycles' rows at tt, ss and ff; the oscillator and model benches are the same script without the cycles, at ss and -40 °C and with R and C against the process, and the bandwidth bench the same script's linear loop alone, at ff with 125 °C. Every bench but `loop` and `characterise` also runs at nice 19. |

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
