# Behavioural model

The model stands in for the analog loop in the long runs (cold start, band search, standby and wake) and
gives the bandwidth and phase margin of the loop. It is fitted at each corner from block simulations of the
schematic, which `benches/characterise.py` runs through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` before it
fits and uses the model (`benches/model.py` holds the fit and the closed-loop runs). Every figure it prints is the model's, fitted to the schematic.

## Parts

| Part | File | Fitted from |
|---|---|---|
| Oscillator | `model/vco.va` | Ring frequency in all 16 bands at VMID and at both ends of the VMID ± 0.13 V window, in one transient (`durix/tuning.py`, 2 ps steps). Each band gets a quadratic in VTUNE - VMID. The linear loop's Kvco comes from a second run at each N's lock point (see below). |
| Loop filter and HOLD clamp | `model/filter.va` | R1, C1, C2, R3 and C3 as drawn, times the corner's rscale and cscale. The clamp's two gates, its divider and the gate leakage from a DC sweep of `loop_filter` (see below). |
| Charge pump | `model/pump.va` | Up and down currents at codes 12, 16 and 18 and VMID, from a DC sweep of bias and pump. The unit currents are a least-squares fit through the origin. Leakage with EN low is the worst over the window. |
| PFD | XSPICE flip-flops, AND and reset delay in the deck | Reset pulse from the pfd bench's phase cases, run at 2 ps steps. The PFD is balanced at the phase offset of the drawn PFD and pump together: with VCTRL held at VMID and the pump at code 16, FB is moved 10 ps either side of REF, and the offset is the FB minus REF at which a straight line through the net charge per cycle crosses zero. |
| LATE sampler | XSPICE flip-flops in the deck | Lag chain (REF to the clock that samples UP) and lead chain (DN into the flip-flop clocked by REF) from the same pfd run. |
| Divider | Count in `model/durix_model.sv`, XSPICE delays in the deck | Steady delay and first-edge latency of `divider` at N = 16, clocked at 4 GHz through a tap_buffer. fmax from a run a little above band 15's top frequency. |
| Controller | `rtl/durix_ctrl.sv` through d_cosim | Runs as written. `model/sequence.sv` writes its registers. |

The oscillator is a quadrature pair, two `ddt()` nodes rotated at the band's frequency with a term that pulls
the amplitude to 1, and its output is squared up through tanh. It takes the band as a 4-bit code. The origin
is a DC solution, so a 30 ps pulse on its `kick` input starts it. Its `offset` input shifts the frequency by
1 GHz per (VDD x 1 ns), which lets a pulse of a few hundred picoseconds turn the ring's phase by a known
fraction of a cycle during standby.

Every band is measured at both window ends and VMID in one transient at a 2 ps step. At tt, ss and ff the
characterise bench (`benches/characterise.py`) takes the ring's range and overlap from that same run, then
fits the model, runs it and goes on to the transistor cycles. At ss and -40 °C the model bench, the same
script without the cycles, runs its own. Until commit 2ed475f the bench measured the 16 centres and
the window ends of the bands around each target in two runs of its own; at tt the fit from the 48 points
moved the typical loop gain from 661.93 to 665.85 MHz, the bandwidths from 8.908 and 11.910 MHz to 8.981
and 12.024 MHz and the worst relock from 302.54 to 302.42 ns, with the same cold start of 1.666 µs
(signoff sim of the model bench at tt on the trees before and after that commit). The band runs close the
V-to-I's reference filter's bypass, as the band search does.

Each oscillator point is measured over two periods of a frequency guessed from typical band spacing and
gain. A window end that gives fewer than two rising edges there is measured again in its own transient,
over 8 and then 32 periods of the guess, and the bench fails only if it is still short after that. The
design as drawn never needs the longer windows, so its figures are unchanged by them. A design far from
the guess does, for example a V-to-I whose tuning legs stay on in every band, which puts band 15 at the
bottom of the window well below the guessed frequency.

A band without measured window ends would keep its own centre and take the slope and curvature of the
nearest band that has them (the fit still allows a sparse table, and the bench prints which band lent its
slope). The bench stops with an error if the linear loop or a closed-loop run locks in such a band.

## HOLD clamp

The clamp is modelled as drawn. While HOLD is high, VCTRL and the top of C1 each connect through their own
transmission gate to the node of the clamp's divider, and that node has the divider's source resistance to
its open-circuit voltage. The divider is always on, and with HOLD low only the gate leakage, fitted as
before, reaches the filter.

The pump's DC sweep holds one `loop_filter` with HOLD high and VCTRL driven over the window, and reads the
current into VCTRL and the voltages of the filter's inner nodes `vhold` and `c1top`. C1 and VTUNE carry no
current at DC, so all of it leaves through the divider, and the corner's R1 gives the share that passes
the C1 gate. Each resistance is the chord between the sweep's ends, and the divider's voltage is read at
the point of least current. A second filter, with HOLD low and VTUNE driven, gives the leakage.

| Figure | tt | ss, -40 °C |
|---|---|---|
| VCTRL gate (16 fins) | 851.1 Ω | 1324.1 Ω |
| C1 gate (48 fins) | 322.2 Ω | 668.7 Ω |
| Divider source resistance | 500.0 Ω | 600.0 Ω |
| Divider voltage, from VDD/2 | 0.00 mV | 0.00 mV |
| Resistance from VCTRL to the divider's voltage | 1.272 kΩ | 1.773 kΩ |
| Gate leakage into the filter, HOLD low | -0.124 nA | -0.073 nA |

These values are the fit to the schematic that `signoff sim signoff/durix.toml model --corner tt --at
temp=25` printed on the tree of commit c4755a5 and `--corner ss --at temp=-40` on that of commit b5e7e96.
A first clamp switched its divider off while HOLD was low, which left the divider's node floating and let
the switches leak 28.8 nA into the filter at ss (`doc/failures/pfd_filter.md`). The standby results below
were taken with the clamp of VTUNE to VMID, whose gate leakage was -0.030 nA at tt.

## Linear loop

Bandwidth and phase margin come from the open loop Icp Z(s) Kvco e^(-sT/2) / (N s), with Z(s) the filter's
impedance from the pump current to VTUNE and T the reference period. The delay of half a period stands for
the PFD's sampling, and costs about 5 degrees of margin at the loop's crossover. For each N from 12 to 18
the band is the one whose VMID frequency is nearest N x 250 MHz, as the search's last step keeps. The
band's fit places the lock point, and one transient of the ring then runs that band at the point and 20 mV
either side for every N, each point 1 ns after the step to it. A quadratic through those three points
gives the lock point and the ring's own slope there, which is Kvco. The fit through the window's ends is
not used for Kvco, because the tuning curves bend more than a quadratic: before the V-to-I's legs were
switched through transmission gates, band 1 at ff and -40 °C ran 4.40 GHz/V at the lock point of N = 12
against 3.78 GHz/V from its fit (`doc/failures/bandwidth.md`). Icp is N times the mean of the fitted unit
currents.
The margin is read at the crossover, with the delay's phase added exactly, and the bandwidth is the
closed loop's -3 dB point on a grid of 1000 points a decade.

`loop_gain_spread_pct` compares Icp x R1 x Kvco at N = 16 with its typical value of 683.183 MHz, taken on
the lock-point slope at tt by the bandwidth bench, which runs the characterise bench's band, pump and
lock-point decks (signoff sim on the mended cells of commit 4cd87a9, 2026-12-25). The row
loop_gain_typical holds that figure within 1 % at tt, so the constant must be taken again whenever the
pump, the bias, the V-to-I, the ring or R1 changes.

The `bandwidth` bench is the same script with the band run, the pump sweep and the lock-point run alone,
and holds bandwidth and margin at ff with 125 °C at the corner's 0.735 V, where the pump's PTAT share and
the ring's slope are both high and the model's closed loop does not run.

## Closed-loop runs

The bench runs the model once at each of N = 12, 16 and 18, with `durix_ctrl` inside through d_cosim and
Icarus. The register sequence releases reset, writes N and mode 1, and waits for LOCK, so the controller
itself does the bias wait, the band search and the lock detection. The cold start is the time from the
release of reset to LOCK, and `cold_start_us` is the worst over the three runs.

After LOCK the sequence lets the phase settle and then goes through four standby and wake
cycles. Each standby lasts 6 reference cycles. While the pump is tri-stated its model scales the leakage onto
the filter (pump and HOLD gate, as fitted) by 416.7, so the filter drifts as far as it would in 10 µs of
standby. The 10 µs of standby is therefore represented by that drift applied to the wake state, and not
simulated. Note that the pump stays tri-stated for 8.5 reference cycles (34 ns) around each wake, from the
standby write to the pump's enable after the first aligned FB edge, so the drift modelled is that of
14.2 µs, which errs on the long side. During the standby a pulse on the oscillator's `offset` input turns the ring by 0, 0.25, 0.5 or
0.75 of a period, so the four wakes start from first FB edges spread over one VCO period after t_fix.

The phase error is FB minus REF at each REF edge, as the logic sees both. The relock time runs from the
wake write to the last time the absolute error exceeds 5 ps, interpolated between REF edges, and counts
only if at least 16 REF edges follow inside the window. `relock_ns` is the worst over the three N and four
phases. A wake window ends early, after at least 40 reference cycles, once the last 24 errors all lie within
4.5 ps of zero. That rule only saves time, and the relock is judged from the logged edges. A wake that
never settles so runs 150 cycles and reads its whole window, 600 ns, so it fails the row.

Every edge that leaves the analog part of the model passes a bridge that sees it at the first time point
after it. The deck therefore holds a repeating source whose corners force a time point every 0.25 ps within
2 ps of each REF crossing and within 12 ps of the ring edge that raises FB at the settled error, so both
edges are placed within 0.25 ps wherever the error is near the limit. The logic's output delay in d_cosim is
5 ps, longer than any time step, because d_cosim drops the inputs that follow an output produced more than
that delay before the end of a step (`doc/failures/model.md`). The bench also fails if the REF edges that
the logic logged are not 4 ns apart.

If FB slips a cycle during a wake, two REF edges share their nearest FB edge. The relock is then timed
from the REF edges after the last slip, since the slip itself is an excursion. A wake that slips too late
to leave 16 REF edges after the slip reads its whole window, unsettled, as a wake that never settles
does. The design as drawn does not slip, but a design with too much loop gain can lose lock after a wake,
and its run still gives figures.

The bench also checks that the controller set pump code N at LOCK.

## Results

Every figure below is the model's, fitted to the schematic at that corner in the CI run of commit abafdf6:
by the characterise bench at tt, ss and ff and by the model bench at ss and -40 °C. The phase offset of PFD
and pump is the schematic's. CPU time is that of the whole bench; the characterise bench's includes its
transistor cycles.

| Figure | Limit | tt | ss | ff | ss, -40 °C |
|---|---|---|---|---|---|
| Cold start, worst of N = 12, 16, 18 | at most 3 µs | 1.666 µs | 1.666 µs | 1.538 µs | 1.666 µs |
| Relock, worst of N = 12, 16, 18 and four phases | at most 500 ns | 306.5 ns | 429.2 ns | 191.2 ns | 467.7 ns |
| Worst relock at | | N = 12, turned 0 | N = 12, turned 0 | N = 12, turned 0.25 | N = 12, turned 0 |
| Bandwidth, smallest | at least 6 MHz | 8.64 MHz | 8.44 MHz | 12.43 MHz | 7.42 MHz |
| Bandwidth, largest | at most 15 MHz | 12.46 MHz | 12.45 MHz | 14.08 MHz | 11.02 MHz |
| Phase margin, smallest | at least 50° | 58.75° | 57.50° | 56.85° | 58.70° |
| Loop gain, Icp x R1 x Kvco at N = 16 | | 683.18 MHz | 698.88 MHz | 760.93 MHz | 616.62 MHz |
| Loop gain apart from typical | at most 15 % | 0.00 % | 2.30 % | 11.38 % | 9.74 % (no row) |
| Phase offset of PFD and pump (schematic) | | -1.06 ps | -2.07 ps | -0.33 ps | -3.10 ps |
| Oscillator points | | 48 | 48 | 48 | 48 |
| Bench CPU time | | 1234 s | 1238 s | 1250 s | 632 s |

Turning the ring by 0 of a period puts its first FB edge nearly a whole VCO period late (347.2 ps at N = 12
and tt), since the logic's output delay moves the release past a ring edge, so the four wakes span from
about a quarter of a period to a whole one, and the worst relock is that from a whole period at tt, ss and
ss with -40 °C. At ff the turn of 0 lands 29.3 ps off at N = 12, and the worst relock is that from a quarter
turn (279.8 ps). At ss and -40 °C the worst relock is 467.7, 427.7 and 408.4 ns at N = 12, 16 and 18. The
relock stretch goal of 250 ns is met at ff and missed at tt and ss.

## Longest standby

The controller has no refresh of the filter in standby, so relock after a long standby depends on the
drift that the leakage causes. `make standby` runs the `standby` bench at tt, ss and ff. It fits the model
as the model bench does, from every band at both window ends and VMID, and runs
the cold start and four wakes at N = 12 after standbys of 10 µs and 1, 3, 10 and 30 ms, until the worst
relock of a run exceeds 500 ns. N = 12 had the longest relock at every corner, and the frequency error that a drift of
VTUNE gives at FB is largest there. Each standby is modelled as in the model bench, with the leakage
scaled to the length, and the bench judges it by the drift it stands for over the 34 ns for which the pump
is off (1.417 times the nominal length). No row uses the bench, so `signoff run` leaves it out.

| Corner | Leakage onto the filter (pump, HOLD gate) | Drift | Worst relock after the modelled standby | Relock within 500 ns up to | Within 250 ns up to |
|---|---|---|---|---|---|
| tt | -0.0601 nA (-0.0301, -0.0300) | -5.70 mV/ms | 232.2 ns after 1.42 ms, 284.2 ns after 4.25 ms, 14.2 ms not judged | at least 4.25 ms | none |
| ss | -0.0215 nA (+0.0335, -0.0551) | -1.70 mV/ms | 281.7 ns after 1.42 ms, 285.1 ns after 4.25 ms, at least 632.0 ns after 14.2 ms | 4.25 ms | none |
| ff | -0.0931 nA (-0.0465, -0.0466) | -11.03 mV/ms | 172.8 ns after 14.2 µs, 172.3 ns after 1.42 ms, 231.8 ns after 4.25 ms, 14.2 ms not judged | at least 4.25 ms | at least 4.25 ms |

The figures are the model's, fitted to the schematic by the `standby` bench at each corner. The runs
recorded here started at 1 ms. The point after 10 µs (14.2 µs of drift) comes from the model bench, 267.0 ns
at N = 12 at tt and 313.4 ns as the worst over N at ss. Relock is not monotonic in the standby, because the
drift moves the first phase error of a wake either way (at tt 232.2 ns after 1.42 ms against 267.0 ns after
14.2 µs), which is why the bench now starts at 10 µs. The tt row comes from one run of the bench (907 s
of CPU up to its 14.2 ms run). The ss row comes from an earlier run, which stopped at a cycle slip in its 14.2 ms wakes before
the bench read slips as described above. Its three runs were read again with the bench's present code
(`durix/standby.py` and `model.wake_relock`). That run took 873 s of CPU before its last run, whose time
was not recorded. After too long a standby the window count at wake is off by a count or more, the
controller sets LOL and restarts the band search, and relock takes the cold-start path.

The 250 ns stretch goal is already missed at the standard 10 µs at tt and ss. The ff row comes from one run of the bench at ff alone (`signoff sim signoff/durix.toml standby --corner ff`), whose 14.2 ms run stopped as the tt one did, with the search in band 4, whose slope was not measured.

The pump model scales its leakage whenever the pump is tri-stated, so the scaling also acts during the
bias wait and the band search of the cold start, where HOLD clamps the filter to its own divider through
about 1.3 kohm. At the model bench's factor of 416.7 this moves VTUNE by about 0.1 mV, but at the factor for
14.2 ms it moved the search at tt into band 7, whose slope was not measured, and that run stopped. A
longer standby can therefore be judged only once the leakage is scaled during standby alone. The leakage
is also taken as constant over the window, as fitted, while the real leakage changes as VTUNE drifts.

## Time steps

The model's closed-loop runs take a 4 ps maximum step, with forced time points an eighth of it, 0.5 ps,
apart within 2 ps of each REF crossing and within 12 ps of the ring edge that raises FB at the settled
error. The logic's 5 ps output delay in d_cosim stays longer than the step. `make model-halfstep
CORNER=tt` runs the same bench with a 2 ps step and 0.25 ps between the forced points. Its one run, at tt on
the bench of commit 891f46b with the band centres at 2 ps (2026-12-22), gave a worst relock of 305.04 ns
against 303.89 ns at 4 ps in a `signoff sim` of the same bench at tt, 1.15 ns apart, under a tenth of the
row's 196 ns margin, and the same cold start of 1.538 us. The bandwidths and margins come from the linear
loop on the fitted blocks, which the model's step does not touch. The whole bench took 432 s of CPU in that
run.

The oscillator points run at 2 ps: at 4 ps the band centre run of the time before stopped at ff in the bias's
start (`doc/failures/model.md`). The PFD's reset pulse and LATE chains come from a run of three reference
cycles of the pfd bench's deck (a settling cycle, REF and FB in phase, and FB 400 ps ahead), at 2 ps.

## Building

`make model` compiles the Verilog-A with OpenVAF into `build/model/*.osdi` and the logic with
`iverilog -g2012` into `build/model/durix_model.vvp`. The deck loads the devices with `pre_osdi` and the
logic with `.model logic d_cosim simulation="ivlng"`.

## Known limits

The Icarus bridge of d_cosim on this machine stops advancing when the module's output vector is wider than
32 bits, so the wrapper sends the band as its 4-bit code and keeps the register read data, P and S inside
(20 bits out). An output that leaves X after time 0 also stops the run, so the wrapper passes unknown
outputs and inputs as 0. The register sequence asserts reset 0.1 ns after time 0, because a reset asserted
at time 0 can race the flip-flops that wait on its edge, and the FB counter's Gray code then stays X.

A model run costs about 70 µs of CPU for every time point, and taking the oscillator's edges off the
logic's inputs did not change that, so the CPU time of a run follows its length in simulated time. This is
why the settling and wake windows end once the phase error has settled.
