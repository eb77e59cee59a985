# Behavioural model

The model stands in for the analog loop in the long runs (cold start, band search, standby and wake) and
gives the bandwidth and phase margin of the loop. It is fitted at each corner from block simulations of the
schematic, which `benches/model.py` runs through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` before it fits and
uses the model. Every figure it prints is the model's, fitted to the schematic.

## Parts

| Part | File | Fitted from |
|---|---|---|
| Oscillator | `model/vco.va` | Ring frequency at VMID and at both ends of the VMID ± 0.13 V window in each of the 16 bands, one transient of bias, V-to-I, ring, banks and buffers (`durix/tuning.py`). Each band gets a quadratic in VTUNE - VMID. |
| Loop filter and HOLD clamp | `model/filter.va` | R1, C1, C2, R3 and C3 as drawn, times the corner's rscale and cscale. Clamp resistance and gate leakage from a DC sweep of `loop_filter`. |
| Charge pump | `model/pump.va` | Up and down currents at codes 12 to 18 and VMID, from a DC sweep of bias and pump. The unit currents are a least-squares fit through the origin. Leakage with EN low is the worst over the window. |
| PFD | XSPICE flip-flops, AND and reset delay in the deck | Reset pulse and static offset from the pfd bench's phase cases. |
| Divider | Count in `model/durix_model.sv`, XSPICE delays in the deck | Steady delay and first-edge latency of `divider` at N = 12, 16 and 18, clocked at 4 GHz through a tap_buffer. fmax from a run a little above the ring's fastest frequency. |
| LATE sampler | XSPICE flip-flop on REF delayed by 200 ps | Not fitted yet. The drawn cell has a lag chain of 312, 433 and 233 ps and a lead chain of 204, 285 and 151 ps at tt, ss and ff (pfd bench). |
| Controller | `rtl/durix_ctrl.sv` through d_cosim | Runs as written. `model/sequence.sv` writes its registers. |

The oscillator is a quadrature pair, two `ddt()` nodes rotated at the band's frequency with a term that pulls
the amplitude to 1, and its output is squared up through tanh. The origin is a DC solution, so a 30 ps pulse on
its `kick` input starts it. Its `offset` input shifts the frequency by 1 GHz per (VDD x 1 ns), which lets a
pulse of a few hundred picoseconds turn the ring's phase by a known fraction of a cycle during standby.

The pump scales its leakage by `drift` while EN is low, so a standby of 15 reference cycles moves the filter as
10 µs of real standby would.

## Linear loop

Bandwidth and phase margin come from the open loop Icp Z(s) Kvco / (N s), with Z(s) the filter's impedance
from the pump current to VTUNE. For each N from 12 to 18 the band is the one whose VMID frequency is nearest
N x 250 MHz, as the search's last step keeps, and Kvco is the slope of that band's fit at the lock voltage.
Icp is N times the mean of the fitted unit currents.

`loop_gain_spread_pct` compares Icp x R1 x Kvco at N = 16 with its typical value of 896.123 MHz, which the
model bench printed at tt.

## Building

`make model` compiles the Verilog-A with OpenVAF into `build/model/*.osdi` and the logic with
`iverilog -g2012` into `build/model/durix_model.vvp`. The deck loads the devices with `pre_osdi` and the
logic with `.model logic d_cosim simulation="ivlng"`.

## Known limits

The d_cosim runs with Icarus stop advancing at the controller's first DIV_RST release after the bias wait
(about 270 ns). ngspice's main thread then spins in the Icarus bridge's `step()` while the Verilog thread waits
for it. The same happens with the divider count, the Verilog-A devices and the output logging removed, so
`benches/model.py` does not yet run the cold start or the wakes, and prints no `cold_start_us` or
`relock_ns`. Note that an output of the d_cosim module that leaves X after time 0 also stops the run, so
the wrapper passes unknown outputs as 0.

Scratch runs found the cause. The same small deck (`durix_ctrl` in a wrapper, REF, FB and reset from
PULSE and PWL sources, a 10 ps maximum step) ran 600 ns in under 3 s of CPU time with an output vector of
32 bits, and stopped advancing with 33 bits or more, where the model's wrapper has 45. The Icarus bridge of
d_cosim on this machine therefore takes at most 32 output bits, and the wrapper must be cut to that (the
register read data, P and S need not leave it) before the cold-start and wake runs can serve the bench.
