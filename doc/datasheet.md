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
                              ▲  (RST)  │   (dummy OTA)           (HOLD to VMID)       ▲     │ 8 band_bank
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
| loop_filter | R1 9 kΩ with C1 10 pF, C2 0.25 pF, R3 3 kΩ with C3 0.3 pF, and a clamp of VTUNE to VMID while HOLD |
| vtoi | Differential V-to-I around VMID whose tuning legs follow the band, so that Kvco is similar in every band |
| ring | Four current-starved pseudo-differential stages with a 15-step thermometer capacitor bank on each node |
| phase_buffer | Gated inverter chain per phase, held low while PH_EN is low |
| prescaler, counters | Divide by N = 4P - S, with P = ceil(N/4) and S = 4P - N |
| bias | Beta multiplier that sets the pump unit, the V-to-I current, the amplifier bias and VMID = VDD/2 |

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
| HOLD | in | VTUNE clamped to VMID |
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
| Reset and bias wait | HOLD clamps VTUNE to VMID, the pump is off and the PFD is held clear while the bias settles | 64 cycles, 0.256 µs |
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

Every figure below is the one that the run of `.ci/run` on a clean clone of this release printed
({CIRUN}), at tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives
-20 %). The margin is the distance to the limit at the worst corner. The analog blocks are schematics with
the kit's wire load on every local net, since nothing analog is drawn. Figures marked model come from the
behavioural model fitted at the same corner to the blocks' own benches, and jitter figures are estimates
from device noise and simulated sensitivities, with BSIM-CMG's default flicker coefficients because the
kit's model cards carry none.

{PERFORMANCE}

## Jitter by source

{JITTER}

![Phase noise by source](plots/phase_noise_ss.png)

## Tuning and lock

![Tuning curves](plots/tuning_tt.png)

![Lock transient](plots/lock_transient_tt.png)

The tuning curves are the oscillator bench at tt and the lock transient the loop bench at tt, both from
the run above. The V-to-I's tuning current is the same in bands 6 to 15, so Kvco follows the output
frequency and the loop gain holds over corners. With the pump code equal to N, the bandwidth then grows
from N = 12 to N = 18 ({BANDWIDTH_TT} at tt).

## Standby

In standby the filter keeps its charge, and only the pump's and the HOLD gate's leakage move it. The
model's relock figure includes the drift of 10 µs of standby at the measured leakage. A longer standby
has not been simulated, so the longest standby for which relock is shown is 10 µs. After a longer
standby, write recal with mode 1, which takes the cold-start path.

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

{MISSES}
