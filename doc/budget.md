# Time budget

The plan's budget for each step of CI ("elm-drive: architecture", section 8), and the time measured on this
project's machine. Each step of `make test` and `.ci/run` prints its wall time as "time: STEP: N s".
A step over its budget is a finding.

The figures below were measured by `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone at the
close of step 2 (cells: elm_nwbias, elm_ls12_33 and the five device cells), once on all 8 cores of
the machine and once with the run held to 2 cores by `taskset -c 0,1`. The whole run took 96 s on
8 cores and 203 s on 2.

| step | budget (8 cores; about twice on 2) | measured, 8 cores | measured, 2 cores |
|---|---|---|---|
| install (apt-get where a tool is missing; venv and pip) | 5 min | 29 s | 30 s |
| elm build --set core (and --set devices) | 3 min | under 1 s each | 1 s and under 1 s |
| signoff extract (elm, devices) | 2 min | 2 s and 1 s | 1 s and 2 s |
| elm char (all ten corners of signoff/corners-full.toml) | 8 min | 34 s | 115 s |
| pytest | 4 min | 7 s (149 tests) | 8 s |
| signoff run (drawn, models, spec at tt and ss, faults) | 30 min | 14 s for elm (two faults), 8 s for devices (--only drawn) | 30 s and 15 s |

elm char characterises at all ten corners in CI, so that lib/ holds every corner's Liberty, while
signoff judges the Liberty of tt and ss.

`make corners` (signoff/corners-full.toml, ten corners) took 67 s on 8 cores at the close of step 2,
of which elm char took 39 s and signoff run 25 s. The plan's 90 minutes on 2 cores are for the whole core
set.
