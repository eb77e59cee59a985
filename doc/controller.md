# Controller

`durix_ctrl` (`rtl/durix_ctrl.sv`, with its FB counter in `rtl/fb_counter.sv`) is synthesisable
SystemVerilog clocked by REF. It brings the loop up from reset, finds the oscillator band, watches lock
and handles standby. Every output but PUMP_EN, LOCK and the read data is a flip-flop. PUMP_EN is the AND
of a rising-edge and a falling-edge flip-flop, and LOCK is decoded from the state register.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | REF, 250 MHz |
| rst_n | in | 1 | Asynchronous reset, active low |
| addr, wdata, write | in | 4, 8, 1 | Register bus, sampled on the rising edge of REF |
| rdata | out | 8 | Read data of `addr`, in the same cycle |
| fb | in | 1 | Divider output, into its own Gray counter |
| late | in | 1 | LATE sampler of the analog top, sampled on the rising edge of REF |
| p, s | out | 3, 3 | Counter settings, P = ceil(N/4) and S = 4P - N, changed only while DIV_RST is high |
| bandt | out | 15 | Thermometer code of the band (band 15 is all ones) |
| icp | out | 5 | Pump code: N in mode 1, PUMP in mode 2 |
| pump_en | out | 1 | Pump enabled and PFD released |
| hold | out | 1 | VTUNE clamped to VMID |
| ph_en | out | 1 | Phase buffers enabled |
| div_rst | out | 1 | Divider held in reset |
| lock, lol, cal_fail | out | 1 each | STATUS.lock, STATUS.lol and STATUS.cal_fail |

## Registers

| Addr | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | mode[1:0]: 0 off, 1 run with band search, 2 run with BAND and PUMP as written, 3 standby; recal (bit 2) | mode 1 | read and write; recal reads 0 |
| 1 | DIV | N[4:0] | 16 | read and write; a value outside 12 to 18 is refused and sets STATUS.err |
| 2 | BAND | band[3:0] | 8 as written | writes set the band of mode 2; reads give the band in use (the trial band during a search) |
| 3 | PUMP | code[4:0] | 16 as written | writes set the code of mode 2; reads give ICP |
| 4 | STATUS | lock (0), lol (1), cal_done (2), cal_fail (3), err (4), state[2:0] (7:5) | state 1 | read; write 1 to bit 1 or 4 to clear LOL or err |
| 5 | COUNT | FB edges in the last window | 0 | read |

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

## Cold start

Reset leaves the controller in mode 1 at N = 16, so the loop starts without a bus write. You can write
DIV during the 64-cycle bias wait to start at another N. The band search then runs four binary steps
and two counting steps of 37 cycles each: DIV_RST for one cycle, 4 cycles for the divider to start and
32 cycles of counting. A binary step keeps its bit when the count is 32 or less. The last two steps count
the band found and the next one up (band 15 alone when the search ends there), and the band whose count
is nearer 32 is kept, the lower one on a tie.

The search fails, with cal_fail set and HOLD kept, only when the band kept is band 15 with a count below
32 or band 0 with a count above 32, and the miss m in counts gives m x N > 51. That is a miss of more
than 0.4 GHz, half the span of a band, so it allows 4 counts at N = 12 and 2 at N = 18.

After the search, DIV_RST is held for two cycles and released at a rising edge of REF, together with HOLD.
PUMP_EN follows at the next falling edge of REF, after the divider's first FB edge, so the PFD starts on
the next REF and FB pair.

## Lock and loss of lock

Windows of 32 reference cycles run back to back from the release. Their edges fall on REF falling edges,
because the FB count is sampled there. LOCK rises when two windows in a row count exactly 32 and LATE was
never high in them. LOCK means frequency lock with no slip: the phase error can still be up to the LATE
threshold of about 200 ps when it rises.

