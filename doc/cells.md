# Cells

Every cell is described in tcl/cells/CELL.tcl by its pins, a device table and
a list of columns. A column gives what the P row and the N row hold at one x:
a net (a contact), a device (its gate), a diffusion break (`|`), a break wide
enough for a poly line to rise through the row (`!`), or nothing (`-`). The x
positions follow from the generator's rule values, and the width is rounded up
to whole 0.48 um sites. The wiring is a short Tcl script of Metal1 paths, poly
paths, poly contacts and pins, placed relative to the columns. Sizes live in
tcl/sizes/CELL.tcl.

N devices stand on a common bottom edge and P devices hang from a common top
edge. By default these are 0.48 um and 3.30 um, which keep every gate 0.30 um
inside its pSD band edge (pSD.i, pSD.j) and every drain contact one Metal1
space from the rails.

## cfg_dffms_1

A transmission-gate master-slave flip-flop on the rising edge of CLK.

| pin | direction | function |
|---|---|---|
| D | input | data |
| CLK | input | clock |
| Q | output | D captured at the rising edge |
| QN | output | inverse of Q |

Two local inverters make CLKN and CLKP. D is inverted into DB and passes the
master transmission gate while CLK is low; the master holds through an
inverter (M to MB) and a clocked keeper. The slave gate passes MB to S while
CLK is high, and the slave holds through an inverter (S to SB) and its own
keeper. QN is an inverter on S, and Q comes from its own pair of inverters
on S (S to X, X to Q), so that neither output loads a storage node and Q's
delay does not depend on the load on QN.

The clocks run in two poly lanes, CLKN above the P row and CLKP below the N
row, so that no clock wire crosses the middle of the cell. Gates whose phase
belongs to the other row take it either through a poly riser in a row gap
(the `!` columns) or from a neighbouring gate's poly that passes under a
Metal1 strap. The lanes need room above and below the rows, so this cell uses
0.71 um and 3.07 um as its row edges. The keepers have their internal node
contacted, which spaces their gates by a contacted pitch and leaves room for
the poly contacts around them.

| group | N width (um) | P width (um) |
|---|---|---|
| clock inverters | 0.42 | 0.64 |
| input inverter | 0.42 | 0.64 |
| master and slave pass gates | 0.42 | 0.42 |
| master and slave inverters | 0.42 | 0.64 |
| keepers, each device | 0.30 | 0.30 |
| inverter from S to X | 0.42 | 0.64 |
| output inverters | 0.72 | 1.00 |

The cell is 23 sites wide, against a budget of 24 and the 29 sites of
sg13g2_dfrbp_1. Its columns need 22 sites, but they would leave its Metal1
0.125 um from both sides, and the router could not reach Q between two
abutted cells in the proof block. Every cell keeps its
Metal1 at least 0.14 um from its sides, the least inset of the kit's
neighbours, so this one takes a 23rd site.

The wiring sits at fixed heights between the rows, so these widths can move
by little before the cell breaks a rule, and every finger count is 1. The
sizing loop of release 2 has to make the wiring follow the widths.

## cfg_lat_1

A transmission-gate latch, transparent while GATE is high.

| pin | direction | function |
|---|---|---|
| D | input | data |
| GATE | input | enable, transparent while high |
| Q | output | D while GATE is high, held while it is low |

The latch is the slave half of cfg_dffms_1 with its own gate inverters. GN
is GATE inverted and GP is GN inverted. D is inverted into DB, which passes
the transmission gate to the storage node M while GATE is high. M holds
through an inverter (M to MB) and a clocked keeper that is on while GATE is
low. Q is an inverter on M, so that the load on Q never reaches the storage
node.

GN runs in a poly lane above the P row and GP below the N row, as the clocks
of cfg_dffms_1 do, and the rows use the same edges (0.71 um and 3.07 um). The
pass gate takes both lanes directly. The keeper's P gate takes GP through the
pass gate's N poly, and its N gate takes GN through a gap in the P row.

