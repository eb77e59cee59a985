# Durix datasheet

Durix is an eight-phase receive-clock PLL for the shared clock spine of a four-lane serial receiver. It
multiplies a 250 MHz reference by N = 12 to 18 and gives you eight phases, 45 degrees apart, at 3.0, 4.0
or 4.5 GHz, each able to drive 6 fF of lane input load. It is designed on the ASAP7 FinFET PDK at
0.7 V ± 5 % over -40 to 125 °C, as a pre-layout design on the kit's predictive models. The analog part is
transistor-level schematics. The controller, `durix_ctrl`, is synthesisable SystemVerilog that runs on
the reference clock and has been placed and routed with the kit's standard cells.

The loop is an integer-N charge-pump PLL. Its divider starts with a divide-by-3/4 state-selection
prescaler of TSPC flip-flops, in which a transmission-gate MUX forces the second flip-flop to 0 to skip a
state, so no NAND gate sits in the full-speed path (Tang, Aktas, Ismail and Bibyk, "A Fully Integrated
Dual-Mode Frequency Synthesizer for GSM and Wideband CDMA in 0.5 µm CMOS", Section 3).

## Block diagram

```
 REFCLK ─ ref_buffer ─ REF ─► pfd ─UP/DN─► charge_pump ─VCTRL─► loop_filter ─VTUNE─► vtoi ─► ring ─► phase_buffer x8 ─► PH0..PH7
                              ▲  (RST)  │   (dummy OTA)           (HOLD to VDD/2)      ▲     │ 8 band_bank
                              │         └► late_sampler ─► LATE                        │     └► tap_buffer x8 (PH0 feeds the divider)
                              └────────── FB ◄── counters P, S ◄── prescaler /3 /4 ◄───┘
 bias ─► pump unit current, vtoi current, OTA bias, VMID      durix_ctrl (REF domain) ─► P, S, BANDT[14:0], ICP, PUMP_EN, HOLD, PH_EN, DIV_RST
```

| Block | Function |
|---|---|
| ref_buffer | Two inverters that square REFCLK into REF |
| pfd | Tri-state phase-frequency detector with a delayed reset, held clear while the pump is off |
| late_sampler | Flip-flop that samples UP or DN about 200 ps after REF and raises LATE on a phase error past the lock window |
| charge_pump | Current-steering pump, ICP x 1.5 µA, with a dummy branch held at VCTRL by a unity-gain amplifier |
| loop_filter | R1 8 kΩ with C1 12 pF, C2 0.25 pF, R3 3 kΩ with C3 0.3 pF, and a clamp of VCTRL and C1 to a 1 kΩ / 1 kΩ divider of its own, switched on only while HOLD |
| vtoi | A fixed starving current copied from the bias's flat reference, and a differential V-to-I of VTUNE - VMID whose tuning legs follow the band |
| ring | Four current-starved pseudo-differential stages with a 15-step thermometer capacitor bank on each node |
| phase_buffer | Gated inverter chain per phase, held low while PH_EN is low |
| prescaler, counters | Divide by N = 4P - S, with P = ceil(N/4) and S = 4P - N |
| bias | A Vgs-over-R reference of 0.4 mA, flat in temperature and supply within a few percent, for the V-to-I's fixed current and half the pump unit; a beta multiplier for the other half, the amplifier bias and the reference's start; VMID = VDD/2 for the V-to-I's tuning branch |

## Pins

### Analog top `durix_pll`

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| REFCLK | in | 250 MHz reference, full swing |
| PH[7:0] | out | Output phases, PHk lags PH0 by k x 45 degrees |
| FB | out | Divider output, to the controller |
| LATE | out | Phase error past the lock window, to the controller |
| P[2:0], S[2:0] | in | Counter settings from the controller |
| BANDT[14:0] | in | Thermometer code of the oscillator band |
| ICP[4:0] | in | Pump code |
| PUMP_EN | in | Pump enabled and PFD released |
| HOLD | in | VCTRL and C1 clamped to VDD/2 |
| PH_EN | in | Phase buffers enabled |
| DIV_RST | in | Divider held in reset |

### Controller `durix_ctrl`

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | REF, 250 MHz |
| rst_n | in | 1 | Asynchronous reset, active low |
| addr, wdata, write | in | 4, 8, 1 | Register bus, sampled on the rising edge of REF |
| rdata | out | 8 | Read data of `addr` |
| fb, late | in | 1 each | From the analog top |
| p, s, bandt, icp, pump_en, hold, ph_en, div_rst | out | | To the analog top |
| lock, lol, cal_fail | out | 1 each | Copies of the STATUS bits |

## Registers

The register bus is synchronous to REF. Every register is eight bits wide.

| Addr | Name | Fields | Reset |
|---|---|---|---|
| 0 | CTRL | mode[1:0] (0 off, 1 run with band search, 2 run with BAND and PUMP as written, 3 standby), recal (bit 2, self-clearing) | mode 1 |
| 1 | DIV | N[4:0]; a value outside 12 to 18 is refused and sets STATUS.err | 16 |
| 2 | BAND | band[3:0]; reads give the band in use | 8 |
| 3 | PUMP | code[4:0]; reads give the code in use, which is N in mode 1 | 16 |
| 4 | STATUS | lock (0), lol (1, sticky, write 1 to clear), cal_done (2), cal_fail (3), err (4, write 1 to clear), state[2:0] (7:5) | state 1 |
| 5 | COUNT | FB edges counted in the last window of 32 reference cycles | 0 |

| State | Code | HOLD | DIV_RST | PUMP_EN | PH_EN |
|---|---|---|---|---|---|
| off | 0 | 1 | 1 | 0 | 0 |
| bias wait | 1 | 1 | 1 | 0 | 1 |
| band search | 2 | 1 | pulsed per step | 0 | 1 |
| divider alignment | 3 | kept | 1 | 0 | 1 |
| acquisition | 4 | 0 | 0 | 1 | 1 |
| locked | 5 | 0 | 0 | 1 | 1 |
| standby | 6 | kept | 1 | 0 | 0 |
| calibration failed | 7 | 1 | 1 | 0 | 1 |

## Bring-up

Reset leaves the controller in mode 1 at N = 16, so the PLL starts without a bus write. To start at
another N, write DIV during the bias wait. The sequence is as follows.

| Step | What happens | Time |
|---|---|---|
| Reset and bias wait | HOLD clamps VTUNE to VDD/2, the pump is off and the PFD is held clear while the bias settles | 64 cycles, 0.256 µs |
| Band search | Four binary steps and two counting steps, each of one cycle of DIV_RST, 4 cycles of settling and 32 cycles of counting FB | 6 x 37 cycles, 0.888 µs |
| Divider alignment | DIV_RST held for two cycles, then released with HOLD on a rising edge of REF; PUMP_EN follows on the next falling edge | 2 to 3 cycles |
| Acquisition | The loop pulls in; windows of 32 cycles are counted | see the cold-start figure |
| Lock | LOCK rises after two windows in a row count exactly 32 with no LATE hit | 64 cycles, 0.256 µs |

A binary step keeps its band bit when the count is 32 or less. The last two steps count the band found and
the next one up, and the band whose count is nearer 32 is kept. Calibration fails, with STATUS.cal_fail
set and HOLD kept, only when band 15 is short of the target or band 0 is above it by more than half a
band's span (a miss of m counts with m x N > 51).

LOCK means frequency lock with no slip. When it rises the phase error can still be as large as the LATE
threshold, about 200 ps. Use the relock figure below for the time to a settled phase.

### Loss of lock

| Event | Action |
|---|---|
| A window of 31 or 33 counts, or a LATE hit, while locked | LOL is set and acquisition restarts. A second such LOL in the same band restarts the band search. |
| A window further from 32 while locked | LOL is set and the band search restarts |
| 8 windows of acquisition without LOCK | Acquisition restarts, and the second time the band search restarts |
| A second search that returns the same band with no LOCK in between | cal_fail is set and HOLD is kept |

## Operating modes

| Mode | Use |
|---|---|
| 0, off | Phases held low, divider in reset, VTUNE clamped |
| 1, run with band search | Normal operation. The pump code follows N, so the bandwidth holds across lane modes. |
| 2, run with BAND and PUMP as written | Bring-up and characterisation with a fixed band and pump code |
| 3, standby | Phases held low, pump off, PFD clear and divider in reset, while the ring runs and the filter keeps its charge |

To change the lane mode, write N to DIV while running in mode 1. The band search restarts at once.

To enter standby, write mode 3. To wake, write mode 1 (or 2). The divider is released on a reference edge,
its first FB edge comes on the first prescaler output edge after the release, and the pump is enabled on
the following falling edge of REF, so the loop restarts within t_fix plus one VCO period of phase error. A
wake after N was written, after a recal, or after standby was entered during a band search takes the
cold-start path instead.

## Performance

Every figure below is the one that the run of `.ci/run` on a clean clone of commit 6235455 printed
(2026-12-22, on a machine of 8 cores), on the cells before the flat reference. The README's results table
gives this release's figures, from the CI run of commit f34ee04, and the sections after this table use
that run. The figures are at tt (0.70 V, 25 °C), ss
(0.665 V, 125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives -20 %), and at ss with the chip at
-40 °C where the row says so. The margin is the distance to
the limit at the worst corner. The analog blocks are schematics with the kit's wire load on every local
net, since nothing analog is drawn. Figures marked model come from the behavioural model fitted at the
same corner to the blocks' own benches, and jitter figures are estimates from device noise and simulated
sensitivities, with BSIM-CMG's default flicker coefficients because the kit's model cards carry none.

| Row | Limit | tt | ss | ff | Margin | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Output range, lowest frequency | at most 3.0 GHz | 1.21 GHz | 0.92 GHz | 1.80 GHz | 1.20 GHz | oscillator bench, schematic |
| Output range, highest frequency | at least 4.5 GHz | 5.80 GHz | 5.08 GHz | 6.90 GHz | 0.580 GHz | oscillator bench, schematic |
| Smallest overlap of adjacent bands | at least 30 % | 62.66 % | 45.02 % | 68.22 % | 15.02 % | oscillator bench, schematic |
| Prescaler ratio in /3 at 4.5 GHz | 2.99 to 3.01 | 3 | 3 | 3 | exact | prescaler bench, schematic, every period |
| Prescaler ratio in /4 at 4.5 GHz | 3.99 to 4.01 | 4 | 4 | 4 | exact | prescaler bench, schematic, every period |
| Prescaler ratio in /3, doubled wire load | 2.99 to 3.01 | 3 | 3 | 3 | exact | prescaler bench, schematic, every period |
| Prescaler ratio in /4, doubled wire load | 3.99 to 4.01 | 4 | 4 | 4 | exact | prescaler bench, schematic, every period |
| Prescaler fmax (stretch) | at least 5.4 GHz | ≥ 20 GHz | ≥ 20 GHz | ≥ 20 GHz | ≥ 14.6 GHz | prescaler bench, schematic; 20 GHz is the top of its search |
| Prescaler fmax, doubled wire load (stretch) | at least 5.4 GHz | ≥ 20 GHz | 15.88 GHz | ≥ 20 GHz | 10.48 GHz | prescaler bench, schematic |
| Divider misses, N = 12 to 18, at 4.5 GHz and at band 15 | 0 | 0 | 0 | 0 | met | divider bench, schematic |
| Divider wake misses, N = 12 to 18 (project row) | 0 | 0 | 0 | 0 | met | divider bench, schematic |
| Transistor loop, largest absolute phase error over the last 16 cycles, 4.0 GHz | at most 5 ps | 4.37 ps | – | – | 0.63 ps | loop bench, schematic |
| Same, doubled wire load | at most 5 ps | 2.51 ps | – | – | 2.49 ps | loop bench, schematic |
| Power at 4.0 GHz, all phases loaded | at most 13 mW | 5.25 mW | – | – | 7.75 mW | loop bench, schematic |
| Behavioural settling, largest absolute phase error over the last 16 cycles | at most 5 ps | 1.18 ps | 2.38 ps | 0.275 ps | 2.63 ps | cycles bench, model |
| Transistor cycles with a wrong count or correction | 0 | 0 | 0 | 0 | met | cycles bench, schematic |
| Reference spur at 4.0 GHz | at most -35 dBc | -53.82 dBc | -52.04 dBc | -55.66 dBc | 17.04 dB | cycles bench, schematic |
| Model against transistors, halving time of a 30 ps step | at most 20 % | 8.28 % | 13.42 % | 8.26 % | 6.58 % | cycles bench, model and schematic |
| Cold start to LOCK, worst of N = 12, 16, 18 | at most 3 µs | 1.538 µs | 1.538 µs | 1.538 µs | 1.46 µs | model bench, model |
| Relock from standby until the absolute phase error stays within 5 ps | at most 500 ns | 303.9 ns | 419.7 ns | 209.3 ns | 80.3 ns | model bench, model |
| Relock (stretch) | at most 250 ns | 303.9 ns | 419.7 ns | 209.3 ns | unmet by 169.7 ns | model bench, model |
| Bandwidth, smallest over N = 12 to 18 | at least 6 MHz | 8.66 MHz | 9.18 MHz | 9.86 MHz | 2.66 MHz | model bench, model |
| Bandwidth, largest over N = 12 to 18 | at most 15 MHz | 12.91 MHz | 13.46 MHz | 11.38 MHz | 1.54 MHz | model bench, model |
| Phase margin, smallest over N = 12 to 18 | at least 50° | 58.57° | 56.57° | 55.61° | 5.61° | model bench, model |
| Loop gain apart from typical (project row) | at most 15 % | 0.00 % | 4.80 % | 13.58 % | 1.42 % | model bench, model |
| Loop gain apart from its typical constant at tt (project row) | at most 1 % | 0.00 % | – | – | 1.00 % | model bench, model |
| Highest frequency, ss at -40 °C | at least 4.5 GHz | – | no figure, missed (ring stops at start-up) | – | missed | oscillator bench, schematic |
| Smallest band overlap, ss at -40 °C | at least 30 % | – | no figure, missed (ring stops at start-up) | – | missed | oscillator bench, schematic |
| Cold start, ss at -40 °C | at most 3 µs | – | ≥ 3.212 µs, missed (N = 18 never locks) | – | missed | model bench, model |
| Relock, ss at -40 °C | at most 500 ns | – | ≥ 600 ns, missed (N = 18 never locks) | – | missed | model bench, model |
| Bandwidth, smallest, ss at -40 °C | at least 6 MHz | – | 9.17 MHz | – | 3.17 MHz | model bench, model |
| Bandwidth, largest, ss at -40 °C | at most 15 MHz | – | 13.10 MHz | – | 1.90 MHz | model bench, model |
| Phase margin, smallest, ss at -40 °C | at least 50° | – | 56.91° | – | 6.91° | model bench, model |
| Integrated jitter, 10 kHz to 125 MHz, 4.0 GHz | at most 5 ps | – | 4.37 ps | – | 0.628 ps | noise bench, schematic, estimate |
| Same (stretch) | at most 4 ps | – | 4.37 ps | – | unmet by 0.372 ps | noise bench, schematic, estimate |
| Ring's share of that jitter (project row) | at most 3.5 ps | – | 3.21 ps | – | 0.289 ps | noise bench, schematic, estimate |
| Adjacent phase spacing at 3 sigma, no trim | at most 3 ps | 2.16 ps | 1.81 ps | 2.73 ps | 0.269 ps | phases bench, schematic, 40 seeds |
| Pump current against code x unit, codes 12 to 18 (project row) | at most 5 % | 0.747 % | 2.39 % | 1.30 % | 2.61 % | pump bench, schematic |
| Pump up and down apart, worst over codes (project row) | at most 5 % | 0.167 % | 0.431 % | 0.228 % | 4.57 % | pump bench, schematic |
| Pump leakage onto VCTRL, EN low (project row) | at most 1 nA | 0.0302 nA | 0.0336 nA | 0.0465 nA | 0.954 nA | pump bench, schematic |
| PFD pulses while RST is high (project row) | 0 | 0 | 0 | 0 | met | pfd bench, schematic |
| PFD reset pulse (project row) | at most 50 ps | 36.71 ps | 49.16 ps | 29.32 ps | 0.840 ps | pfd bench, schematic |
| LATE wrong at ±100 and ±400 ps (project row) | 0 | 0 | 0 | 0 | met | pfd bench, schematic |
| Logic bench failures | 0 | 0 | – | – | met | logic bench, RTL around a real-number loop |
| Logic bench cases passed | at least 6 | 14 | – | – | 8 | logic bench, RTL around a real-number loop |
| Outputs unknown after reset | 0 | 0 | – | – | met | logic bench, Icarus reset test |
| Controller setup slack, slow and fast, 5 % derate | at least 0 ns | 0.0377 ns | – | – | 0.0377 ns | flow bench, routed layout |
| Controller hold slack, slow and fast, 5 % derate | at least 0 ns | 0.0252 ns | – | – | 0.0252 ns | flow bench, routed layout |
| Routing DRC markers, antenna nets, unrouted and open nets | 0 | 0 | – | – | met | flow bench, routed layout |

## Jitter by source

The noise bench estimates the integrated jitter at ss and 4.0 GHz, from 10 kHz to 125 MHz, by shaping
each block's noise with the fitted closed loop (11.5 MHz bandwidth and 58.3° margin at N = 16 there).
These are estimates from device noise and simulated sensitivities, with BSIM-CMG's default flicker
coefficients, from the noise bench in the CI run of commit f34ee04.

| Source | Jitter at ss | Budget |
|---|---|---|
| Ring (stages, band banks, V-to-I) | 3.00 ps | 3.5 ps |
| Bias (3.03 ps through the V-to-I, 0.38 ps through the pump) | 3.06 ps | 1.5 ps with the pump |
| Charge pump | 1.24 ps | (with the bias) |
| Filter resistors R1 and R3 | 0.91 ps | 1.2 ps |
| Reference buffer | 0.03 ps | 1.5 ps with the PFD |
| PFD | 0.27 ps | (with the reference buffer) |
| Divider | 0.12 ps | 1.0 ps |
| Total | 4.56 ps | 5 ps (stretch 4 ps) |

The bias and the pump together exceed their share of the budget, mostly through the flat reference that
sets the ring's fixed starving current, whose devices sit near weak inversion. The total meets the limit
but not the stretch goal. The phase buffers, the tap buffers and the reference source's own noise are not
included, and the bias's two paths are summed as if they were uncorrelated.

![Phase noise by source](plots/phase_noise_ss.png)

## Tuning and lock

![Tuning curves](plots/tuning_tt.png)

![Lock transient](plots/lock_transient_tt.png)

The tuning curves are the oscillator bench at tt and the lock transient the loop bench at tt, both from
the run above. The V-to-I's tuning current is the same in bands 6 to 15, so Kvco follows the output
frequency and the loop gain holds over corners. With the pump code equal to N, the bandwidth then grows
from N = 12 to N = 18 (8.9 to 11.9 MHz at tt), with the PFD's sampling delay counted.

## Standby

In standby the filter keeps its charge, and only the pump's and the HOLD gate's leakage move it. The
controller does not refresh the filter, so relock holds only up to a certain standby. After the model
bench's 10 µs of standby the worst relock was 302.5 ns at tt, 425.9 ns at ss and 193.2 ns at ff (CI run
above, model). The table gives the longest standby after which the model relocked within each limit at
N = 12, from the leakage that the model fitted at each corner (`standby` bench, model). It comes from runs
of an earlier release, before the 8 kohm and 12 pF filter, the absolute relock rule and the model's
forced time points, and the `standby` bench has not been run on this release. Standbys were tried in steps
of about three, so the true limit lies between the figure and the next step, which is given too.

