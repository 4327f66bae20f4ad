# Characterisation

char/ writes the Liberty files in lib/ and the specify blocks of the Verilog
models from our own ngspice runs on the netlists that `signoff extract`
writes from the built GDS. `make lib` runs it with tclsh. It reads the corners
from the locked limits (models mos_tt, mos_ss and mos_ff of cornerMOSlv.lib,
supply and temperature), extracts the cells, measures each corner's FO4, and
hands the benches to a pool of workers. Each job has its own folder under
build/char/CORNER/CELL/, a deck and one `ngspice -p` process with one thread
and seed 1. Tcl drives the process: before every probe it replaces the PWL
points of the input sources and the load capacitors with `alter`, runs `tran`
and reads the measures back. The models load once per job and no `reset` is
needed.

## Benches

| job | per cell and corner | what it gives |
|---|---|---|
| states | combinational cells, typical corner only | the slowest side state of every arc group |
| arcs | combinational cells | the delay, slew and energy tables of every arc group, at that side state |
| clocked | flip-flop and latch | CLK to Q and QN, GATE to Q and D to Q tables, and their energy |
| inputs | every cell | pin capacitance in every side state, the input's own energy where no output moves, leakage in every state |
| output | storage cells, typical corner only | the output that carries the bench load in the searches |
| search | 9 per storage cell | setup and hold of one data slew and clock slew, for rising and then falling data |

