# ITEMS

ITEMS (Intra-die Transistor Energy Mismatch Study) characterises the internal and hidden energy of IHP SG13G2
standard cells with ngspice 45 on the kit's own transistor netlists and PSP models, and writes a Liberty library
that OpenSTA and Yosys read. The nominal flow characterises the six proof cells sg13g2_nand2b_2, sg13g2_buf_8,
sg13g2_xnor2_1, sg13g2_mux2_1, sg13g2_a221oi_1 and the three-state sg13g2_ebufn_2 at the typical corner
(mos_tt, 1.20 V, 25 °C). sg13g2_ebufn_2 misses the kit comparison and is left out of build/items_typ.lib; it is in
build/items_typ_all.lib, which the kit and direct checks read, and signoff/pending gives its figures.

The three mismatch methods are built. brute draws every device on its own from the assumed statistics of
data/statistics.toml. smos draws the devices with the sigma-space generator of Statistical Modeling of Device
Mismatch for Analog MOS Integrated Circuits, on device positions from the kit's LVS, and `items check sigma-space`
holds its pairwise sigmas, correlations and covariance to their limits without simulation. bpv follows Unified
Statistical Modeling for Circuit Simulation, section 5: the sensitivity of every row to every device parameter comes
from a linear regression on sampled runs, and each row's sigma is carried forward from the statistics file. Its
round trip injects area constants at fixed factors of the file, draws 200 samples whose covariance matches them
exactly, and recovers the constants backward with the sensitivities of the brute runs. The brute, smos and bpv
sigma of every event and leakage state of the CI sample (sg13g2_nand2b_2, sg13g2_xnor2_1 and sg13g2_ebufn_2, 200
samples, seed 7) are written to a CSV file beside the library, one a cell, in build/items_typ/, and compared by
class. `items replay` simulates every row again with the next seed and holds it to its confidence interval, and
checks two brute sigmas and one bpv sensitivity against finite differences. `make proof` runs the three methods
and the round trip on all six cells (doc/samples/proof_typ.md). signoff/pending lists every part of the
specification that is still open.

## Commands

| command | what it does |
|---|---|
| `make run` | the main job: `items sample`, the brute, smos and round-trip Monte Carlo of the CI sample with their fits, `items lib` and both comparisons on the built cells at typ |
| `make test` | the whole test: virtual environment, pytest, the CI flow, `signoff run signoff/items.toml`, the pending list and build/report.md |
| `make proof` | the whole flow on all six cells at typ with every core, in build/proof/: `items sample` and `items probe`, the brute, smos and round-trip Monte Carlo with their fits, `items check sigma-space`, `items check round-trip`, `items lib`, `items compare --against brute`, the three replays, the kit, direct and path checks, `signoff run` on the same library in build/, and build/proof/report.md with its figures (doc/samples/proof_typ.md) |
| `make bench` | scores the solver settings of data/bench.toml against a 1 ps reference and writes build/bench_typ.md (502 s on 8 cores in a run of 2026-12-20 that found most of the 1 ps reference in the cache; the reference takes longer than the settings when it is not) |

`make test` runs every stage even when an earlier one fails, and exits non-zero if any stage failed.
`.ci/run` installs what the flow needs and then calls `make test`.

The single steps are also commands of their own (`.venv/bin/python -m items --help`):

