# Time budget

The plan's budget for each step of CI ("elm-drive: architecture", section 8), and the time measured on this
project's machine. Each step of `make test` and `.ci/run` prints its wall time as "time: STEP: N s".
A step over its budget is a finding.

The figures below were measured by `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone after
the pull-up was added (cells: elm_nwbias, elm_ls12_33, elm_pd2dio_x8, elm_pu3st_x8 and the six device
cells; benches pulldown, pullup, dc, hiz and hiz_edge, the last three holding both output cells; six
faults), on all 8 cores of the machine. The whole run took 1515 s. A 2-core run was not made for this
step.

| step | budget (8 cores; about twice on 2) | measured, 8 cores |
|---|---|---|
| install (apt-get where a tool is missing; venv and pip) | 5 min | 51 s |
| elm build --set core (and --set devices) | 3 min | 4 s and 1 s |
| signoff extract (elm, devices) | 2 min | 7 s and 2 s |
| elm char (three cells at all ten corners of signoff/corners-full.toml) | 8 min | 783 s, over its line |
| pytest (519 passed, 2 listed misses marked xfail) | 4 min | 167 s |
| signoff run (drawn, models, spec at tt and ss, faults) | 30 min | 482 s for elm (six faults), 16 s for devices (--only drawn) |

elm char is over its 8 minutes on 8 cores. The pull-up adds 24 runs a corner, and its extracted
netlist holds 240 devices, because each 20 um finger of the stacks is a device of its own; one run
takes about 20 s. With 5 um fingers (636 devices) one corner took over 9 minutes of CPU. elm char
characterises all ten corners in CI, so that lib/ holds every corner's Liberty, while the plan's
line is for tt and ss. On 2 cores elm char would take about four times as long, about 52 minutes,
and the whole run would then exceed CI's 60 minutes; this was estimated, not run.

signoff run grew from 256 s to 482 s: the pullup bench (11 points at tt and ss, each a rise, a
swing-limit rise and a release), the pull-up's legs of dc, hiz and hiz_edge, and the fault
pullup_gates_to_vdd with its own build and hiz runs.

`make corners` was not run after the pull-up was added. Before it, it took 25 min on 8 cores.
