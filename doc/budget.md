# Time budget

The plan's budget for each step of CI ("elm-drive: architecture", section 8), and the time measured on this
project's machine. Each step of `make test` and `.ci/run` prints its wall time as "time: STEP: N s".
A step over its budget is a finding.

Measured by `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone, 8 cores, at the close of
issue 2 (cells: elm_nwbias and the five device cells). The whole run took 42 s.

| step | budget (8 cores; about twice on 2) | measured (8 cores) |
|---|---|---|
| install (apt-get where a tool is missing; venv and pip) | 5 min | 18 s |
| elm build --set core (and --set devices) | 3 min | under 1 s each |
| signoff extract (elm, devices) | 2 min | 2 s and 1 s |
| elm char (tt, ss) | 8 min | not yet measured in this run: elm char comes with step 2 of the plan |
| pytest | 4 min | 1 s (72 tests) |
| signoff run (drawn, models, spec at tt and ss, faults) | 30 min | 11 s for elm (one fault), 9 s for devices (--only drawn) |

`make corners` (signoff/corners-full.toml, ten corners) took about 20 s on the same machine for
elm_nwbias alone; the plan's 90 minutes on 2 cores are for the whole core set.
