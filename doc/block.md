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

The launch flip-flop cannot serve step 5. Its two edges would have to come
the capture's least-D-Q time plus the hold apart, about 200 ps at the
typical corner, against a Clk-Q of 235 ps. In a run at 300 ps clock-to-data
the launch's kept transition already arrived 6 ps late, which moved D-Q by
more than the criterion's 1 ps, and at 250 ps (clock pulses of 155 ps) the
launch lost the kept value even without a raced transition. These runs were
made at ngspice's default tolerance on the working tree of this change
before the ramp replaced the launch. signoff/pending holds the question
(plan:spec:chain_hold_launch).

sim_slack_ps is the simulated arrival less OpenSTA's capture clock arrival
and the simulated hold, and slack_error_ps and arrival_error_ps are each
simulated figure less OpenSTA's. sign_agree is 1 when sim_slack_ps and
period_slack_ps both have the sign of OpenSTA's slack.

| corner | OpenSTA slack (ps) | simulated slack (ps) | difference (ps) | period slack (ps) | arrival error (ps) | Liberty hold (ps) | simulated hold (ps) | period run's hold (ps) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 86.80 | 90.34 | +3.54 | 112.64 | +4.60 | 147.90 | 149.06 | 126.76 |
| slow_1p08V_125C | 91.30 | 117.65 | +26.35 | 116.80 | +6.90 | 295.30 | 275.85 | 276.70 |
| fast_1p32V_m40C | 100.20 | 103.99 | +3.79 | 134.23 | +3.30 | 53.30 | 52.81 | 22.57 |

These figures come from `signoff run signoff/dasizer.toml` on the tree of
this change, with the hold tables on their corrected edges (Characterisation,
section Setup and hold). The worst path is stage 9 to stage 10 at the
typical and slow corners and stage 4 to stage 5 at the fast corner, and its
D falls at every corner. The signs agree, the arrival lies within 7 ps of
OpenSTA's, and the slack within 4 ps at the typical and fast corners. In
the chain at its own clock the kept value is a period old, and the capture
then holds with less than the Liberty's hold at the fast corner.

The Liberty's hold of the path's D edge is read at the path's slews by
linear interpolation between the table's 18.6 ps and 516.4 ps points. At
18.6 ps D and clock slews the capture deck holds with 140.07 ps at the
typical corner and 278.59 ps at the slow corner, against the Liberty's
136.46 and 274.84 ps (tests/holdcheck_second.test), and its hold does not
grow up to the path's D slew. At the slow corner the interpolation to the
path's 50.9 ps adds 20 ps that the cell does not need, so
chain_hold_slack_error stands on signoff/pending with that cause. The error
is pessimistic, and a constraint index point near the block's slews would
remove it.

## Wrong-corner Liberty

The fault wrong_corner_liberty makes holdcheck read the typical Liberty at
the fast corner. The typical Clk-Q arrives later than the simulation
(arrival error -74.40 ps against +3.30 ps), so the arrival row fails, as
its [[fault]] entry requires. The slack difference is +37.76
ps under the fault, because the typical Liberty's hold of 147.90 ps stands
against a simulated hold of 35.84 ps at the slews that the typical
Liberty gives.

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
