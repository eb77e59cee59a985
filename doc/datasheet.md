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
| charge_pump | Current-steering pump of ICP times the bias's unit current IPUMP, with a dummy branch held at VCTRL by a unity-gain amplifier. The pump bench reads the unit as 1.770 µA at tt, 1.648 µA at ss and 2.072 µA at ff (clean-clone CI run of commit b003820, schematic), and code 16 gives 28.30, 26.88 and 33.16 µA up. |
| loop_filter | R1 8 kΩ with C1 12 pF, C2 0.25 pF, R3 3 kΩ with C3 0.3 pF, and a clamp of VCTRL and C1 to a 1 kΩ / 1 kΩ divider of its own, switched on only while HOLD |
| vtoi | A fixed starving current copied from the bias's Vgs-over-R reference through a 40 kHz filter, and a differential V-to-I of VTUNE - VMID whose tuning legs add to the tuning current in bands 0 to 5, each switched through a transmission gate |
| ring | Four current-starved pseudo-differential stages with a 15-step thermometer capacitor bank on each node |
| phase_buffer | Gated inverter chain per phase, held low while PH_EN is low |
| prescaler, counters | Divide by N = 4P - S, with P = ceil(N/4) and S = 4P - N |
| bias | A Vgs-over-R reference of 0.4 mA, which falls about 16 % from -40 to 125 °C and follows 1/R (design review T2 and T4), for the V-to-I's fixed current and 0.56 of the pump unit at tt; a beta multiplier for the rest of the unit, the amplifier bias and the reference's start; VMID = VDD/2 for the V-to-I's tuning branch |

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

