# Proof block

cfg_switchbox is the smallest block that uses every row cell the way a
fabric does. Sixteen cfg_dffms_1 form a configuration shift chain from SI to
SO on CLK. Each stage's Q also feeds a cfg_lat_1 shadow latch, which takes
the chain's value while LOAD is high, so a new configuration can be shifted
in without disturbing the switch box. Latch pairs drive S0 and S1 of eight
rmux4_1, each choosing one bit of the four 8-bit input sides, and eight
rbuf_2 drive the outputs. The Verilog is structural (block/cfg_switchbox.v).

| port | direction | width | use |
|---|---|---|---|
| CLK | input | 1 | configuration clock, 10 ns in block/constraint.sdc |
| SI | input | 1 | chain input, D of stage 0 |
| SO | output | 1 | chain output, Q of stage 15 |
| LOAD | input | 1 | shadow latches transparent while high |
| NORTH, EAST, SOUTH, WEST | input | 8 each | A0, A1, A2 and A3 of the mux of the same lane |
| OUT | output | 8 | rbuf_2 outputs |

Lane i selects with the shadow latches of stages 2i (S0) and 2i+1 (S1).

## Flow

`make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` in build/block
with block/config.mk, after the cells and their Liberty are built. Each
input side has its own edge of the die (block/pins.tcl), the outputs share
the east edge and the configuration port the west. The flow
reads our LEF and GDS from build/ as ADDITIONAL_LEFS and ADDITIONAL_GDS, and
the three Liberty files as ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and
ADDITIONAL_FAST_LIBS, because the platform never reads ADDITIONAL_LIBS. It
times the slow and fast corners. The die is 140 by 140 um with a core of 100
by 100 um, the least that the platform's power ring accepts. Fill uses
sg13g2_fill_1 and sg13g2_fill_2 only, since the kit's decap cells break rule
M1.b. The clock tree and the port buffers are the kit's cells.

The storage cells' D, CLK and GATE state a max_transition of 516.4 ps, the
last point of their setup and hold tables. No net of the block needs a
buffer for it: the flow's repair inserted none, and the finish report's
tightest slew leaves 308 ps against that limit (`make block` at commit
ad98369).

Global placement removes every buffer it finds, and rbuf_2 is one by its
function, so block/keep.tcl marks the rbuf_2 instances dont_touch before
that step. Marking them before the power grid would leave their supply pins
unconnected in the netlist. The flow's own `make lvs` is not run, because it
fails as installed; signoff's routed check extracts the GDS and compares it
with the database instead.

| figure | value |
|---|---|
| our cells | 16 cfg_dffms_1, 16 cfg_lat_1, 8 rmux4_1, 8 rbuf_2 (1422.5 um2) |
| kit cells | 35 sg13g2_buf_1 on the ports, 5 sg13g2_buf_4 in the clock tree |
| core area | 9434.9 um2 |
| cell area and utilisation | 1749.1 um2, 18.5% |
| detailed route violations | 0 |
| signoff routed check (DRC and LVS of the GDS) | pass |

These figures come from `make block` (6 threads) and `signoff run
signoff/dasizer.toml --only routed,spec` on this commit's sources.

## Hold check

A configuration chain has no logic between its stages, so its hold margin
is the Clk-Q of one flip-flop against the hold of the next, less the clock
skew. block/holdcheck.tcl is the [[bench]] holdcheck, which signoff runs at
every corner on the extracted cfg_dffms_1. OpenSTA's slack is the data
arrival at the capture D less the capture clock's arrival and the Liberty
hold, and the check simulates those two parts on the worst path, each
under the Liberty's own assumption.

| file | job |
|---|---|
| block/sta_report.tcl | OpenSTA script and the reader of its report: the clock's period, the hold paths, the Q nets |
| block/spef.tcl | a net's capacitance and the resistance from one pin to another, from the flow's SPEF |
| block/holdcheck.tcl | the decks, runs and searches, and the figures |

1. OpenSTA (in openroad) reads the routed database, the flow's SPEF and the
   corner's Liberty, and reports the clock, the hold paths from every chain
   flip-flop to the next, one for each endpoint, and the Q net of each
   flip-flop. Any line that is not understood, any OpenSTA warning and any
   connected driver without parasitics stops the check. The worst path is
   the one of least slack.
2. The wire is a pi model: the net's SPEF capacitance in halves, the
   resistance from Q to the capture D through the SPEF tree, and the shadow
   latch's D capacitance at the far end.
3. Arrival. The chain deck holds the launch and capture cfg_dffms_1 with the
   wire and the capture's own output load. The launch gets its data early
   and its clock edge at OpenSTA's launch clock arrival, and the capture edge
   sits where OpenSTA's required time puts it (with the reconvergence
   credit). The simulated arrival is the capture D's 50% crossing.
