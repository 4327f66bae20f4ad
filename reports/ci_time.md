# CI time

Measured by hand on this machine (8 cores reported by `nproc`), each on a
fresh clone of the landing. The architecture budgets release 1 at 26 minutes
of .ci/run on 2 cores, and the `signoff run` row at 20 core-minutes.

| run | command | cores | wall time |
|---|---|---|---|
| whole CI | `bash .ci/run` | 8 | 15 s |
| whole CI | `taskset -c 0,1 bash .ci/run` | 2 | 24 s |
| sign-off alone | `taskset -c 0,1 signoff run signoff/dasizer.toml` | 2 | 20 s |

The sign-off run covers two cells (cfg_dffms_1, rbuf_2) through drc,
abutment, lvs, pex, lef, original, rebuilt, goals and one fault. Liberty,
arcs, the spec rows and the routed block do not run yet (signoff/pending),
so these times are far below the budget and say nothing yet about the
characterisation, whose cost dominates the plan.

Commit measured: a57e0ab.
