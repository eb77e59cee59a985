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
