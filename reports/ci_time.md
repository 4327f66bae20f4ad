# CI time

Measured on this machine (8 cores reported by `nproc`), on a fresh clone of
commit 42bfbb1 with an empty HOME, under `taskset -c 0,1`. The architecture
budgets release 1 at 26 minutes of .ci/run on 2 cores, with 15 core-minutes
for the Liberty of the four cells at three corners and 12 for the proof
block with holdcheck at three corners.

| run | command | cores | wall time | core-minutes |
|---|---|---|---|---|
| whole CI | `HOME=<empty folder> taskset -c 0,1 bash .ci/run` | 2 | 28.8 min | 52.7 |
| characterisation inside it (`make lib`) | `tclsh char/char.tcl -jobs 2` | 2 | 17.6 min | about 35 |
| proof block inside it (`make block`) | ORFS with `NUM_CORES=2` | 2 | 4.3 min | |
| `signoff run` inside it | `signoff run signoff/dasizer.toml` | 2 | about 7.8 min | |
| proof block alone | `taskset -c 0,1` ORFS with `NUM_CORES=2`, in a folder of its own | 2 | 3.9 min | 6.5 |
| holdcheck alone, three corners | `taskset -c 0,1 tclsh block/holdcheck.tcl`, once for each corner | 1 | 2.2 min | 2.2 |

The runs inside CI are taken from the times at which build/schematic,
build/char.log, build/block/flow.log and signoff's report.json were last
written, so their core-minutes are not measured; the characterisation's are
its wall time on two busy workers. The two runs alone were timed with
`/usr/bin/time` on the same sources. The block and holdcheck together take
8.7 core-minutes, within their 12. The Liberty stays over its 15, and
plan:budget:liberty on signoff/pending holds it. The whole CI is 2.8 minutes
over the 26 of the architecture's table, mostly from the Liberty.
