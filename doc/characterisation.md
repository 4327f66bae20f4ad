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
0.3 pF), and the constraint tables 3 by 3 (0.0186, 0.51636 and 2.5074 ns).

- An arc group is a related input, an output and a sense. The mux's groups
  are its four data pins and the two senses of each select pin, each with
  eight side states. Every side state is timed at the bench point of the
  typical corner (its FO4 slope and 14 sg13g2_inv_1 inputs), and the state
  whose slower edge is slowest gives the group's `when` and its tables at
  every corner. Choosing at each corner gave different states at the slow
  and fast corners, and OpenSTA could then pair none of those groups across
  the corners of the block's flow (STA-1111).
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

A search job runs in one process, rising data first. The storage first holds
the opposite value, stored by a clock pulse at 0.1 ns, and the data moves a
fixed time later, when the outputs have settled under their loads. The output
with the longer delay carries the bench load (14 sg13g2_inv_1 inputs by the
kit's Liberty of the corner) and the other 5 fF. The output job picks it at
the typical corner, loading each output in turn with the bench load and
timing its slower edge from the clock at the FO4 slope, and the choice holds
at every corner: Q for cfg_dffms_1 and sg13g2_dfrbp_1, and the one output Q
of cfg_lat_1. Every probe prints the final levels of the outputs at a fixed
time after its last edge, and only the D-Q measures may fail. A probe whose
outputs end within 10% of the captured rail passes, and its D-Q is the later
of the outputs' crossings less the data's. A missing level, or a capture
without a D-Q, stops the job with the deck's path.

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
  plateau; a flip-flop's far end lies a clock-to-data time above the least. Setup is the latest data-to-clock time at which
  D-Q is within 1 ps of the least, found by bisection (at most 16 probes)
  from the latest probe already made outside that margin.
- Hold is found on a fixed grid of clock-to-data times (the opposite
  transition's crossing less the clock's), at a step of one tenth of the
  FO4 delay plus one twentieth of the data slew, counted from the clock's
  crossing. The scan starts at the safe end and moves toward the edge until
  D-Q rises more than 1 ps above the least or the level leaves 10% of the
  rail, and bisection between that point and the one before it gives the
  hold to 0.5 ps. The scan takes at most 64 grid points.
- The safe end is the first grid point from which the opposite ramp ends
  one FO4 after the captured output's transition with early data (one FO4
  past the far end of the setup bracket). Three cases needed more than that
  reading, and each is a question to the specification:
  - at data slews of 516 ps and 2.5 ns that point puts the opposite ramp over
    the kept value's own, which then never reaches its rail, so the safe end
    never lies before the point at which the opposite ramp starts as the
    kept ramp ends;
  - a latch's output follows early data while it is transparent, so its
    transition is the one with the data at the end of its plateau, and it
    counts no earlier than the enable's crossing;
  - with a slow enable a latch is still open at that point (cfg_lat_1 at
    18.6 ps data and 2.5 ns enable slews fails there for falling data), so a
    safe end that fails moves out along the grid to the first point that
    passes, and the hold lies between that point and the one before it.
- The first transition sits at a flip-flop's least D-Q. A latch's least D-Q
  lies anywhere on its transparent plateau, and at its setup time D-Q
  already sits 1 ps above the least, so its first transition sits at the
  probe of the setup search nearest the clock edge whose D-Q is within
  0.5 ps of the least. Either is rounded to whole ps, as the sweep places
  it. The hold moves with it: a warm and a cold search of cfg_dffms_1's
  falling D at typ_1p20V_25C put it at 45.1 and 45.6 ps before rounding and
  gave holds of 132.8 and 131.9 ps, so two searches whose least times round
  apart can still differ by about 1 ps.

The search probes use a largest step of 10 ps, because near the hold point
D-Q moves by about 0.1 ps for each ps of the opposite transition, and a 20 ps
step moves the hold of cfg_dffms_1 by 6 ps. At 2.5 ns slews a step of 20 ps
moved D-Q by up to 0.3 ps and one of 40 ps by up to 1.2 ps, so the step stays.
The tables use 10 ps below 30 fF, where an output switches in about 30 ps,
and 20 ps above.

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
safe end, start and probes, the CPU time of the jobs read from /proc, and
each setup and hold table entry against the committed Liberty.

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
  typ_1p20V_25C and 18.6 ps slews in a separate deck with the same loads, and
  compares setup and hold with the typical Liberty within 2 ps. Its hold
  sweep walks in by 1 ps from the safe end of the hold grid to the first
  failure, for rising and falling data, so it covers the whole safe side.
- tests/kit_search.test runs the search on sg13g2_dfrbp_1 at the
  architecture's measured case, full 18.6 ps ramps and 5 fF, with Q_N loaded
  as on char's bench and with Q_N open. It also reads the kit's own hold
  tables at 18.6 ps D and 516.4 ps CLK slews (rise -2.7 ps, fall +69.6 ps):
  a captured 0 survives D rising at the rise entry, and a captured 1 is
  disturbed by D falling there and survives it at the fall entry, so the
  kit's tables use the same edge convention as ours.
- tests/liberty.test covers the Liberty and specify writers.

signoff's arcs check simulates the tables again at one point each. Its test
of a hold (the cell works at the table's value and is disturbed 30% short of
it, where disturbed means a glitch or 1% of push-out) does not agree with the
1 ps definition of the specification at the point it picks, and those items
stand on signoff/pending with the measured cases.
