# CI time

Measured on this machine (8 cores reported by `nproc`), on a fresh clone of
commit 90c4347 with an empty HOME folder, under `taskset -c 0,1`. The
architecture budgets release 1 in wall minutes on 2 cores (section Budgets).

| run | command | cores | wall time | budget | core-minutes |
|---|---|---|---|---|---|
| whole CI | `HOME=<empty folder> /usr/bin/time -v taskset -c 0,1 bash .ci/run` | 2 | 48.5 min | 48 | 73.8 |
| cells and schematics | `make cells schematics` | 1 | under 0.1 min | 1 | |
| characterisation (`make lib`) | `tclsh char/char.tcl -jobs 2` | 2 | 17.1 min | 14 | 33.6 |
| proof block (`make block`) | ORFS with `NUM_CORES=2` | 2 | 2.9 min | 5 | |
| tests | `tclsh tests/all.tcl` | 1 | 8.5 min | 3 | 8.5 |
| `signoff run`, whole | `signoff run signoff/dasizer.toml` | 2 | 20.1 min | 25 | |

The whole CI's core-minutes are the user and system time that
`/usr/bin/time` gave. The characterisation's are the CPU time of its jobs
and their ngspice runs, read from /proc (reports/char/summary.md of that
run). The other runs are taken from the times at which build/schematic,
build/char.log, build/block/flow.log, the last test file's scratch files
and signoff's report.json were last written. Inside `signoff run` the spec
check (holdcheck at three corners) took 536 s and the faults check 666 s,
sharing the two cores with the other checks.

## Probes and iterations

The setup and hold probes now run at reltol 1e-4 and a 2 ps step, from a
settled start, on the 18.6, 96.6 and 516.4 ps index.

| Liberty | commit | search probes | transient iterations per probe | core-minutes | 2-core minutes |
|---|---|---|---|---|---|
| reltol 1e-4, 10 ps, full window, 0.0186 to 2.5074 ns index | 21f5181 | 5776 (b2cb273) | not counted | 43.8 | 22.3 |
| reltol 1e-4, 2 ps, settled start, 18.6 to 516.4 ps index | 90c4347 | 5159 | 2102 | 33.6 | 17.1 |

The earlier Liberty did not count iterations. On the settings study's
sweeps the old probe at the old setting took 786 transient iterations per
probe (commit 88304bd), and the new probe at the chosen setting 1460
(doc/characterisation.md, section Simulator settings). The tests grew
from 6.2 to 8.5 minutes because the second simulation of tests/second.test
and the capture-deck holds of tests/holdcheck_second.test now run at the
probes' 2 ps step.