All inputs are straight ramps, and a transition of the index (20% to 80%)
is a ramp of 1/0.6 times that length. Delays are taken at 50%, slews from
20% to 80%, as in the kit's Liberty. The tables have 5 by 5 points, taken from
the kit's 7-point index of the same corner (0.0186 to 2.5074 ns and 0.001 to
0.3 pF), and the setup and hold tables 3 by 3 over data and clock
transitions of 0.0186 and 0.0966 ns (the kit's delay index) and 0.51636 ns
(its constraint index). D, CLK and GATE of the storage cells state a
max_transition of 0.51636 ns, so that STA and the flow's repair keep their
slews inside that range; every other input states the delay index's last
point.

- An arc group is a related input, an output and a sense. The mux's groups
  are its four data pins and the two senses of each select pin, each with
  eight side states. Every side state is timed at the bench point of the
  typical corner (its FO4 slope and 14 sg13g2_inv_1 inputs), and the state
  whose slower edge is slowest gives the group's `when` and its tables at
  every corner. Choosing at each corner gave different states at the slow
  and fast corners, and OpenSTA could then pair none of those groups across
  the corners of the block's flow (STA-1111).
- OpenSTA disables an arc whose `when` the constants on the other pins rule
  out, and a fabric ties unused mux inputs and times a configured fabric
  with constants on its configuration nets. A data pin's group is therefore
  written without its `when`. A select pin's two groups keep theirs, and a
  non_unate group without a `when` follows them, which takes at each table
  point the delay and transition of the slower group, as in sg13g2_mux4_1.
  Internal power keeps the side state as its `when`.
- Internal energy is the energy from the cell's VDD over the edge's window,
  less leakage and, where an output rises, its load's C V^2. A flip-flop's
  clock edge moves Q and QN together, and the edge's energy stands in the
  groups of both, as in the kit's Liberty.
- Pin capacitance is the charge that the input's source delivers over the
  swing, at the FO4 slope. It is taken in every side state and stored value.
  `capacitance` is the greatest, and the ranges give the least and greatest.
- Leakage is the supply current 10 us after the state was set. The storage
  cells have weakly driven nodes that settle over microseconds, and read more
  than ten times their leakage after 5 ns.

## Setup and hold

A search job runs the two data edges in turn, rising data first, each in its
own ngspice process. The output with the longer delay carries the bench load
(14 sg13g2_inv_1 inputs by the kit's Liberty of the corner) and the other
5 fF. The output job picks it at the typical corner, loading each output in
turn with the bench load and timing its slower edge from the clock at the
FO4 slope, and the choice holds at every corner: Q for cfg_dffms_1 and
sg13g2_dfrbp_1, and the one output Q of cfg_lat_1. Every probe prints the
final levels of the outputs at a fixed time after its last edge, and only
the D-Q measures may fail. A probe whose outputs end within 10% of the
captured rail passes, and its D-Q is the later of the outputs' crossings
less the data's. A missing level, or a capture without a D-Q, stops the job
with the deck's path.

Each probe starts settled. The storage must first hold the opposite of the
captured value: a flip-flop takes it through a clock pulse at 0.1 ns, a
latch while its enable is open, and the outputs then settle under their
loads for 0.2 ns plus `char::probe_settle`. One preparation run for each
data edge does this once and reads the level of every node of the cell,
and the probes' deck starts from those levels as initial conditions
(`.ic`), so that each probe simulates only its own window, which opens
50 ps before its first edge. The levels come from the run and not from an
operating point: nodes of the clocked feedback stacks that no device
drives keep what the preparation left them, and at typ_1p20V_25C a start
from the operating point moved cfg_dffms_1's D-Q by 0.08 to 0.15 ps. A
probe ends 0.1 ns, 7 FO4 and 3 ns/pF times the heaviest load (scaled by
FO4/64 ps) after its last edge, time for the output's transition and for a
flip that an opposite transition after the clock still causes about one
D-Q later.

- The bracket reaches 3 FO4 plus both full ramps before the clock edge. Its
  near end, where the data crosses one FO4 after the clock ramp has ended,
  must fail, and it is probed first. Its far end must be flat: one FO4
  further out, a flip-flop's Clk-Q (D-Q less the data-to-clock time) and a
  latch's D-Q change by at most 1 ps. A far end that is not flat moves out
  one FO4 at a time, at most 8 times. Otherwise the job stops and prints the
  bracket.
- The second data edge starts from the first edge's least-D-Q time with a
  bracket of one FO4 each side, and falls back to the full bracket when
  that bracket fails its checks, which costs one probe where its near end
  still captures. Both edges run in one job, so the warm start does not
  depend on the order in which the pool finishes jobs.
- Golden-section search finds the least D-Q to 0.5 ps in at most 24 probes.
  A bracket-end probe more than 0.1 ps below the least shows a second
  minimum and stops the job. This guards a latch, whose far end lies on its
  plateau; a flip-flop's far end lies a clock-to-data time above the least.
  Setup is the latest data-to-clock time at which D-Q is within 1 ps of the
  least, found by bisection (at most 16 probes) from the latest probe
  already made outside that margin. A latch's D-Q can dip below its plateau
  just before the enable closes, where no golden-section probe need land
  (cfg_lat_1 at typ_1p20V_25C with 96.6 ps data and 18.6 ps enable slews:
  292.0 ps against 294.0 ps on the plateau). A bisection probe more than
  0.1 ps below the least then becomes the least and the bisection runs
  again, at most 8 times.
- Hold is found on a fixed grid of clock-to-data times (the opposite
  transition's crossing less the clock's), at a step of one tenth of the
  FO4 delay plus one twentieth of the data slew, counted from the clock's
  crossing. The scan starts at the safe end and moves toward the edge until
  D-Q leaves 1 ps of the least either way or the level leaves 10% of the
  rail, and bisection between that point and the one before it gives the
  hold to 0.5 ps. The scan takes at most 64 grid points. A D-Q shortened by
  the opposite transition fails as a lengthened one does, because it is the
  optimistic side of the next stage's hold check.
- The safe end is the first grid point from which the opposite ramp ends
  one FO4 after the captured output's transition with early data (one FO4
  past the far end of the setup bracket), never before the point at which
  the opposite ramp starts as the kept ramp ends. A latch's transition is
  the one with the data at the end of its plateau, and it counts no earlier
  than the enable's crossing. A safe end that fails (a latch with a slow
  enable is still open there) moves out along the grid to the first point
  that passes, and the hold lies between that point and the one before it.
  This is the specification's reading of the safe end (section
  "Characterisation method").
- The first transition sits at a flip-flop's least D-Q. A latch's least D-Q
  lies anywhere on its transparent plateau, and at its setup time D-Q
  already sits 1 ps above the least, so its first transition sits at the
  probe of the setup search nearest the clock edge whose D-Q is within
  0.5 ps of the least. Either is rounded to whole ps, as the sweep places
  it, so two searches whose least times round apart can still differ by
  about 1 ps in their holds.

## Simulator settings