The table below gives the figures of the run of `.ci/run` on a clean clone of commit abafdf6 (2026-12-25,
on a machine of 8 cores), with each row's worst figure, the corner where it
fell, and the least and greatest figure over the corners that the row holds. The README's results table
gives the same run's figures at each corner. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C,
passives +20 %) and ff (0.735 V, -40 °C, passives -20 %), with some rows at ss with the chip at -40 °C, at ff with the chip at 125 °C, or
with R and C against the process. The analog blocks are schematics with the kit's wire load on every local
net, since nothing analog is drawn. Rows of the model bench, the model's rows of the characterise bench and
its settling row come from the behavioural model fitted at the same corner, and jitter figures are estimates from device noise
and simulated sensitivities, with BSIM-CMG's default flicker coefficients because the kit's model cards
carry none. The rows marked missed that are not stretch rows stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the slowest band over the control window | at most 3 | 1.9337 | GHz | ff | 0.92971 | 1.9337 | met on the schematic |
| Highest frequency of the fastest band over the control window | at least 4.5 | 5.2443 | GHz | ss | 5.2443 | 7.6567 | met on the schematic |
| Smallest overlap of adjacent bands, as a share of the narrower band | at least 30 | 36.629 | % | ss | 36.629 | 60.358 | met on the schematic |
| Prescaler ratio in /3 at 4.5 GHz input | at least 2.99, at most 3.01 | 3 |  | tt | 3 | 3 | met on the schematic |
| Prescaler ratio in /4 at 4.5 GHz input | at least 3.99, at most 4.01 | 4 |  | tt | 4 | 4 | met on the schematic |
| Highest input frequency at which /3 and /4 both hold | at least 5.4 | 20 | GHz | tt | 20 | 20 | met on the schematic (stretch) |
| Values of N from 12 to 18 that the divider misses, fed by the ring at 4.5 GHz and at its fastest band and control voltage | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest absolute phase error, static offset included, over the last 16 reference cycles of the transistor loop | at most 5 | 2.7995 | ps | tt | 2.7995 | 2.7995 | met on the schematic |
| Largest absolute phase error, static offset included, over the last 16 cycles of the behavioural settling run (model) | at most 5 | 2.125 | ps | ss | 0.466 | 2.125 | met on the schematic |
| Transistor reference cycles with a wrong divider count or a correction of the wrong sign | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Reference spur at 4.0 GHz from the transistor cycles started in lock | at most -35 | -61.505 | dBc | ss | -73.888 | -61.505 | met on the schematic |
| Supply power at 4.0 GHz with all eight phases loaded | at most 13 | 7.2628 | mW | tt | 7.2628 | 7.2628 | met on the schematic |
| Model against transistors on the time to halve a phase step, interpolated between reference edges | at most 20 | 11.782 | % | ss | 0.30212 | 11.782 | met on the schematic |
| Cold start with band search to the lock flag, worst of N = 12, 16, 18 | at most 3 | 1.666 | us | tt | 1.538 | 1.666 | met on the schematic |
| Relock from standby until the absolute phase error stays within 5 ps, worst of N = 12, 16, 18 | at most 500 | 429.19 | ns | ss | 191.18 | 429.19 | met on the schematic |
| relock_stretch | at most 250 | 429.19 | ns | ss | 191.18 | 429.19 | missed on the schematic (stretch) |
| Smallest closed-loop bandwidth over N = 12 to 18 | at least 6 | 8.4408 | MHz | ss | 8.4408 | 12.426 | met on the schematic |
| Largest closed-loop bandwidth over N = 12 to 18 | at most 15 | 14.078 | MHz | ff | 12.452 | 14.078 | met on the schematic |
| Smallest phase margin over N = 12 to 18 | at least 50 | 56.845 | deg | ff | 56.845 | 58.748 | met on the schematic |
| Highest frequency of the fastest band over the control window, ss at -40 C | at least 4.5 | 5.8568 | GHz | ss temp=-40 | 5.8568 | 5.8568 | met on the schematic |
| Smallest overlap of adjacent bands, ss at -40 C | at least 30 | 47.067 | % | ss temp=-40 | 47.067 | 47.067 | met on the schematic |
| Highest frequency of the fastest band over the control window, ss with R and C at -20 % | at least 4.5 | 6.2569 | GHz | ss cscale=0.8 rscale=0.8 | 6.2569 | 6.2569 | met on the schematic |
| Smallest overlap of adjacent bands, ss with R and C at -20 % | at least 30 | 15.353 | % | ss cscale=0.8 rscale=0.8 | 15.353 | 15.353 | missed on the schematic |
| Smallest overlap of adjacent bands, ff with R and C at +20 % | at least 30 | 61.006 | % | ff cscale=1.2 rscale=1.2 | 61.006 | 61.006 | met on the schematic |
| Cold start with band search to the lock flag, worst of N = 12, 16, 18, ss at -40 C | at most 3 | 1.666 | us | ss temp=-40 | 1.666 | 1.666 | met on the schematic |
| Relock from standby until the absolute phase error stays within 5 ps, ss at -40 C | at most 500 | 467.65 | ns | ss temp=-40 | 467.65 | 467.65 | met on the schematic |
| Smallest closed-loop bandwidth over N = 12 to 18, ss at -40 C | at least 6 | 7.4165 | MHz | ss temp=-40 | 7.4165 | 7.4165 | met on the schematic |
| Largest closed-loop bandwidth over N = 12 to 18, ss at -40 C | at most 15 | 11.017 | MHz | ss temp=-40 | 11.017 | 11.017 | met on the schematic |
| Smallest phase margin over N = 12 to 18, ss at -40 C | at least 50 | 58.697 | deg | ss temp=-40 | 58.697 | 58.697 | met on the schematic |
| Integrated jitter, 10 kHz to 125 MHz, at 4.0 GHz (estimate) | at most 5 | 3.4453 | ps | ss | 3.4453 | 3.4453 | met on the schematic |
| jitter_stretch | at most 4 | 3.4453 | ps | ss | 3.4453 | 3.4453 | met on the schematic (stretch) |
| Worst adjacent phase-spacing error at 3 sigma, 4.0 GHz | at most 3 | 2.2856 | ps | ff | 1.6997 | 2.2856 | met on the schematic |
| prescaler_div3_wire2x | at least 2.99, at most 3.01 | 3 |  | tt wire=3e-16 | 3 | 3 | met on the schematic |
| prescaler_div4_wire2x | at least 3.99, at most 4.01 | 4 |  | tt wire=3e-16 | 4 | 4 | met on the schematic |
| prescaler_margin_wire2x | at least 5.4 | 15.883 | GHz | ss wire=3e-16 | 15.883 | 20 | met on the schematic (stretch) |
| lock_wire2x | at most 5 | 3.5981 | ps | tt wire=3e-16 | 3.5981 | 3.5981 | met on the schematic |
| Failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Bench scenarios that ran to their end and passed | at least 6 | 14 |  | tt | 14 | 14 | met |
| Outputs still unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast libraries, 5 % derate | at least 0 | 0.0377 | ns | tt | 0.0377 | 0.0377 | met |
| Worst hold slack, slow and fast libraries, 5 % derate | at least 0 | 0.0252 | ns | tt | 0.0252 | 0.0252 | met |
| Routing DRC markers and unrouted nets after the flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Smallest closed-loop bandwidth over N = 12 to 18, ff at 125 C, on the ring's slope at each N's lock point (model) | at least 6 | 13.013 | MHz | ff temp=125 | 13.013 | 13.013 | met on the schematic |
| Largest closed-loop bandwidth over N = 12 to 18, ff at 125 C, on the ring's slope at each N's lock point (model) | at most 15 | 14.425 | MHz | ff temp=125 | 14.425 | 14.425 | met on the schematic |
| Smallest phase margin over N = 12 to 18, ff at 125 C, on the ring's slope at each N's lock point (model) | at least 50 | 56.956 | deg | ff temp=125 | 56.956 | 56.956 | met on the schematic |
| Smallest span of temperature within -40 to 125 C, containing the calibration temperature (-40 or 125 C), over which the band whose VMID frequency is nearest the target at calibration still reaches the target within VMID +-0.13 V, over targets 3.0, 4.0 and 4.5 GHz (window ends quadratic in temperature through -40, 42.5 and 125 C, schematic) | at least 165 | 98.5 | C | tt | 98.5 | 122.31 | missed on the schematic |
| Ring frequency change per mV of VDD at VDD -10 mV and +10 mV of the corner, in the band centred nearest 4.0 GHz at VMID, at the VTUNE - VMID that gives 4.0 GHz at the corner's VDD, held as VTUNE follows VDD/2 | at least -1, at most 1 | 1.6823 | MHz/mV | ff | 1.3123 | 1.6823 | missed on the schematic |
| Ring's share of integrated jitter, 10 kHz to 125 MHz, at 4.0 GHz after the plan's loop (estimate) | at most 3.5 | 3.1403 | ps | ss | 3.1403 | 3.1403 | met on the schematic |
| Values of N from 12 to 18 whose first FB edge after DIV_RST is not on the first prescaler edge, or whose second is not N input edges later | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Up and down pump currents apart, worst over the control window and codes 12, 15, 16 and 18 | at most 5 | 0.42119 | % | ss | 0.14946 | 0.42119 | met on the schematic |
| Up or down pump current against code x unit at VMID, worst over codes 12, 15, 16 and 18 | at most 5 | 2.578 | % | ss | 0.18588 | 2.578 | met on the schematic |
| Pump leakage onto VCTRL with EN low, worst over the control window | at most 1 | 0.046498 | nA | ff | 0.030127 | 0.046498 | met on the schematic |
| Three sigma of the up or down pump current's spread from threshold mismatch (15 mV on one fin over the root of the fin count, every device of the bias and pump), over its value with no shift, worst of up and down at codes 12 and 18 with VCTRL at VMID, at DC over 60 fixed seeds | at most 10 | 109.97 | % | tt | 109.97 | 109.97 | missed on the schematic |
| Largest miss of the band search's count (PH0 rising edges over N = 12) in the first search window after HOLD rises, band 8, filter started at 0 V and at VDD, against the ring with VTUNE at an ideal VDD/2 (3 ps maximum step) | at most 1 | 0.19251 | counts | ss | 0.19251 | 0.19251 | met on the schematic |
| UP or DN pulses while RST is held high with FB stopped | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Common minimum width of UP and DN in phase | at most 50 | 49.16 | ps | ss | 29.317 | 49.16 | met on the schematic |
| Cycles in which LATE is set by a phase error of 100 ps or less, or clear at 400 ps, either sign | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Icp x R1 x Kvco at N = 16 apart from the typical value that the model bench divides by, at tt | at most 1 | 2.2701e-05 | % | tt | 2.2701e-05 | 2.2701e-05 | met on the schematic |
| Icp x R1 x Kvco at N = 16 apart from its typical value (model fitted at the corner) | at most 15 | 11.379 | % | ff | 2.2701e-05 | 11.379 | met on the schematic |
| Latest time after a 2 ns supply ramp at which VMID, IPUMP, IOTA, IVTOI or a ring stage's starving current last leaves 1 % of its final value, against the controller's 64-cycle bias wait | at most 256 | 67.004 | ns | ss | 25.225 | 67.004 | met on the schematic |

