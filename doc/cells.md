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

The cell is 22 sites wide, against a budget of 24 and the 29 sites of
sg13g2_dfrbp_1.

The wiring sits at fixed heights between the rows, so these widths can move
by little before the cell breaks a rule, and every finger count is 1. The
sizing loop of release 2 has to make the wiring follow the widths.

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