| command | writes |
|---|---|
| `items sample --cells LIST --corner typ` | build/typ/nominal/CELL.json, one file a cell |
| `items sample --run ci` (or `--cells LIST --n N --seed S`) | brute Monte Carlo samples at the sigma point, build/typ/monte_carlo/brute/CELL.json, after the step-scatter check has chosen the step ceiling (step_scatter.json) |
| `items sample --run ci --method smos` (or `--method round_trip`) | the same with the smos generator, or with the injected constants of data/round_trip.toml and its sample count and seed, at the brute run's ceiling |
| `items fit --method brute --run ci` (or `--method smos`, `--method bpv`) | mean and sigma of every row, build/typ/fit/METHOD/CELL.json; bpv's from the sensitivities of the round-trip runs |
| `items check round-trip --plan --run ci` | the expected error of each recovered constant from the brute runs, build/typ/round_trip/ci.plan.json, before the round-trip runs |
| `items check round-trip --run ci` | the constants recovered from the round-trip sigmas against the injected ones, with the condition number |
| `items compare --against brute --run ci` | the median ratio of the smos and of the bpv sigma to the brute sigma in each energy class, against 20 %, and a histogram per class |
| `items replay --run ci` | the brute run again with 100 samples and the seed plus one, each row's sigma ratio against its interval at the family-wise level 0.003/R, and two sigmas of sg13g2_nand2b_2 from finite differences; `--method smos` replays smos, and `--method bpv` holds the bpv column to the replayed brute sigmas by class and one bpv sensitivity to a central difference |
| `items lib --corner typ -o build/items_typ.lib` | the Liberty library, build/items_typ_all.lib with any left-out cells for the checks, and the sigma CSV of every fitted cell in build/items_typ/ |
| `items compare --against kit --hist build/hist/` | median energy error per arc class against the kit's event totals, a histogram per class |
| `items check sigma-space --run ci` | nothing; prints the four sigma-space figures of the smos generator on the cells of the run and the recomputed claims of its paper |
| `items compare --against direct` | the library's energy at off-grid points against direct ngspice runs of the kit's subcircuit |
| `items check paths` | whole path delays of the designs in tests/cases/paths/designs.toml at each of their input slews, OpenSTA against transistor-level ngspice |
| `items pending` | prints signoff/pending, fails if an accuracy gate stands on it, and judges the rows of left-out cells |
| `items report` | build/report.md and its PNG figures from the logs and files of `make test`, in twelve sections from the library to the pending list; `--proof --build build/proof` writes the proof report, `--output` another path, and `--before FILE` prints an earlier run's stage times beside |
| `items bench` | the solver-settings benchmark that `make bench` runs |
| `items probe` | build/probe.md, which instance parameters of the PSP model move the drain current, and whether the flow's four offsets act as expected |

Every command that runs ngspice takes `--jobs N` (default: the cores this process may use). Cells may be named
with or without the kit's `sg13g2_` prefix (`--cells nand2b_2,buf_8`).

## Tools

The flow needs these tools on the machine: ngspice 45, Yosys with ABC, OpenSTA (`sta`), the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off command. `signoff run signoff/items.toml`
judges the written Liberty against fresh ngspice runs of the kit's netlists. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending and is not signed off.

Every ngspice run sets `PDK=ihp-sg13g2`, because the machine's default kit is another one.

## Packages

The Python dependencies are in pyproject.toml. No package named in the specification is replaced by another.

## Layout

| path | contents |
|---|---|
| items/ | the Python package |
| decks/ | SPICE deck templates (Jinja2), one a cell on decks/cell.sp.j2, decks/direct.sp.j2 and decks/probe.sp.j2 |
| tcl/ | the OpenSTA script of the path check |
| yosys/ | the technology map that turns the gates of the path check's ABC mapping into the library's cells |
| data/grid.toml | points added to a cell's load index, each with the check that showed the need |
| data/bench.toml | the grid subset, reference and candidate solver settings of `make bench` |
| data/statistics.toml | the assumed mismatch statistics: area and gradient constants and correlations |
| data/monte_carlo.toml | the cells, sample count and seed of the Monte Carlo run in CI |
| data/round_trip.toml | the factors, sample count and seed of the bpv round trip |
| spec/limits.toml | the specification's limits (locked copy) |
| signoff/ | signoff configuration, locked limits and the pending list |
| tests/ | pytest tests; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| doc/ | the reference manual, the design review table and committed sample outputs |