## Jitter by source

The noise bench estimates the integrated jitter at ss and 4.0 GHz, from 10 kHz to 125 MHz, by shaping
each block's noise with the fitted closed loop (10.85 MHz bandwidth and 58.8° margin at N = 16 there,
with Kvco as the noise bench reads it at the ring's operating point, 2.625 GHz/V). These are estimates from
device noise and simulated sensitivities, with BSIM-CMG's default flicker coefficients, from the noise
bench at ss in the clean-clone CI run of commit b003820 (schematic).

| Source | Jitter at ss | Budget |
|---|---|---|
| Ring (stages 2.67 ps, band banks 0.18 ps, V-to-I 1.32 ps) | 2.98 ps | 3.5 ps |
| Bias (0.59 ps through the V-to-I, 0.36 ps through the pump) | 0.69 ps | 1.5 ps with the pump |
| Charge pump | 1.24 ps | (with the bias) |
| Filter resistors R1 and R3 | 0.93 ps | 1.2 ps |
| Reference buffer | 0.03 ps | 1.5 ps with the PFD |
| PFD | 0.26 ps | (with the reference buffer) |
| Divider | 0.11 ps | 1.0 ps |
| Total | 3.45 ps | 5 ps (stretch 4 ps) |

The bias's reference runs in weak inversion, where its white current noise does not fall with fins, so
the V-to-I filters it at 40 kHz before the mirror of its fixed branch. The filter is bypassed while HOLD is
high (`doc/noise.md`, Reference filter). The total meets the limit and the stretch goal. The phase
buffers, the tap buffers and the reference source's own noise are not included, and the bias's two paths
are summed as if they were uncorrelated.

