# dasizer

dasizer draws configuration storage and routing cells for small embedded-FPGA
fabrics in IHP SG13G2. It is a Tcl package that runs inside Magic 8.3: each
cell is a device table and a list of device columns with their wiring, drawn
with the kit's SG13G2 device generators on the row of the kit's standard
cells. The CDL schematic is written from the device table alone, so that LVS
compares two independent descriptions of the same sizes.

## Getting started

On a fresh machine, from the repository's root:

```
make          # draws every cell, characterises them, then routes the proof block
make check    # the tests, then signoff run signoff/dasizer.toml
```

`make` writes build/gds, build/lef and build/schematic, then runs char/,
the characteriser. It extracts every cell with `signoff extract`, simulates
the extracted netlists at the three corners of the specification and writes
build/lib/dasizer_CORNER.lib and the Verilog models with their specify block
in build/verilog. The characterisation runs `nproc` ngspice processes at a
time (`make CHAR_JOBS=2` for fewer) and takes most of the build's time.
`make block` then places and routes cfg_switchbox, the proof block of
block/, with OpenROAD-flow-scripts in build/block (`make BLOCK_JOBS=2` for
fewer threads). `make update` copies the built LEF, CDL, Liberty and Verilog
over the committed ones, which must then be committed. `make template`
measures the kit's row again.

## Tools

The project needs these tools on the PATH, and `PDK_ROOT` pointing at a
folder that holds ihp-sg13g2:

| tool | used for |
|---|---|
| magic 8.3 | drawing the cells, GDS and LEF |
| tclsh 8.6 with tcltest | the package's own code and tests |
| KLayout's Python module (`$PYTHON_EXE`) | measuring the kit's row template |
| signoff | the project's sign-off |
| ngspice (with the kit's PSP OSDI models) | characterisation (char/), block/holdcheck.tcl, and the setup and hold sweep of tests/second.test |
| OpenSTA (`sta`), Yosys | the tests read a Liberty file that char/liberty.tcl writes |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with `openroad`, Yosys and KLayout | the proof block, and OpenSTA in block/holdcheck.tcl (its script is in block/sta_report.tcl) |
| Icarus Verilog (`iverilog`) | the tests read the models with their written specify blocks |

`signoff run signoff/dasizer.toml` is the project's sign-off. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed, with its reason, in signoff/pending, which
also lists every part of the specification that is not built yet.

## Cells

| cell | sites | kit neighbour | neighbour's sites |
|---|---|---|---|
| cfg_dffms_1 | 23 | sg13g2_dfrbp_1 | 29 |
| cfg_lat_1 | 14 | sg13g2_dlhq_1 | 17 |
| rmux4_1 | 19 | sg13g2_mux4_1 | 21 |
| rbuf_2 | 5 | sg13g2_buf_2 | 5 |

The widths are those of the committed LEF files. doc/cells.md describes the
layouts, doc/template.md the row and doc/characterisation.md the benches
behind the Liberty files in lib/ and the paper benches of char/paper.tcl,
which `signoff run` runs at every corner with each kit neighbour beside our
cell. doc/comparison.md compares each cell with its neighbour
(`tclsh char/comparison.tcl -run NAME` writes it from a run's bench logs).
doc/block.md describes the proof block and its chain hold check.