| group | N width (um) | P width (um) |
|---|---|---|
| gate inverters | 0.42 | 0.64 |
| input inverter | 0.42 | 0.64 |
| pass gate | 0.42 | 0.42 |
| loop inverter | 0.42 | 0.64 |
| keeper, each device | 0.30 | 0.30 |
| output inverter | 0.72 | 1.00 |

The cell is 14 sites wide, against a budget of 16 and the 17 sites of
sg13g2_dlhq_1.

## rmux4_1

A four-input routing multiplexer of pass gates with a restoring output, with
the kit's mux4_1 function.

| pin | direction | function |
|---|---|---|
| A0, A1, A2, A3 | input | data |
| S0, S1 | input | select |
| X | output | A0 to A3 as S1 and S0 select, X = A0 S0' S1' + A1 S0 S1' + A2 S0' S1 + A3 S0 S1 |

Four transmission gates, driven by S0 and its local inverse S0B, pass A0 or
A1 to n01 and A2 or A3 to n23. Two more, driven by S1 and S1B, pass n01 or
n23 to y. An inverter restores y to yb and a second one drives X. Select and
data pins are not interchangeable.

The cell is drawn left to right as the S0 inverter, the pair of A0 and A1,
the pair of A3 and A2, the second-level pair, the two output inverters and
the S1 inverter. Each pair of transmission gates needs its select and its
inverse in both rows, so one gate of each pair takes the lanes directly and
the other crosses over as in cfg_dffms_1. S0 runs in the lane above the P row
and S0B below the N row over the first level. The two first-level pairs are
mirrored, so that one S0 drop between them serves both crossing gates. S1 and
S1B run in the same lanes from the right end over the output stage to the
second level, which has its own drop.

Every pair of transmission gates is a wall for Metal1 between the rows, so
n01, n23 and y travel on two Metal1 tracks between the rows and the rails: n01
under the pair of A3 and A2, n23 over the second level, and y under the second
level to a break where it rises to the first output inverter. A track must
keep 0.22 um from a rail over a run of more than 1 um (M1.e), so the rows stand
at 0.76 um and 3.02 um. The select inverters feed S0B and S1B into their lanes
through a poly contact under the N contact, moved into the neighbouring break.

| group | N width (um) | P width (um) |
|---|---|---|
| first-level gates | 0.64 | 0.64 |
| second-level gates | 0.64 | 0.64 |
| select inverters | 0.64 | 0.78 |
| first output inverter | 0.42 | 0.64 |
| X driver | 0.68 | 0.96 |

The cell is 19 sites wide, one over its budget of 18, against the 21 sites of
sg13g2_mux4_1. The S1 inverter cannot share a supply contact with the X
driver, because yb would have to cross its output, and y needs a break of
0.78 um to rise between the n23 and VSS contacts. The miss stands on
signoff/pending and in tests/misses.

The X driver is at both width limits of these rows and is weaker than the
kit's (0.74 and 1.12 um). On the bench of the second review in
doc/design_review.rst, rising A0 to X is slower than sg13g2_mux4_1 from about
40 fF of load on, while the worst data to X at 14 sg13g2_inv_1 is faster. Two
fingers would take the cell to 20 sites, so they wait for the sizing loop.

The N contacts above the track under the N row belong to 0.64 um devices, so
their Metal1 is long enough not to grow. A device there narrower than 0.61 um
would grow a stub toward the rail and into the track.

## rbuf_2

A routing buffer of drive 2, X = A, made of an input inverter and an output
inverter of two fingers.

| pin | direction |
|---|---|
| A | input |
| X | output |

The input inverter has the sizes of sg13g2_buf_2's (0.64 and 1.00 um), and
the output fingers are 0.74 and 1.12 um each. The two output gates meet in
poly under the output strap. Three gates in one diffusion need 2.04 um, so the
cell takes 5 sites like sg13g2_buf_2, and its drawing differs from the kit
cell's in diffusion, poly and Metal1.
