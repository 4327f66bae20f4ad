# CI time

Measured by hand on this machine (8 cores reported by `nproc`), on a fresh
clone of commit d2a1aea with an empty HOME. The architecture budgets release
1 at 26 minutes of .ci/run on 2 cores, 15 core-minutes of them for the
Liberty of the four cells at three corners.

| run | command | cores | wall time | core-minutes |
|---|---|---|---|---|
| whole CI | `HOME=<empty folder> taskset -c 0,1 bash .ci/run` | 2 | 26.0 min | 52 |
| characterisation inside it (`make lib`) | `tclsh char/char.tcl -jobs 2` | 2 | 22.0 min | 44 |

The characterisation time runs from the start to the last write of
build/char.log, and includes `signoff extract`. Its own summary of that run
(reports/char/summary.md) gives 43.3 minutes of job time, of which the 110
setup and hold searches (two of them on sg13g2_dfrbp_1 for the report) take
33 minutes. The Liberty is about three times over its budget, and
plan:budget:liberty on signoff/pending holds it. The rest of the run is
drawing the cells, 181 tests (most of their time goes to the 1 ps sweep of
tests/second.test and the searches of tests/kit_search.test) and
`signoff run`, in which logic (110 s) and arcs (132 s) now take most of the
time.
