# CI time

Measured on this machine (8 cores reported by `nproc`), on a fresh clone of
commit b2cb273 with an empty HOME, under `taskset -c 0,1`. The architecture
budgets release 1 at 26 minutes of .ci/run on 2 cores, with 15 core-minutes
for the Liberty of the four cells at three corners, 12 for the proof block
with holdcheck at three corners and 2 for the tests.

| run | command | cores | wall time | core-minutes |
|---|---|---|---|---|
| whole CI | `HOME=<empty folder> /usr/bin/time -v taskset -c 0,1 bash .ci/run` | 2 | 39.8 min | 71.2 |
| characterisation inside it (`make lib`) | `tclsh char/char.tcl -jobs 2` | 2 | 24.5 min | 48.2 |
| proof block inside it (`make block`) | ORFS with `NUM_CORES=2` | 2 | 3.8 min | |
| tests inside it | `tclsh tests/all.tcl` | 1 | about 4.6 min | about 4.6 |
| `signoff run` inside it | `signoff run signoff/dasizer.toml` | 2 | about 6.8 min | |

The whole CI's core-minutes are the user and system time that
`/usr/bin/time` gave. The characterisation's are the CPU time of its jobs
and their ngspice runs, read from /proc (reports/char/summary.md). The other
runs are taken from the times at which build/schematic, build/char.log,
build/block/flow.log, build/tests and signoff's report.json were last
written. Of the tests, tests/second.test's sweep of 590 points took
2.8 minutes on its own on a free core.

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
architecture's 26 and within its limit of 60. plan:budget:liberty,
plan:budget:tests and plan:budget:ci on signoff/pending hold the three
figures.
