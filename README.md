# SSVBB cells for IHP SG13G2

This library contains state-retaining sleepy-stack cells with variable body biasing (SSVBB) for the IHP SG13G2 process. The cells are intended for link self-test logic (PRBS generator, serialiser and deserialiser) that is idle for long periods and must wake with its state intact.

## Setup and use

Two commands are used from the repository root.

| Command | Action |
| --- | --- |
| `make` | Builds the library, checks the Via1 sites of every pin, characterises the cells, places and routes the first block and runs sign-off. |
| `make test` | Runs the build, the characterisation, the comparison with the kit's inverter, the tests, the Via1 check, the block flow and sign-off in the same way as CI. |

Both commands install the Python packages that they use. The hdl21 environment is created in `build/venv-hdl21` on first use and reinstalled when `requirements-hdl21.txt` changes. The KLayout module (for every target that draws or checks layout) and pytest (for `make test`) are installed into the Python that runs the build, `python3` unless `PYTHON` is set, at the versions pinned in the Makefile, when that Python lacks them. Magic, Netgen, ngspice, Icarus Verilog, Yosys, OpenROAD, GNU time (`/usr/bin/time`) and the `klayout` command are not installed by make and must be on the PATH, and `FLOW_HOME` must point at the `flow` folder of OpenROAD-flow-scripts. Several tests read the extracted netlists and characterisation figures in `build/`, so `make test` runs them after `make characterise`. CI runs `.ci/run`, which installs any missing Debian tools and the hdl21 environment before it calls `make test`.

Other targets are used while working on the cells.

| Command | Action |
| --- | --- |
| `make characterise` | Extracts the cells with `signoff extract`, characterises them at both corners and writes the Liberty files, Verilog models and datasheets into `build/`; it prints the CPU minutes against the budget of `rules/liberty.toml` and fails past it |
| `make kitcompare` | Characterises the kit's `sg13g2_inv_1` in the same way and compares it with the kit's Liberty |
| `make viacheck` | Places the kit's Via1 on every Via1 site of every cell, in abutted rows, and runs the kit's KLayout DRC deck on the result |
| `make platform` | Writes the OpenROAD-flow-scripts platform into `build/platform/ssvbb` from the kit's one, our views and the rule file |
| `make block` | Places and routes the first block in `build/block`, checks its TAP distances and draws it; `FLOW_CORES` sets the flow's cores (default `nproc`) |
| `make views` | Copies every generated view, and the picture of the first block, from `build/` to its committed place |
| `make schematic-bench` | Runs the SSK_DFFR_X1 testbench and its stopped-clock deck on the schematic at both corners; `BENCH_OPTIONS` selects the extracted netlist (`--netlist`), the comparison of both (`--compare`), the second deck with the kit's `sg13g2_dfrbp_1` beside it (`--second`) or the static power of each stored state beside the kit cell's (`--power`). `make bench-netlists` extracts both cells first. About three and a half CPU minutes a corner, so `make test` leaves it out |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/ssvbb.toml` means the library is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`, and no release is made while that list holds a row. The make targets print the pending list before sign-off. They fail on `SIGNOFF FAIL` and pass on `SIGNOFF OPEN`.

## Tools the project needs

| Tool | Use | Where it is found |
| --- | --- | --- |
| `signoff` | The project's sign-off command | On the PATH |
| KLayout Python module (`klayout`) | Layout generation in `ssvbb.build`, the Via1 check, the TAP check and the block picture | Installed by make when missing |
| pytest | The tests | Installed by `make test` when missing |
| KLayout (`klayout`) | The kit's DRC deck in the Via1 check, and the GDS of the first block | On the PATH |
| OpenROAD-flow-scripts and OpenROAD (`openroad`) | Place and route of the first block | `$FLOW_HOME` and the PATH |
| GNU time (`/usr/bin/time`) | Wall and CPU time of the block flow | Installed by CI when missing |
| Magic and Netgen | Extraction and LVS, run by `signoff` | On the PATH |
| ngspice | Circuit simulation and characterisation | On the PATH |
| Icarus Verilog (`iverilog`, `vvp`) | Tests of the Verilog models | On the PATH |
| Yosys (`yosys`) | Tests that the flip-flop model reads as synthesisable Verilog | On the PATH |
| hdl21 and ihp-hdl21 | Netlist export | `build/venv-hdl21`, pinned in `requirements-hdl21.txt` |
| IHP SG13G2 PDK | Device models and rules | `$PDK_ROOT/ihp-sg13g2` |

## Layout of the repository

| Path | Contents |
| --- | --- |
| `rules/template.toml` | The row template |
| `rules/liberty.toml` | Characterisation grid, thresholds and bench settings |
| `cells/` | One Python file per cell, holding its device table and stick diagram |
| `ssvbb/` | Generators, among them the sleepy-stack stages (`stacks.py`) and the router of the in-cell channel (`channel.py`) |
| `netlists/`, `lef/`, `lib/`, `verilog/` | Committed generated views |
| `benches/` | The project's own ngspice testbenches, run by sign-off, the schematic testbenches of SSK_DFFR_X1 and its D setup and hold bench, run by the tests |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, with `cases/`, `fixtures/` and `faults/` |
| `block/` | Netlist generator, flow configuration and constraints of the first block, and its picture script |
| `doc/` | Reference pages for the template, the flip-flop, the characterisation, the testbenches, the blocks and the design review |
| `doc/datasheets/` | One generated datasheet per cell |

Sign-off compares the committed netlists, LEF views and Liberty files with the rebuilt ones. The tests compare the committed Verilog models and datasheets with those written from the committed Liberty files. After a cell is changed, `make views` must be run and its output committed.

## Locked limits

The limits of the specification are kept in `signoff/ssvbb.limits.toml` for the library and in `signoff/inverter_study.limits.toml` for the inverter study. Both are copies of the locked files and are never edited here. They are refreshed by running the following command from the repository root.

```
rsync -rl --exclude pending ../shared/lock/ .
```

The local `signoff/pending` is excluded from the copy and is kept.
