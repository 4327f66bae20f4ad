# CI time

Measured by hand on this machine (8 cores reported by `nproc`), each on a
fresh clone of the landing. The architecture budgets release 1 at 26 minutes
of .ci/run on 2 cores, and the `signoff run` row at 20 core-minutes.

| run | command | cores | wall time |
|---|---|---|---|
| whole CI | `bash .ci/run` | 8 | 50 s |
| whole CI | `HOME=<empty folder> taskset -c 0,1 bash .ci/run` | 2 | 74 s |
| sign-off alone | `taskset -c 0,1 signoff run signoff/dasizer.toml` | 2 | 62 s |

The sign-off run covers four cells (cfg_dffms_1, cfg_lat_1, rmux4_1, rbuf_2)
through drc, abutment, lvs, pex, lef, original, rebuilt, goals and one fault.
In the 2-core CI run, abutment (53 s) and drc (41 s) take most of the time,
since every pair and flip of the four cells and three kit cells is placed.
Liberty, arcs, the spec rows and the routed block do not run yet
(signoff/pending), so these times say nothing yet about the characterisation,
whose cost dominates the plan.

Commit measured: 80b143e.
