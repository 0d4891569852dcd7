# Time budget

The plan's budget for each step of CI ("elm-drive: architecture", section 8), and the time measured on this
project's machine. Each step of `make test` and `.ci/run` prints its wall time as "time: STEP: N s".
A step over its budget is a finding.

The figures below were measured by `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone at the
close of step 3 (cells: elm_nwbias, elm_ls12_33, elm_pd2dio_x8 and the six device cells), once on all
8 cores of the machine and once with the run held to 2 cores by `taskset -c 0,1`. The whole run took
350 s on 8 cores and 1112 s on 2.

| step | budget (8 cores; about twice on 2) | measured, 8 cores | measured, 2 cores |
|---|---|---|---|
| install (apt-get where a tool is missing; venv and pip) | 5 min | 32 s | 34 s |
| elm build --set core (and --set devices) | 3 min | 1 s and under 1 s | 1 s and under 1 s |
| signoff extract (elm, devices) | 2 min | 4 s and 1 s | 4 s and 2 s |
| elm char (both cells at all ten corners of signoff/corners-full.toml) | 8 min | 167 s | 820 s |
| pytest | 4 min | 53 s (315 tests) | 54 s |
| signoff run (drawn, models, spec at tt and ss, faults) | 30 min | 81 s for elm (four faults), 10 s for devices (--only drawn) | 185 s and 12 s |

elm char characterises at all ten corners in CI, so that lib/ holds every corner's Liberty, while
signoff judges the Liberty of tt and ss. The plan's line is for tt and ss alone. elm_pd2dio_x8 takes
most of the time: its grid runs to 200 pF with a 60 ns window after each edge, on an RC extraction.
At step 2, with elm_ls12_33 alone, elm char took 34 s on 8 cores and 115 s on 2.

`make corners` (signoff/corners-full.toml, ten corners) took 9 min on 8 cores at the close of step 3,
of which elm char took 194 s and signoff run 332 s. The plan's 90 minutes on 2 cores are for the whole
core set.
