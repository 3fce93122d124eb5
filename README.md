# Zoset

Zoset characterises the setup/hold trade-off of sky130 sequential cells. For every constraint
table point it traces the whole contour of (setup, hold) pairs that give the same clock-to-Q
pushout, with the Euler-Newton method of Srivastava and Roychowdhury (DAC 2007), writes one pair
from it into Liberty and writes the contour beside the library. The pair is the contour's point
on the diagonal through its asymptote corner (the stable-window rule of the Design notes).
Table values come from our own ngspice runs. The header units, thresholds and slew derate and
the index grids come from the kit's Liberty header and tables, which `zoset inventory` reads,
and the cell areas from the kit's LEF.

The delivered libraries are for corners that the kits do not ship (tt_025C_1v60 and
ss_125C_1v60). The cells built so far are hdll dfrtp_2, hd dfxtp_1 and hd dfrtp_2. At the
kit's own tt_025C_1v80 a comparison library with independent pairs holds the cells whose setup
and hold agree with the kit's tables within the specification's bound. For hdll that is
dfrtp_2. Both hd cells miss the 10% bound, so they are left out and there is no hd comparison
library (see the Kit agreement notes).

## Commands

Run the main job on its default, the CI sample (hdll dfrtp_2 at ss_125C_1v60 on the kit's whole
3 by 3 grid):

    scripts/install.sh && make sample

Run every cell built so far in both libraries, with playback, into `build/lib/full`:

    scripts/install.sh && make -j 8 full

Run the kit inventory, the tests (also built with the address and undefined-behaviour
sanitizers), the sample with its playback, the stale-cell check of every committed library and
contour file, and every sign-off configuration on the sample and on the committed full set:

    scripts/install.sh && make check

`scripts/install.sh` installs the Debian packages the build uses (it runs `apt-get update`
first). The three constraint grid points of one clock slew and one data edge of a job share a
worker and its model load, and each point's result lands in `build/results/LIBRARY/CORNER` as
`CELL.constraints-EDGE.I-J.json`, which every set shares. Each result holds the evaluations and
CPU seconds its worker spent by purpose. `make benchmark` writes `reports/benchmark.md` from a
recorded full run (`build/full-run.txt`, a `scripts/step` line) and the results of the full run
before it (`build/benchmark/old-results`, named in `old-run.txt`), and `make reference-check` reads the step check's points of one table point
of each job at 1, 0.5 and 0.25 ps, which the benchmark reports. The libraries of a set land in `build/lib/SET`, the contour files in `build/contours/SET`
and the playback reports, one per grid point, in `build/playback/SET`. A cell listed in
`sets/left-out`, because its model misses an accuracy gate, goes into a library of its own under
`left-out/` and never into a delivered one. Results, libraries and reports are made again
whenever the `zoset` binary changes.
Every job first reads the kit inventory, `build/inventory/inventory.json`, which `make
inventory` writes from the kit's Liberty headers together with `doc/inventory.rst`.

## Tools the project needs

| Tool | Use |
| --- | --- |
| ngspice 45, as the shared library libngspice under /usr/local | every simulation, in the kit's compatibility mode, which its ngspice init selects before any deck is read |
| the sky130 kit at `$PDK_ROOT` (sky130A and sky130_fd_sc_hdll) | models and their ngspice init, CDL netlists, the hd GDS, every kit Liberty file's header and grids |
| Magic 8.3 | extraction of the hd cells from the kit GDS (`magic/extract.tcl`) |
| `signoff` | sign-off of the written libraries |
| OpenSTA (`sta`) and Yosys | called by `signoff` |
| CMake, g++, Eigen 3, GoogleTest, OpenSSL, zlib, nlohmann-json | the build, from Debian's packages |
| Python 3 | reading the unit tests' XML report, the left-out and stale-cell checks and the benchmark report |
| git | the stale-cell check, which compares each committed file's commit with the checkout |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `make check` prints the last
line of each configuration, the playback summary, `signoff/pending` (every item of the
specification that is not built or not met yet) and the core-minutes of each step.