4. Period slack. In the same deck the chain runs at the block's own clock
   (10 ns), with the kept value launched a whole period before the raced
   one. The capture edge is moved on char/'s hold grid until the capture's
   Clk-Q leaves 1 ps of its race-free value, and the added delay there is
   period_slack_ps.
5. Hold at the Liberty's condition. The capture deck drives the wire's
   launch end with ramps of OpenSTA's D slew in place of the launch, and
   loads the capture as char/ does (the bench load on Q, 5 fF on QN), at
   char/'s tolerances. char/'s least-D-Q search on this deck finds where
   the kept value must reach the capture D, and char/'s hold procedure moves
   the capture edge and the kept transition together in the grid's steps
   while the raced transition stays put. The simulated hold is the raced
   transition's D crossing less the capture edge at the boundary.

The launch flip-flop cannot serve step 5, and the specification's section
"Proof block" has the ramp stand in for it. Its two edges would have to come
the capture's least-D-Q time plus the hold apart, about 200 ps at the
typical corner, against a Clk-Q of 235 ps. In a run at 300 ps clock-to-data
the launch's kept transition already arrived 6 ps late, which moved D-Q by
more than the criterion's 1 ps, and at 250 ps (clock pulses of 155 ps) the
launch lost the kept value even without a raced transition. These runs were
made at ngspice's default tolerance before the ramp replaced the launch.

sim_slack_ps is the simulated arrival less OpenSTA's capture clock arrival
and the simulated hold, and slack_error_ps and arrival_error_ps are each
simulated figure less OpenSTA's. sign_agree is 1 when sim_slack_ps and
period_slack_ps both have the sign of OpenSTA's slack.

| corner | OpenSTA slack (ps) | simulated slack (ps) | difference (ps) | period slack (ps) | arrival error (ps) | Liberty hold (ps) | simulated hold (ps) | period run's hold (ps) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 96.30 | 99.37 | +3.07 | 103.51 | +4.40 | 136.70 | 138.13 | 133.99 |
| slow_1p08V_125C | 104.20 | 112.94 | +8.74 | 108.80 | +6.50 | 279.80 | 277.56 | 281.70 |
| fast_1p32V_m40C | 101.30 | 106.91 | +5.61 | 131.84 | +3.20 | 51.00 | 48.69 | 23.76 |

These figures come from `signoff run signoff/dasizer.toml --only spec` on
the tree of commit 1e6efee with its rebuilt Liberty, on the 18.6, 96.6 and
516.4 ps index with the probes at reltol 1e-4 and a 2 ps step. The worst
path is stage 3 to stage 4 at every corner, and its D falls. The signs
agree, the arrival lies within 7 ps of OpenSTA's, and the slack within
9 ps. With a D slew near the 96.6 ps point the slow corner no longer reads
a hold that the cell does not need (20 ps before).

The fast corner's hold is ill-conditioned. Beyond the rise near the clock
the D-Q tail carries a bump that stays within 0.06 ps of the 1 ps margin
from about 30 to 48 ps, and on char/'s bench at 18.6 ps slews it peaks
1.06 ps above the least at 42 ps, so the hold lies where it crosses back.
At reltol 1e-3 the capture deck read the same bump 0.99 ps above the least,
and its hold of 30.53 ps missed the Liberty's by 20 ps; at the chosen
reltol 1e-4 it crosses the margin too and gives 48.69 ps.

## Wrong-corner Liberty

The fault wrong_corner_liberty makes holdcheck read the typical Liberty at
the fast corner. The typical Clk-Q arrives later than the simulation
(arrival error -74.30 ps against +3.20 ps), so the arrival row fails, as
its [[fault]] entry requires. The slack difference is +24.96 ps under the
fault, because the typical Liberty's hold of 136.70 ps stands against a
simulated hold of 37.55 ps at the slews that the typical Liberty gives.
These figures come from the faults check of `signoff run` in the CI of
commit 90c4347.

## Cell pin access

With the ports on their sides, detailed routing of the first drawings
ended every iteration with one Metal1 spacing violation. Two cfg_dffms_1
abutted in MX, and the router reached stage 10's Q with a Via1 at x = 10.41
um in the cell, whose Metal1 came 0.08 um past the pin and 0.17 um from the
next cell's Metal1, against the 0.18 um of M1.b. cfg_dffms_1 kept its
Metal1 0.125 um from both sides. The generator now keeps every cell's
Metal1 at least 0.14 um from its sides, the least inset of the kit's
neighbours, so cfg_dffms_1 grew from 22 to 23 sites (0.365 um of inset);
the other three cells already met it. The block then routes with no
violation.
