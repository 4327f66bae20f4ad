# CI time

Measured on this machine (8 cores reported by `nproc`), on a fresh clone of
commit 70f8af6 with an empty HOME folder, under `taskset -c 0,1`. The
architecture budgets release 1 in wall minutes on 2 cores (section Budgets).

| run | command | cores | wall time | budget | core-minutes |
|---|---|---|---|---|---|
| whole CI | `HOME=<empty folder> /usr/bin/time -v taskset -c 0,1 bash .ci/run` | 2 | 56.9 min | 48 | 85.3 |
| cells and schematics | `make cells schematics` | 1 | under 0.1 min | 1 | |
| characterisation (`make lib`) | `tclsh char/char.tcl -jobs 2` | 2 | 14.2 min | 14 | 27.9 |
| proof block (`make block`) | ORFS with `NUM_CORES=2` | 2 | 2.1 min | 5 | |
| tests | `tclsh tests/all.tcl` | 1 | 11.9 min | 3 | 11.9 |
| `signoff run`, whole | `signoff run signoff/dasizer.toml` | 2 | 28.7 min | 25 | |

The whole CI's core-minutes are the user and system time that
`/usr/bin/time` gave. The characterisation's are the CPU time of its jobs
and their ngspice runs, read from /proc (reports/char/summary.md of that
run). The other runs are taken from the times at which build/schematic,
build/char.log, build/block/flow.log, the test files' scratch folders and
signoff's report.json were last written. Inside `signoff run` the spec check
(holdcheck and the four paper benches at three corners) took 1046 s, the
arcs check 764 s and the faults check 703 s, sharing the two cores.

## Run of commit 609f3db

The same measurement on a clean clone of commit 609f3db, with the tests in
two lanes, took 62.1 min on 2 cores (104.4 core-minutes), past the limit of
60. Its Liberty ran the same 5159 search probes and 10845016 transient
iterations as that of commit 70f8af6 in 21.0 min and 41.2 core-minutes
against 14.2 and 27.9: the machine took 48% more CPU time for each
transient iteration in this run.

| run | wall time | core-minutes |
|---|---|---|
| whole CI | 62.1 min | 104.4 |
| characterisation (`make lib`) | 21.0 min | 41.2 |
| proof block (`make block`) | 3.3 min | |
| tests, two lanes | 6.8 min | |
| `signoff run`, whole | 31.1 min | |

Inside `signoff run` the spec check took 1076 s, the arcs check 811 s and
the faults check 787 s.

## Run of commit c4a9ba6

The same measurement on a clean clone of commit c4a9ba6, which adds
tests/constants.test and the delay groups without a when of rmux4_1, took
55.3 min on 2 cores (93.0 core-minutes) and ended SIGNOFF OPEN. Its Liberty
ran the same 10845016 transient iterations as that of commit 70f8af6 in
18.0 min and 35.6 core-minutes.

| run | wall time | core-minutes |
|---|---|---|
| whole CI | 55.3 min | 93.0 |
| characterisation (`make lib`) | 18.0 min | 35.6 |
| proof block (`make block`) | 2.6 min | |
| tests, two lanes | 6.8 min | |
| `signoff run`, whole | 27.9 min | |

Inside `signoff run` the spec check took 948 s, the arcs check 712 s and
the faults check 724 s.

## Paper benches

The paper benches were timed apart from CI, each `signoff sim
signoff/dasizer.toml BENCH` (three corners) under `taskset -c 0,1` and
`/usr/bin/time`, on the working tree that followed commit 70f8af6 (the same
runs with a few more measures in the mux's data runs).

| bench | wall time on 2 cores (s) | core-minutes |
|---|---|---|
| dffms | 161 | 4.70 |
| lat | 100 | 3.03 |
| rmux4 | 213 | 5.40 |
| rbuf | 3 | 0.06 |
| all four | 477 | 13.2 |

Inside the CI of commit 70f8af6 the spec check grew from 536 s to 1046 s
with them. rmux4 costs most: 32 data runs and 32 select runs of each cell
at each corner, on a deck of four instances.

## Tests in two lanes

After that CI, tests/all.tcl runs the 1 ps sweep of tests/second.test in one
lane and every other file in turn in the other. tests/second.test now
extracts its netlist into a folder of its own, because the other lane reads
build/extracted meanwhile. `tclsh tests/all.tcl` under `taskset -c 2,3` on
the working tree took 6.0 min (11.2 core-minutes), against 11.9 min on one
core in that CI.

## Probes and iterations

The setup and hold probes run at reltol 1e-4 and a 2 ps step, from a
settled start, on the 18.6, 96.6 and 516.4 ps index.

| Liberty | commit | search probes | transient iterations per probe | core-minutes | 2-core minutes |
|---|---|---|---|---|---|
| reltol 1e-4, 10 ps, full window, 0.0186 to 2.5074 ns index | 21f5181 | 5776 (b2cb273) | not counted | 43.8 | 22.3 |
| reltol 1e-4, 2 ps, settled start, 18.6 to 516.4 ps index | 90c4347 | 5159 | 2102 | 33.6 | 17.1 |
| the same | 70f8af6 | 5159 | 2102 | 27.9 | 14.2 |

The earlier Liberty did not count iterations. The same probes and
iterations took 5.7 core-minutes less in the CI of commit 70f8af6 than in
that of commit 90c4347. The iterations, which the machine's load does not
change, are the figure to compare.