The setup and hold probes, here and in block/holdcheck.tcl, run at reltol
1e-4 and a largest step of 2 ps (`char::search_options` and
`char::search_step`). Near the hold cfg_dffms_1's D-Q falls by about
0.01 ps for each ps that the opposite transition moves later, so an error
of the simulated D-Q moves the hold about a hundredfold. The tables keep
their own steps: 10 ps below 30 fF, where an output switches in about
30 ps, and 20 ps above.

char/study.tcl chose the setting. For cfg_dffms_1 at every corner and
cfg_lat_1 at typ_1p20V_25C, both data edges, and 18.6 ps and 96.6 ps on data
and clock (16 cases), it runs char/'s search at each candidate setting and
at a 1 ps step with reltol 1e-4 (the reference), and 1 ps sweeps of the
search bench around the reference's least-D-Q time (plus and minus 10 ps)
and its hold (plus and minus 30 ps). Three figures bound a setting in every
case:

- the scatter, the rms of its D-Q less the reference's about a
  least-squares cubic, over the points whose reference D-Q lies within
  2 ps of the least, where an error can move a decision (0.01 ps, the
  specification's bound);
- its search's hold less the reference's (2 ps, the specification's
  bound);
- the tail's offset, the greatest size of D-Q less its search's least,
  less the same of the reference, over the flat points of the hold tail
  within the margin (0.02 ps, which moves a hold on a tail falling
  0.01 ps for each ps by the 2 ps bound). A fit takes up such a smooth
  offset, so the scatter alone does not see it.

The cost is ngspice's count of transient iterations, which the machine's
load does not move, and the cheapest setting within the three bounds is
chosen.

| reltol | largest step | worst scatter, rms (ps) | worst hold less the reference's (ps) | worst tail offset (ps) | iterations per sweep probe | within the bounds |
|---|---|---|---|---|---|---|
| 1e-3 | 10 ps | 0.089 | +47.7 | 0.336 | 359 | no |
| 1e-3 | 7 ps | 0.043 | +44.9 | 0.159 | 470 | no |
| 1e-3 | 5 ps | 0.020 | +43.5 | 0.107 | 619 | no |
| 1e-3 | 2 ps | 0.006 | -0.7 | 0.049 | 1399 | no |
| 1e-4 | 10 ps | 0.057 | +47.7 | 0.229 | 412 | no |
| 1e-4 | 7 ps | 0.049 | +44.9 | 0.193 | 517 | no |
| 1e-4 | 5 ps | 0.022 | +43.5 | 0.098 | 663 | no |
| 1e-4 | 2 ps | 0.003 | +0.3 | 0.013 | 1460 | yes |

The figures come from `tclsh char/study.tcl -jobs 6` at commit ad98369,
analysed at commit 1e6efee; reports/char/study.md has every case. The holds
of 5 ps and more miss by over 40 ps in one case, cfg_dffms_1 at
typ_1p20V_25C with rising data and 96.6 ps slews, whose D-Q tail lies 0.85
to 1.0 ps above the least for over 30 ps: a setting whose tail reads
0.07 ps higher crosses the margin there and moves the hold from 111.6 to
155.1 ps. reltol 1e-3 at 2 ps reads the hold tail of cfg_dffms_1 at
slow_1p08V_125C, rising data and 96.6 ps slews 0.049 ps nearer the margin
than the reference. An independent 1 ps sweep at a 1 ps step (`tclsh
tests/sweep.tcl -step 1p -options "reltol=1e-4 trtol=1" -directions rise`)
gives cfg_dffms_1's hold with a rising captured value at typ_1p20V_25C and
18.6 ps slews as 135.0 ps, against the search's 134.2 ps.

About a cubic fit of D-Q itself, the sweeps scatter by up to 6.96 ps rms
even at the reference, and only 3 of the 16 reference cases lie within
0.01 ps in both sweeps. The curves are not cubic over the sweeps: D-Q rises
by tens of ps for each ps toward the setup failure inside the least-D-Q
region, and several hold tails carry a bump or lose their capture. Where
D-Q is that steep, a jitter of a few thousandths of a ps in the crossing
times reads as tenths of a ps of D-Q and decides nothing.
reports/char/study.md prints both readings, and signoff/pending holds the
question of which the specification means.

Each search reports its headroom, the margin less the largest distance of
D-Q from the least over the scan's passing grid points from the hold
outward. Where it is below the chosen setting's tail offset, the hold could
move to another crossing of the margin by an error that the study cannot
exclude, and signoff/pending lists those entries.

The probes were made cheaper in two steps, each compared on the study's
sweeps at reltol 1e-3 and 2 ps (`tclsh char/study.tcl -base AFTER -compare
BEFORE`):

| change | largest D-Q difference (ps) | captures and search results | sweep iterations before | after |
|---|---|---|---|---|
| settled start (commit 223f3ce against 88304bd) | 0.003 | unchanged | 3646628 | 2043376 |
| shorter tail (commit f3d73a6 against 223f3ce) | 0.000 | unchanged | 2043376 | 1836076 |

The old probe at the old setting (reltol 1e-4, 10 ps, full window) took
786 iterations per sweep probe (run at commit 88304bd), and the new one at
the chosen setting 1460.

Brent's parabolic steps were tried in place of golden section at the typical
corner. On cfg_dffms_1 they saved none or one probe of about 20, and on the
flat plateau of cfg_lat_1 they chased differences of thousandths of a ps and
needed more than 24 probes (516 ps data and 2.5 ns enable slews), so the
search stays golden section.

A search is named by the edge of the data transition to the captured value.
Its setup goes into the Liberty's setup table of that edge, and its hold into
the hold table of the opposite edge, because a hold table constrains the data
transition after the clock and OpenSTA looks it up by the data arrival's edge.
Until this was settled the hold tables carried the other edge's values, which
differ by 3.7 ps for cfg_dffms_1 at typ_1p20V_25C and 18.6 ps slews and by
105 ps for cfg_lat_1.

reports/char/summary.md, written by each run, lists the FO4 of each corner,
the bench outputs, every search with its least D-Q, setup, hold, grid step,
safe end, start, probes and ngspice's transient iterations (its preparation
run included), the CPU time of the jobs read from /proc, and each setup and
hold table entry against the committed Liberty at the same index point.

