# Time budget

The plan's budget for each step of CI (architecture, section 8), and the time measured on this
project's machine. Each step of `make test` and `.ci/run` prints its wall time as "time: STEP: N s".
A step over its budget is a finding.

| step | budget (8 cores; about twice on 2) | measured (8 cores) |
|---|---|---|
| install | 5 min | not yet measured |
| elm build --set core | 3 min | not yet measured |
| signoff extract | 2 min | not yet measured |
| elm char (tt, ss) | 8 min | not yet measured |
| pytest | 4 min | not yet measured |
| signoff run (drawn, models, spec at tt and ss, faults) | 30 min | not yet measured |
