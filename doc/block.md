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
every corner on the extracted cfg_dffms_1.

1. OpenSTA (in openroad) reads the routed database, the flow's SPEF and the
   corner's Liberty, and reports the hold paths from every chain flip-flop
   to the next, one for each endpoint, and the Q net of each flip-flop. The
   report is read line by line, and any line that is not understood, any
   OpenSTA warning and any connected driver without parasitics stops the
   check. The worst path is the one of least slack.
2. An ngspice deck holds the launch and capture cfg_dffms_1, the Q-to-D net
   as a pi model (the net's SPEF capacitance, split in halves, and the
   resistance from Q to the capture D through the SPEF tree), the shadow
   latch's D capacitance at the far end and the capture's own output load.
   Both clock pins get ramps at the arrival times and slews of the report.
   The capture edge sits where OpenSTA's required time puts it, that is
   with the reconvergence credit.
3. Three clock edges are simulated. The first two set the launch flip-flop
   to the value that the capture must keep and the capture to its opposite;
   the capture's second edge comes 0.5 ns early, clear of any race. At the
   third edge the launch Q makes the raced transition while the capture
   edge is delayed by an added amount.
4. A probe meets the hold criterion when the capture keeps its value, with
   Q and QN within 10% of their rails, and its Clk-Q is within 1 ps of the
   race-free Clk-Q. The captured value reaches D a cycle earlier, as in the
   chain, so its D-Q is that Clk-Q plus a constant. The simulated slack is
   the least added delay at which the criterion fails. Clk-Q does not rise
   steadily with the added delay (an opposite D edge during the capture's
   output transition pushes Q out by about a picosecond and then lets it
   go), so the search is char's hold procedure on its fixed grid. The raced
   data reaches the capture D at the same time in every probe, so each
   added delay is a clock-to-data time, and the grid's step (FO4/10 plus
   the D slew/20) and safe end (the race-free Clk-Q plus one FO4) follow
   from the corner's FO4 in reports/char/summary.md and OpenSTA's D slew.
   The scan moves in from the safe end to the first failing grid point,
   and bisection narrows the last step to 0.5 ps.

OpenSTA reads the committed Liberty of lib/, which signoff's rebuilt check
holds to the files that the flow read from build/lib.

The bench prints sta_slack_ps, sim_slack_ps, slack_error_ps (simulated less
OpenSTA's) and sign_agree, which the specification's rows judge, and for the
study the added delay at which the wrong value is captured, the data
arrival error, both holds and the race-free Clk-Q.

| corner | OpenSTA slack (ps) | simulated slack (ps) | difference (ps) | arrival error (ps) | Liberty hold (ps) | simulated hold (ps) | wrong value from (ps) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 89.70 | 107.18 | +17.48 | +5.08 | 145.00 | 132.70 | 243.90 |
| slow_1p08V_125C | 117.70 | 118.48 | +0.78 | +7.11 | 269.00 | 275.23 | 399.24 |
| fast_1p32V_m40C | 98.70 | 137.00 | +38.30 | +3.77 | 56.20 | 21.67 | 161.90 |

These figures come from `signoff run signoff/dasizer.toml` on the Liberty
that the hold grid built. The worst path is stage 9 to stage 10 at the
typical and slow corners and stage 4 to stage 5 at the fast corner. The
signs agree at every corner, and OpenSTA's slack meets its row. The
difference meets its 15 ps only at the slow corner.

OpenSTA's data arrival at the capture D agrees with the simulation within
a few picoseconds at every corner, so the Clk-Q tables, the wire and the
clock arrivals are right. The difference lies in the hold. The Liberty hold follows the
specification's definition, in which the captured value's own D transition
sits at its least D-Q point and every later opposite transition, out to the
safe end, leaves D-Q within 1 ps. In the chain the captured value arrives a
whole cycle earlier. At the fast corner the flip-flop then holds with well
under half of the table's hold. At the typical corner the 1 ps criterion
trips on the push-out bump described in step 4, which lies near the
table's hold, and at the slow corner a bump of the same kind trips it a
little past the table's hold. The row chain_hold_slack_error stands on
signoff/pending until holdcheck measures the hold at the Liberty's own
condition, as the specification now asks.

## Wrong-corner Liberty

The fault wrong_corner_liberty makes holdcheck read the typical Liberty at
the fast corner. The typical Clk-Q arrives later and the typical hold is
88.8 ps longer (145.00 ps against 56.20 ps), so the slack hardly moves, and
the difference goes from 38.30 ps to 44.34 ps. The fault would therefore
not be caught by chain_hold_slack_error, while the arrival error separates
the two clearly (+3.77 ps against -74.31 ps).
signoff's faults check reports the fault as unable to catch anything while
the row fails without it, and dasizer:faults:wrong_corner_liberty stands on
signoff/pending.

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
