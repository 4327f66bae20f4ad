# CI time

Measured on this machine (8 cores reported by `nproc`), on a fresh clone of
commit 21f5181 with an empty HOME folder, under `taskset -c 0,1`. The
architecture budgets release 1 at 26 minutes of .ci/run on 2 cores, with 15
core-minutes for the Liberty of the four cells at three corners, 12 for the
proof block with holdcheck at three corners, 2 for the tests and 20 for
`signoff run`.

| run | command | cores | wall time | core-minutes |
|---|---|---|---|---|
| whole CI | `HOME=<empty folder> /usr/bin/time -v taskset -c 0,1 bash .ci/run` | 2 | 45.9 min | 78.2 |
| characterisation inside it (`make lib`) | `tclsh char/char.tcl -jobs 2` | 2 | 22.3 min | 43.8 |
| proof block inside it (`make block`) | ORFS with `NUM_CORES=2` | 2 | 4.9 min | |
| tests inside it | `tclsh tests/all.tcl` | 1 | about 6.2 min | about 6.2 |
| `signoff run` inside it | `signoff run signoff/dasizer.toml` | 2 | about 12.4 min | |

The whole CI's core-minutes are the user and system time that
`/usr/bin/time` gave. The characterisation's are the CPU time of its jobs
and their ngspice runs, read from /proc (reports/char/summary.md of that
run). The other runs are taken from the times at which build/schematic,
build/char.log, build/block/flow.log, build/tests and signoff's report.json
were last written.

The chain hold check of commit 21f5181 made `signoff run` longer: its
chain deck runs the chain at the block's own 10 ns clock, and both of its
decks run at char/'s tolerances. Inside that run holdcheck took 168, 280
and 191 s at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, and the
three runs of the wrong_corner_liberty fault 108, 205 and 218 s, sharing
the two cores with signoff's other checks. On a free core of the 8-core CI
of the same commit the three corners took 112, 100 and 156 s. Of the tests,
tests/holdcheck_second.test took 2 min 26 s on a free core of this machine,
and tests/second.test's sweep 2.8 minutes at commit b2cb273.

## Probes before and after the hold grid

| searches | commit | probes | per search | least D-Q, setup, hold per search |
|---|---|---|---|---|
| the 14 at 18.6 ps slews | f69e25f | 491 | 35.1 | not recorded apart |
| the same 14 | b2cb273 | 761 | 54.4 | 17.6, 5.4, 31.4 |
| all 110 | b2cb273 | 5776 | 52.5 | 22.4, 7.6, 22.6 |

The earlier commit recorded probes only for the searches at 18.6 ps slews.
The least-D-Q searches got cheaper where the warm start held (13 of 55),
but at 18.6 ps data slews the hold's grid scan takes three to four times
the probes of the bisection it replaced (46 against 12 for cfg_dffms_1's
rising D at typ_1p20V_25C), and the bench load lengthens every probe. The Liberty
went from about 35 core-minutes (17.6 min on 2 cores at commit 42bfbb1) to
48.2, and the whole CI from 28.8 to 39.8 minutes on 2 cores, 13.8 over the
architecture's 26 and within its limit of 60.