## What the libraries hold

Each cell of a written library has its pg_pin groups, pin directions and capacitances, the ff
group and function strings, clock-to-Q delay and transition tables, the RESET_B to Q clear
tables of dfrtp_2 (fall delay and transition), and setup and hold tables on D. The following
are not written yet, and each stands on `signoff/pending` under its key.

| Missing | What a timer does without it | Pending key |
| --- | --- | --- |
| min_pulse_width on CLK and RESET_B | OpenSTA's `report_check_types -min_pulse_width` finds nothing to check | `zoset:liberty:min-pulse-width` |
| internal_power and leakage_power groups | `report_power` gives 0 internal and 0 leakage power | `zoset:liberty:power` |
| max_transition on Q | OpenSTA checks the slew of Q only against the library's default_max_transition (1.5 ns) | `zoset:liberty:max-transition` |
| timing_sense on the clock arcs | OpenSTA reads the arcs without it and gives no message | `zoset:liberty:timing-sense` |
| recovery and removal on RESET_B | the release of RESET_B is not checked against CLK | `zoset:arc:recovery-removal` |

The comment at the top of each committed library and contour file names the command and the
run that made it. A committed cell is current while no file its jobs read (`src/`,
`CMakeLists.txt`, the Makefile, `decks/`, its `cells/` description, `cells/plan.txt`, the locked
limits and, for hd, `magic/`) differs between that run's commit and the checkout.
`scripts/stale.py` checks every one in `make check`, and a stale cell fails it unless
`signoff/pending` lists it as `zoset:run:stale:LIBRARY/CORNER/CELL` with that commit.

## Layout

| Folder | Contents |
| --- | --- |
| `cells/` | one description per cell (ports, side pins, clock edge and arcs) and `plan.txt`, the cells of each library |
| `decks/` | SPICE deck templates, one per measurement kind |
| `sets/` | job lists (`sample.jobs` is the CI sample, `full.jobs` every cell built) and `left-out`, the cells kept out of a library |
| `magic/` | Magic scripts: extraction of the hd cells and the diffusion check of the hdll rule |
| `src/` | the `zoset` program, in the folders below |
| `liberty/`, `contours/` | committed full-set libraries and contours, generated by `make full` |
| `liberty/left-out` | the committed library of the full set's left-out cells, generated by `make full` |
| `liberty/sample`, `contours/sample` | the committed sample library and contours, generated by `make sample` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes, the design review table and the generated kit inventory |
| `tests/` | unit tests, with our own inputs in `tests/cases` |

The folders of `src/` follow the data from the kit's netlist to the played-back library.

| Step | Folder | Contents |
| --- | --- | --- |
| netlist | `src/netlist`, `magic/extract.tcl` | conversion of an hdll CDL cell to a SPICE subcircuit, extraction of an hd cell |
| deck | `src/deck`, `src/stimulus` | deck template filling, clock and data PWL sources |
| simulate | `src/spice`, `src/cache` | ngspice session through libngspice, evaluation cache |
| measure | `src/measure`, `src/delay` | constraint and delay testbenches, output time and disturbance readings, delay table refinement |
| trace | `src/solver` | endpoint bisection, Euler-Newton tracer and pair rules |
| write | `src/liberty`, `src/contour` | Liberty writer, contour CSV writer and reader |
| check | `src/check` | playback of the written pairs and contour points in a fresh process |

The steps share `src/kit` (the kit's Liberty headers, grids and LEF areas), `src/inventory` (the
kit inventory and locked corners), `src/cell` (the cell descriptions) and `src/model` (the library
as it is written). `src/job` runs a job from its table points to its result files and assembles a
library from them, and `src/main.cpp` is the command line.

The design is described in the design notes under `doc/` (Design, Netlists, Kit agreement, the Design review and the generated Kit inventory).