| Event | Action |
|---|---|
| A window of 31 or 33, or a LATE hit, while locked | LOL is set and acquisition restarts. A second such LOL in the same band restarts the band search. |
| A window further from 32 while locked | LOL is set and the band search restarts. |
| A window after the first of an acquisition that misses 32 by m counts with m x N > 102 | The band search restarts. A stopped FB gives this. |
| 8 windows of acquisition without LOCK | Acquisition restarts. The second time, the band search restarts. |
| A band search restart after a search that returned the same band as the one before it, with no LOCK in between | cal_fail is set and HOLD is kept. |

LOL is sticky. In mode 2 the band is never searched, so each of these events restarts acquisition instead.

## Standby and mode changes

Writing mode 3 lowers PH_EN and PUMP_EN and raises DIV_RST, while the ring runs and the filter keeps its
charge. LOCK falls, and the search, the windows and LOL are frozen while the divider is held. Writing mode
1 or 2 wakes the loop. With a valid band the wake goes through the divider alignment above and straight to
acquisition. The band is stale after a write of N, a recal, or standby entered before a search finished.
A wake in mode 1 with a stale band takes the cold-start path from the bias wait.

Writing N while the loop runs in mode 1 restarts the band search at once, and a recal (CTRL bit 2 with
mode 1) does the same. In mode 2 a write of N realigns the divider. The failed state is left by a
recal, a write of N or a write of another mode. cal_fail stays set until the next search or divider
alignment starts.

## Verification

`benches/logic.py` compiles the controller with Icarus around `tb/pll_model.sv`, a real-number model of
the analog loop, and runs `tb/durix_ctrl_tb.sv` and the reset test `tb/durix_ctrl_reset_tb.sv`. You run
it with `signoff sim signoff/durix.toml logic --corner tt`. `make logic` compiles the controller alone
to `build/logic/durix_ctrl.vvp`, for d_cosim.

The loop model is event-driven where the loop is digital and steps the filter and the oscillator phase
every 125 ps with real numbers. It holds the band table of the characterise bench's band run at tt (schematic, CI run of commit
abafdf6), a tri-state PFD with a 40 ps reset, the pump at ICP x 1.77 µA, the unit that the pump bench read
at tt in that run, into the filter (R1 8 kohm with C1 12 pF, C2 0.25 pF, R3 3 kohm with C3 0.3 pF), a 2 kohm HOLD switch, a divider whose first FB edge after release
comes on the first oscillator edge, and a LATE flip-flop clocked 200 ps after REF. Past the control
window the model holds the frequency at the window's end, so a target outside it can't be reached.

## Results

The figures below come from `signoff sim signoff/durix.toml logic --corner tt`, the controller's RTL
around the real-number loop model with the oscillator's band table at tt from the schematic. They are
not figures of the ngspice model or of the transistors.

| Case | Result |
|---|---|
| Cold start at N = 12, 16, 18 | LOCK 1662, 1542 and 1534 ns after reset, in bands 4, 8 and 10 |
| N from 16 to 12 while locked | LOCK 1414 ns after the write, in band 4, with no LOL |
| Standby for 2 µs and wake | first FB edge 252 ps after the release, LOCK 384 ns after the wake, no search |
| Standby, N written, wake | search from the bias wait, LOCK 1284 ns after the wake at N = 18 |
| Standby entered during the search | search restarted on wake, LOCK 1284 ns after it |
| FB stopped for 400 ns in the search, then for 600 ns in lock | LOCK 1744 ns and 3900 ns after FB resumed, LOL set and cleared by writing 1 |
| Band 15 at 3.6 GHz at VMID, N = 18 | cal_fail after one search, 994 ns after reset |
| Band 15 reaching only 4.45 GHz, N = 18 | cal_fail after the second search returned band 15, 5850 ns after reset |
| Band 0 at 3.5 GHz at VMID, N = 12 | cal_fail after one search, 1142 ns after reset |
| Band 15 at 4.3 GHz at VMID, N = 18 | LOCK in band 15, 1514 ns after reset |
| Table drifting by 12.8 % over 6 µs after lock at N = 16 | one search, LOCK in band 9 9.23 µs after the drift began, LOCK rising once |

The reset test drives every input unknown and then random, with a fixed seed, applies reset and clocks
200 cycles of random bus traffic and FB. It counts the output bits that are ever unknown after reset.
