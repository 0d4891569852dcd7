# Time budget

The plan's budget for each step of CI ("elm-drive: architecture", section 8), and the time measured on this
project's machine. Each step of `make test` and `.ci/run` prints its wall time as "time: STEP: N s".
A step over its budget is a finding.

The figures below were measured by `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone after the
repairs of round 4 of the design review (cells: elm_nwbias, elm_ls12_33, elm_pd2dio_x8 and the six
device cells; benches pulldown with its release run, dc, hiz and hiz_edge; five faults), once on all 8
cores of the machine and once with the run held to 2 cores by `taskset -c 0,1`. The whole run took
685 s on 8 cores and 1745 s on 2.

| step | budget (8 cores; about twice on 2) | measured, 8 cores | measured, 2 cores |
|---|---|---|---|
| install (apt-get where a tool is missing; venv and pip) | 5 min | 45 s | 46 s |
| elm build --set core (and --set devices) | 3 min | 1 s and under 1 s | 1 s and 1 s |
| signoff extract (elm, devices) | 2 min | 4 s and 1 s | 4 s and 3 s |
| elm char (both cells at all ten corners of signoff/corners-full.toml) | 8 min | 279 s | 1178 s, over its line |
| pytest (372 tests, alongside signoff run) | 4 min | 88 s | 93 s |
| signoff run (drawn, models, spec at tt and ss, faults) | 30 min | 256 s for elm (five faults), 10 s for devices (--only drawn) | 396 s for elm, 22 s for devices |

elm char characterises at all ten corners in CI, so that lib/ holds every corner's Liberty, while
signoff judges the Liberty of tt and ss. The plan's line is for tt and ss alone. Since step 3 elm char
has grown from 167 s to 279 s on 8 cores and signoff run from 81 s to 256 s. What each part adds was
not timed on its own. elm char now holds each released PAD at both rails for its leakage, and the
pull-down gained QN10 and an rhigh R1. signoff run now runs a release after each fall of the pulldown
bench (16 runs at tt and ss), the bench hiz_edge with four transients of 200 ns, and the fault
weak_i3n with its own build and pulldown runs.

On 2 cores elm char took 1178 s, more than twice its 8 minutes, so that step is over its line there:
it runs all ten corners, where the plan's line holds tt and ss alone. The whole run stays within CI's
60 minutes on 2 cores.

`make corners` (signoff/corners-full.toml, ten corners) took 25 min on 8 cores, of which elm char took
305 s and signoff run 1196 s, most of it the five faults at every corner (872 s). Run again on 6 cores
(`taskset -c 2-7`) beside the 2-core CI run, it took 26 min: elm char 349 s and signoff run 1199 s.
The plan's 90 minutes on 2 cores are for the whole core set.