## Paper benches

char/paper.tcl is the paper's bench (the specification's section
"Characterisation method"). signoff runs it as the [[bench]] entries dffms,
lat, rmux4 and rbuf at every corner: each run simulates our cell, from
$SIGNOFF_NETLIST, and its kit neighbour, from build/extracted, on the same
circuit with signoff's header of the corner, one ngspice thread and a fixed
seed. doc/comparison.md gives the figures of a whole run.

| node | driven by | supply, counted in the energy |
|---|---|---|
| data pin (D, or the mux's driven data pin) | extracted sg13g2_inv_1, input ramp of the corner's FO4 slope | vdata, yes |
| clock pin (CLK, GATE) or a select pin | extracted sg13g2_inv_1, the same ramp | vclock, yes for a storage cell, no for a mux |
| the cell | | vdd, yes |
| slower output | one extracted sg13g2_inv_1 with m=14 | vload, no |
| the other mux instances at fanout 4 | | vothers, no |

- The slower output is chosen at typ_1p20V_25C in every run: each output in
  turn carries the loads, the others open, and the one whose slower Clk-Q
  with early data is longest keeps them. The run prints the choice.
- Storage cells: char's setup and hold searches run on this circuit through
  `char::search_job`, with the settled start of char's probes, the probe's
  times set at the drivers' inputs, and the driver input's ramp as the
  slews of the bracket and the hold grid. Each probe records its pins'
  crossings, and least D-Q time, setup, hold and Clk-Q are read there. The
  push-out is a flip-flop's Clk-Q at the setup point less its Clk-Q one FO4
  past the bracket's far end. A latch has none: its search's edge is the
  enable closing, and its D-Q at the setup point is within the margin. Nor
  does a latch print where its least D-Q lies, which on its flat plateau is
  wherever the golden section stopped.
- Energy per cycle runs one cycle to start and then two whole cycles of a
  32-FO4 clock, data a quarter period before each rising edge. The window
  starts three eighths of a period before an edge. The output's level at
  every cycle boundary must be the stored one, so a run that stops short or
  loses a capture fails.
- rmux4_1: the data driver feeds the driven data pin of four instances,
  each selecting that pin. The measured one takes it through a zero-volt
  source whose charge gives the data pin capacitance. Delays run from the
  driver's input to X over the four inputs, both edges and the eight levels
  of the other data pins. Select delays run from the select pin, over
  both select pins, both levels of the pair and the other pair's levels.
  Energy is the measured instance's supply plus a quarter of the driver's,
  over one rising and one falling X through the worst case. The same case at
  fanout 1 is printed for the study.
- rbuf_2: A-to-X from the A pin, the worse edge, and the energy of a rising
  and a falling X from the cell's and the driver's supplies.

tests/paper.test covers the choices and ratios (the slower output, the worst
input and side state, each worse-of, the greatest of three energy ratios on
the specification's review case, a kit figure that is missing, zero or nan,
a missing kit netlist, a run short of its cycles) and runs the search probe
and the clock run against the stub ngspice session. tests/comparison.test
covers the comparison writer's readers and its words. tests/paper_second.test
compares each kind of figure once at typ_1p20V_25C:

| figure | against | bound |
|---|---|---|
| cfg_dffms_1's least D-Q, each data edge | a deck written in the test that sweeps data-to-clock time in 1 ps steps | 2 ps |
| cfg_dffms_1's setup at the pins, each data edge | the same sweep, the point nearest the clock within 1 ps of its least | 2 ps |
| cfg_dffms_1's Clk-Q push-out, each data edge | the same sweep's Clk-Q at the bench's setup less its Clk-Q 8 FO4 out | 1 ps |
| energy per cycle at activity 1 | the bench's clock deck over eight cycles | 2% |
| the clock driver's energy holding 0 | C V^2 of the typical Liberty's CLK capacitance plus one cycle of the driver with its output open | 25% |
| rmux4_1's and sg13g2_mux4_1's shared energy | a deck written in the test, the driver and four instances each on its own supply, all over four | 2% |
| rmux4_1's worst data-to-X from the pin | rmux4_1's table at the bench's pin slew and the bench load | 5% |
| rmux4_1's worst data-to-X at fanout 4 | sg13g2_inv_1's tables at four lumped data pin capacitances, then rmux4_1's table at that slew and the bench load | 5%, a listed miss |

## Checks of the method

- tests/char.test runs the searches on synthetic curves: a flip-flop's
  minimum, a latch's plateau, brackets that must stop, a far end that moves
  out 8 times and one that needs a ninth, a warm start that is kept and one
  that falls back, a lower minimum at the bracket's end, the probe limits
  met and exceeded by one, the hold grid's step and safe end at two corners
  and two slews against hand values, a hold criterion with a bump that the
  grid reaches, a bump narrower than the step (a listed miss), a safe end
  that fails and moves out, and the scan limit met and exceeded by one. It
  also covers every worst-of choice in both orders, the pool, the corner
  and summary readers, a stub ngspice that exits, misses a measure or prints
  a garbled line, a real ngspice started with PDK=nokit in the parent, and a
  probe on a misnamed node.
- tests/second.test sweeps cfg_dffms_1's data-to-clock time in 1 ps steps at
  typ_1p20V_25C and 18.6 ps slews in a separate deck with the same loads and
  the probes' simulator settings, and compares setup and hold with the
  typical Liberty within 2 ps. Its hold sweep walks in by 1 ps from the safe
  end of the hold grid to the first failure, for rising and falling data, so
  it covers the whole safe side.
- tests/study.test covers the settings study's own code: a synthetic sweep
  with a stated scatter, sweeps with a missing point or a garbled line, the
  difference from the reference with its band, the choice between settings
  just past either bound in both orders, and the comparison of a probe
  change.
- tests/kit_search.test runs the search on sg13g2_dfrbp_1 at the
  architecture's measured case, full 18.6 ps ramps and 5 fF, with Q_N loaded
  as on char's bench and with Q_N open. It also reads the kit's own hold
  tables at 18.6 ps D and 516.4 ps CLK slews (rise -2.7 ps, fall +69.6 ps):
  a captured 0 survives D rising at the rise entry, and a captured 1 is
  disturbed by D falling there and survives it at the fall entry, so the
  kit's tables use the same edge convention as ours.
- tests/liberty.test covers the Liberty and specify writers.
- tests/points.test runs the point benches (the FO4, a combinational point,
  a clocked point and the search probe) against the stub ngspice session of
  tests/stub_ngspice.tcl and checks their waveforms, windows and energies
  against hand values.

signoff's arcs check simulates the tables again at one point each. Its test
of a hold (the cell works at the table's value and is disturbed 30% short of
it, where disturbed means a glitch or 1% of push-out) does not agree with the
1 ps definition of the specification at the point it picks, and those items
stand on signoff/pending with the measured cases.