| Standby, relock within | tt | ss | ff |
|---|---|---|---|
| 500 ns | at least 4.25 ms | 4.25 ms (not 14.2 ms) | at least 4.25 ms |
| 250 ns (stretch) | none (267.0 ns after 14.2 µs) | none (313.4 ns after 14.2 µs) | at least 4.25 ms (231.8 ns) |

After a longer standby, write recal with mode 1, which takes the cold-start path.

### Temperature drift

The ring's starving current comes from a flat reference, so the band that the search picks holds its
target while the chip's temperature moves, up to the span that the `drift` bench gives: 98.58 °C at tt,
122.4 °C at ss and 115.0 °C at ff (drift bench on the trees of commits 9d19d05 and c73e94a, schematic),
against the 165 °C of the specified range. A chip calibrated at one end of the range can therefore drift about 100 °C before the
loop runs out of window, and should be recalibrated (recal with mode 1) if its temperature may move
further. In band 7 at tt the ring falls by 1.9 MHz for each °C of rise at VMID, so a change of
temperature during standby adds that slope times the change to the frequency error that the wake
starts from. The model's relock runs hold the temperature constant, so relock after a standby with a
change of temperature has not been simulated.

## Margins with doubled wire loads

Nothing analog is drawn, so every analog figure carries an estimated wire load of 0.15 fF on each local
net. Doubling it shows how much room the design leaves for real parasitics. The prescaler rows and the
loop at tt run with doubled wire load in CI (table above). The oscillator figures come from its bench at
wire = 3e-16 on commit d5f1eda, the PFD figures from `make wire2x` on the 96-fin starving devices of an
earlier release (the PFD's cells are unchanged since), and the loop at ss and ff from `make loop-wire2x` on
this release, with a 48 ps lead and 300 ns of settling. `doc/margins.md` gives all of them with their runs.

| Row | Limit | Kit load, worst corner | Doubled load, worst corner | Run |
|---|---|---|---|---|
| Highest frequency | at least 4.5 GHz | 5.084 GHz (ss) | 4.337 GHz (ss), missed | oscillator at wire = 3e-16 |
| Lowest frequency | at most 3.0 GHz | 1.797 GHz (ff) | 1.790 GHz (ff) | oscillator at wire = 3e-16 |
| Smallest band overlap | at least 30 % | 45.02 % (ss) | 46.16 % (ss) | oscillator at wire = 3e-16 |
| Prescaler fmax (stretch) | at least 5.4 GHz | ≥ 20 GHz | 15.88 GHz (ss) | CI |
| PFD reset pulse | at most 50 ps | 49.12 ps (ss) | 58.94 ps (ss), missed | `make wire2x` |
| LATE wrong at ±100 and ±400 ps | 0 | 0 | 1 (ss), missed | `make wire2x` |
| Hold error | at most 5 ps | 4.37 ps (tt) | 3.50 ps (ss), 0.41 ps (ff), 2.51 ps (tt) | `make loop-wire2x`, CI at tt |
| Power | at most 13 mW | 5.25 mW (tt) | 6.73 mW (ff) | `make loop-wire2x` |

With doubled wire load you lose the top of the range at ss (N = 18 can't lock there), and the PFD's reset
pulse and LATE delay at ss leave their windows. The loop still holds within 5 ps at every corner.

## Crossings

The corners pair slow devices with hot and a low supply. The rows at ss and -40 °C (crossing A) run in CI,
and `make crossings` also runs the block benches at ff at 125 °C and 0.665 V (B) and at ss and ff with R
and C moved against the process (C and D). `doc/crossings.md` gives every figure with its run. On this
release's cells the oscillator, model and phases benches were run again at A to D (tree of commit
9d19d05, schematic and model). At A the ring starts 4.66 ns after a supply ramp, band 15 reaches 5.86 GHz
and every target locks: cold start takes 1.666 µs and relock 466.0 ns. Two figures are missed at the
crossings, although no row holds them there: at C the smallest band overlap is 14.14 %, because the
flat reference follows 1/R and widens the band steps, and the loop gain is 22.79 % from typical at B and
19.01 % at C. The pump, PFD and prescaler benches were run at every crossing on earlier cells only.

## Controller layout

![Controller layout](plots/controller_layout.png)

| Figure | Value |
|---|---|
| Standard cells | 2140, of which 164 are tap cells |
| Cell area | 229.5 µm² |
| Utilisation | 46 % of a 496.2 µm² core |
| Die | 26.46 µm square |

These come from the flow's own reports of the run in `doc/flow.md`.

## Known misses

| Row | Figure | Reason |
|---|---|---|
| Jitter (stretch) | 4.56 ps at ss, against 4 ps | The flat reference that sets the ring's fixed starving current carries 3.06 ps. |
| Relock (stretch) | 302.5 ns at tt, 425.9 ns at ss, against 250 ns | The loop's bandwidth of about 9 to 13 MHz sets the settling from a wake phase error of up to one VCO period, and relock is timed to the last time the absolute phase error exceeds 5 ps. |
| Temperature span of a calibrated band | 98.58 °C at tt, 122.4 °C at ss and 115.0 °C at ff, against 165 °C | The flat reference falls about 8 % in frequency from -40 to 125 °C once the noisy PTAT share was cut (`doc/attempts/temperature_span_3.md`). |
| Supply pushing at 4.0 GHz | +1.31 to +1.70 MHz/mV at tt, ss and ff, +2.14 MHz/mV at ss and -40 °C, against 1.0 | The reference and the drains of its output devices follow the supply (`doc/attempts/supply_pushing_3.md`). |
| Band overlap at ss with R and C at -20 % | 14.14 %, against 30 % | The flat reference's current follows 1/R and widens the band steps, while the tuning range does not grow with it (`doc/crossings.md`). |
| Doubled wire load at ss | 4.337 GHz top of range, 58.94 ps PFD reset pulse | The top bands and the PFD's delays have too little margin for twice the kit's wire load (`doc/margins.md`). |
| Loop gain at ff, 125 °C and 0.665 V | 22.79 % from typical, against 15 % | The pump unit's PTAT half is largest there while Kvco is high (`doc/crossings.md`). |
