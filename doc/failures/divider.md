# Divider failures

The divider is a divide-by-3/4 state-selection prescaler of two TSPC flip-flops followed by TSPC P and S counters. A transmission-gate MUX at the input of the second flip-flop forwards 0 in place of Q1 to skip a state, so the prescaler divides by 3 while the retimed MC is high and by 4 while it is low. Each note below gives the symptom, the cause, the fix and the run that showed it. Every run is a schematic simulation.

## Wake alignment uncertain by one prescaler period

In the first design the prescaler ran through reset and the counters took RST through a synchroniser clocked by the prescaler output. With the release at 0.37 of a clock period, the first FB edge came 12 input edges after RST fell for N = 13 with a 4.5 GHz clock, but 13 edges after it with a 10 GHz clock. The count depended on where the free-running prescaler stood when RST fell, so it could vary by up to four input cycles, far more than the half VCO period that the wake sequence allows. RST now parks the prescaler in the state Q1 Q2 = 10 through the same MUX, since the select passes RST whenever the retimed MC is low. While RST is high, each counter flip-flop also copies its first-stage node onto its storage node, so it holds its share of P and keeps FB low with the clock stopped. The prescaler restarts on the first CLK edge after RST falls, and the first FB edge then follows a fixed number of input edges for each N. The scratch divider runs at tt with 4.5 GHz and 10 GHz clock sources showed the spread. After the change, releases at 0, 0.3, 0.6 and 0.9 of a period gave the first FB edge 8 input edges after RST for N = 13, counted from the first CLK edge that RST leads by 12 ps or more. The release at 0.3 fell 3 ps ahead of an edge, so that edge did not count and the reading was 9.

## No operating point with the TSPC flip-flops

The first prescaler deck stopped with "Timestep too small; initial timepoint" after gmin and source stepping had failed. While CLK is low the third stage of a TSPC flip-flop has no DC path, and the Johnson loop of DFF1 and DFF2 has no single DC solution, so the operating point is singular. The benches now ramp VDD from 0 V in 100 ps, where the operating point is trivial, and start the transient from there. A deck that starts with RST high needs no ramp, because the parked prescaler and the held counters have a DC solution, as a scratch run of the divider at tt with a fixed supply showed. The first scratch run of the prescaler at tt, which holds RST low, showed the failure.

## Singular matrix from the P and S levels

With the P and S pins tied through 1 kohm to a fixed 0.7 V source while VDD ramped from 0 V, ngspice warned "singular matrix" during gmin stepping, because the count pass gates fed the pin level into an unpowered circuit. The level resistors now go to the ramped supply or to ground, so every node starts at 0 V. The scratch divider run for N = 13 at tt showed it.

## Repeated time points at low clock frequency

At 1 GHz and ss, ngspice cut the step far below the printed ten digits at some clock edges, and wrote up to 150 samples with the same time, which the edge measurement rejects as time that is not strictly increasing. The benches drop repeated time points before they measure. The scratch divider run for N = 13 at ss with a 1 GHz clock showed it.

## Singular matrix from the RST and VTUNE levels

The first divider bench run on the committed ring stopped at tt with "singular matrix" on a device's thermal node during gmin stepping, because the RST and VTUNE sources started at their levels while VDD started at 0 V. Both now rise with the supply over the same 100 ps, so every node starts at 0 V and the operating point needs no gmin stepping, as a scratch rerun of the N = 18 deck at tt showed.

## Ring slow at the release in the divider bench

In the first runs of the divider bench on the committed ring, the preset point for 4.5 GHz ran at 3.75 to 3.90 GHz at tt, and band 15 at the top of the window at 5.58 GHz, against 6.82 GHz in the oscillator bench. The bench ramps VDD from 0 V, and the bias's 1 pF on VMID settles through 5 kohm, so VMID and the V-to-I's starving current were still rising when RST fell at 3 ns. The bench now starts VMID at VDD/2 with `.ic`. A scratch rerun of the N = 12 deck at tt with that line ran at 4.48 to 4.50 GHz from 1 ns on.

## First FB edge after wake not on the first prescaler edge

RST parks the counters at P, and FB was decoded from the counts 2 and 1, so after a release the first FB edge came P - 2 prescaler periods after the first prescaler edge (8 input edges after RST for N = 13), and the later ones N input edges apart. Because the parked prescaler puts its output edges 1 + 3a + 4b input edges after the release, only the first prescaler edge can be placed for every N, and a controller on REF cannot trim the rest. FB is now taken from the count that follows a load, which is P, the state in which RST parks the counters. A fifth flip-flop registers the load and the FB flip-flop samples it, so FB rises on the first prescaler edge after the release and then after each whole count of P prescaler periods, N input edges later. FB is now one prescaler period wide. The old decode was seen in the scratch runs of the first design (8 input edges for N = 13).

## Count held at P past the first prescaler edge at ss

In the first version of that change, RST still forced the load, and each flip-flop copied its own first stage onto its storage node. In the divider bench at ss with N = 12, the first FB edge came on the first prescaler edge but the second came 16 input edges later. The extra /4 period means that the count loaded P a second time on the first prescaler edge: load, which RST forced, falls through the AOI and the count multiplexer more slowly than the prescaler leaves its parked state, and this release fell close enough to an input edge to show it. RST now leaves the count logic alone, and each flip-flop copies its own PARKB level onto its storage node: the complement of P for the count, and the levels of a count that has just loaded for the two FB flip-flops. The next state of the count is then P - 1 throughout reset, and nothing in the count moves when RST falls. A scratch rerun of the failing deck (N = 12 at ss) gave periods of 12 and 12 with the first FB edge on the first prescaler edge. The divider bench then gave the results below (schematic).

| Corner | N aligned at wake | N that divide | Band 15, top of the window | Bench CPU time |
|---|---|---|---|---|
| ss | 12 to 18 at both points | 12 to 18 at both points | 5.81 GHz | 37 min, stopped by the 40-minute time-out before the half-step check |
| ff | 12 to 18 at both points | 12 to 18 at both points | 8.10 GHz | 38 min of ngspice; the bench printed ratio_errors = 0 and wake_count_errors = 0 |

The two points are the preset for 4.5 GHz (4.49 GHz at both corners) and band 15 at the top of the window. At ss the table is read from the bench's log of each run, because that run reached the bench's time-out before it printed its figures, so the time-out is now 60 minutes. The bench was not run at tt with the final counters.