![Phase noise by source](plots/phase_noise_ss.png)

## Tuning and lock

![Tuning curves](plots/tuning_tt.png)

![Lock transient](plots/lock_transient_tt.png)

The tuning curves are the oscillator bench at tt and the lock transient the loop bench at tt, both from
the run above. The V-to-I's tuning current is the same in bands 6 to 15, so Kvco follows the output
frequency there, and in bands 0 to 5 the tuning legs add to it. With the pump code equal to N, the
bandwidth grows from N = 12 to N = 18 (8.64 to 12.46 MHz at tt), with Kvco taken from the ring at each
N's lock point and the PFD's sampling delay counted.

## Standby

In standby the filter keeps its charge, and only the pump's and the HOLD gate's leakage move it. The
controller does not refresh the filter, so relock holds only up to a certain standby. After the model
bench's 10 µs of standby the worst relock was 306.5 ns at tt, 429.2 ns at ss and 191.2 ns at ff (CI run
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

The ring's starving current comes from a Vgs-over-R reference. It is not flat: its current falls about
16 % from -40 to 125 °C (807, 764 and 679 µA at tt, bias alone, in the design review's third-landing
finding T2) and goes as 1/R. The band that the search picks therefore holds its target while the chip's
temperature moves only up to the span that the `drift` bench gives: 98.50 °C at tt,
122.31 °C at ss and 110.58 °C at ff (drift bench in the CI run above, schematic),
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
the cells before the Vgs-over-R reference, with a 48 ps lead and 300 ns of settling, and the loop at tt from the CI run of commit abafdf6. `doc/margins.md` gives all of them with their runs.

| Row | Limit | Kit load, worst corner | Doubled load, worst corner | Run |
|---|---|---|---|---|
| Highest frequency | at least 4.5 GHz | 5.084 GHz (ss) | 4.337 GHz (ss), missed | oscillator at wire = 3e-16 |
| Lowest frequency | at most 3.0 GHz | 1.797 GHz (ff) | 1.790 GHz (ff) | oscillator at wire = 3e-16 |
| Smallest band overlap | at least 30 % | 45.02 % (ss) | 46.16 % (ss) | oscillator at wire = 3e-16 |
| Prescaler fmax (stretch) | at least 5.4 GHz | ≥ 20 GHz | 15.88 GHz (ss) | CI |
| PFD reset pulse | at most 50 ps | 49.12 ps (ss) | 58.94 ps (ss), missed | `make wire2x` |
| LATE wrong at ±100 and ±400 ps | 0 | 0 | 1 (ss), missed | `make wire2x` |
| Hold error | at most 5 ps | 2.80 ps (tt) | 3.50 ps (ss), 0.41 ps (ff), 3.60 ps (tt) | `make loop-wire2x`, CI at tt |
| Power | at most 13 mW | 7.26 mW (tt) | 6.73 mW (ff), 7.33 mW (tt) | `make loop-wire2x`, CI at tt |

With doubled wire load you lose the top of the range at ss (N = 18 can't lock there), and the PFD's reset
pulse and LATE delay at ss leave their windows. The loop still holds within 5 ps at every corner.

## Crossings

The corners pair slow devices with hot and a low supply. The rows at ss and -40 °C (crossing A) run in CI,
and `make crossings` also runs the block benches at ff at 125 °C and 0.665 V (B) and at ss and ff with R
and C moved against the process (C and D). `doc/crossings.md` gives every figure with its run. At A the ring
starts 4.66 ns after a supply ramp (tree of commit 9d19d05, schematic), band 15 reaches 5.86 GHz and every
target locks: cold start takes 1.666 µs and relock 467.7 ns (CI run above, schematic and model). The
oscillator, model and phases benches were run at B to D on the cells before the V-to-I's transmission-gate
legs (tree of commit 9d19d05). The bandwidth bench was run at every
crossing of supply and temperature with each process on the present cells, and every bandwidth lies within
7.12 to 14.43 MHz with 51.8° of margin or more. Two figures are missed at the crossings, although no row
holds them there: at C the smallest band overlap is 15.35 %, because the Vgs-over-R reference follows 1/R
and widens the band steps, and the loop gain at N = 16 is +21.9 % from typical at ff, 125 °C and 0.735 V
and -21.6 % at C. The pump, PFD and prescaler benches were run at every crossing on earlier cells only.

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
| Relock (stretch) | 306.5 ns at tt, 429.2 ns at ss, against 250 ns | The loop's bandwidth of about 9 to 13 MHz sets the settling from a wake phase error of up to one VCO period, and relock is timed to the last time the absolute phase error exceeds 5 ps. |
| Temperature span of a calibrated band | 98.50 °C at tt, 122.3 °C at ss and 110.6 °C at ff, against 165 °C | With the Vgs-over-R reference the ring falls about 8 % in frequency from -40 to 125 °C, since the noisy PTAT share was cut (`doc/attempts/temperature_span_3.md`). |
| Supply pushing at 4.0 GHz | +1.31 to +1.68 MHz/mV at tt, ss and ff, +2.14 MHz/mV at ss and -40 °C, against 1.0 | The reference and the drains of its output devices follow the supply (`doc/attempts/supply_pushing_3.md`). |
| Band overlap at ss with R and C at -20 % | 15.35 %, against 30 % | The Vgs-over-R reference's current follows 1/R and widens the band steps, while the tuning range does not grow with it (`doc/crossings.md`). |
| Doubled wire load at ss | 4.337 GHz top of range, 58.94 ps PFD reset pulse | The top bands and the PFD's delays have too little margin for twice the kit's wire load (`doc/margins.md`). |
| Loop gain at the crossings | +21.9 % from typical at ff, 125 °C and 0.735 V, -21.6 % at ss with R and C at -20 %, against 15 % | The pump unit's PTAT share is largest hot, and the ring's slope at N = 16 differs by band and process (`doc/crossings.md`). The bandwidth stays within 6 to 15 MHz there. |
