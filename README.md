# olhvsynth

olhvsynth turns a transistor netlist into a 3.3 V thick-oxide row cell for IHP SG13G2, and olhv is the library of cells built with it. A cell starts as a hand-written CDL subcircuit of `sg13_hv_nmos` and `sg13_hv_pmos` devices (`cells/NAME.cdl`) with a short settings file (`cells/NAME.toml`). olhvsynth reads the kit's design rule table, folds wide devices, orders the gates so that neighbours share diffusion, wires the cell on GatPoly and Metal1 (Metal2 only where these run out) and writes its GDS and LEF abstract. The library is meant for parity, CRC and counter logic next to the I/O ring.

The row template, the cell list and the deliverables are in `doc/spec.md`. The design review table is in `doc/design_review.rst`.

## Building

On a fresh machine, from the repository root:

```
make          # builds the library: every cell's GDS into build/gds, the LEF into lef/, Liberty into lib/ and Verilog into verilog/
make check    # runs the tests: venv, cells, extraction, characterisation, the routed block and its timing, signoff run, the layout cases, the project's tests, and the open items
make bench    # times the placer on the netlists of tests/cases/placer, on one core (not part of make check)
```

`make` first puts its own uv (0.13.15) into `.tools`, a virtual environment made from the Python 3.12 interpreter (`PYTHON312`, default `/root/.pyenv/versions/3.12.1/bin/python`), so nothing is installed into that interpreter, and it stops if that interpreter is not Python 3.12. uv then creates the virtual environment `.venv` with the versions pinned in `requirements.txt` (compiled from `requirements.in` by `make requirements`) and installs `ihp-gdsfactory==2.0.1` without its dependencies. Packages are installed with their bytecode, because the machines set `PYTHONDONTWRITEBYTECODE`. Each environment's stamp file names its pinned versions, so changing a pin in the Makefile rebuilds it, and an interrupted install starts again. `PDK_ROOT` must point at the folder that holds `ihp-sg13g2` (default `/opt/pdk`). `make distclean` removes both environments.

One cell can be built by hand with `.venv/bin/python -m olhvsynth cells/INV_X1.cdl`. A copy of the rule table can be given with `--rules FILE`. For every cell it builds, olhvsynth prints the width in sites, the lower bound on that width from the cell's netlist (`doc/studies/width_bound.md`) and the difference, and `make` and `make check` show that table.

## Timing views

`make lib` extracts every cell with `signoff extract`, puts the device models' own capacitance back into those netlists (`build/netlists`, see the specification's Timing views for why), characterises them at the three corners with ngspice (`python -m olhvsynth.characterise`, one worker a core; `JOBS=N` sets the count) and writes the Verilog models from the tt Liberty (`python -m olhvsynth.views.verilog`). Everything goes into `build/`, and `make` copies the Liberty and Verilog into `lib/` and `verilog/`, which are committed. The sign-off judges those copies and checks that they equal what was just built. The ngspice runs of each arc stay in `build/characterise/CORNER/CELL/ARC/` with their deck and log. A run folder keeps its results while its deck, the netlist it includes, the kit's models and the simulator stay the same, so a second `make lib` runs only what changed; `rm -rf build/characterise` forces every run. A register (DFFR_X1) gets its state table from its settings and its setup, hold, recovery, removal and pulse widths from bisections of single trials, each in its own folder.

## Routed block

`make block` places and routes the block of `block/` with OpenROAD-flow-scripts, which must be installed in `FLOW_HOME` (default `/opt/orfs/flow`), on the platform `platform/olhv`, and leaves `6_final.odb`, `.gds`, `.def`, `.v` and `.spef` in `build/block/`. It then checks that every row of the block starts and ends with a TAP and holds no two TAPs further apart than the tap pitch. `make block-timing` reports the routed block's setup and hold slack at ss and ff with OpenSTA and the routed parasitics, and fails on a negative slack. `make rule-change` regenerates the library and the block from copies of the kit's rule table with one value changed, and runs the kit's DRC decks on those copies. `make rule-sweep`, which is not part of `make check`, does the same for every rule that the synthesiser reads, grown and shrunk (doc/studies/rule_change.md). `make block-sim` runs the block's Icarus Verilog testbench against its behavioural model, and `make block-sim BLOCK_NETLIST=build/block/6_final.v` runs it on the routed netlist. The specification's Routed block section describes the platform and the block.

## Layer map

Drawing goes through gdsfactory with the layer table of ihp-gdsfactory (`layers.yaml` in its package). olhvsynth reads that table from the installed package's files rather than importing the package, because the import also loads its circuit models and takes about 20 s. If ihp-gdsfactory is not installed, the build stops with that message.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `make check` runs `signoff run signoff/olhv.toml` on what it has just built. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints at the end. That list also holds a row for every cell, fault, study and view of the specification that is not built yet.

The layout cases are judged apart from the library. `make cases` builds every netlist of `tests/cases/layout/`, six netlists of the placer benchmark in `tests/cases/placer/` and TAP into `build/cases/`, and writes the arrays of `tests/cases/arrays/` (TAP_STAGGER, two TAPs of neighbouring rows one site apart) from those cells. `make signoff-cases` runs `signoff run signoff/cases.toml` on the drawn checks only (lock, drc, abutment, lvs, pex and lef), because the cases have no Verilog, Liberty or routed block. Such a run ends in SIGNOFF PARTIAL when everything passed and in SIGNOFF FAIL otherwise, which stops `make check`. Most of the inverter cases are written by `tests/cases/layout/generate.py`, and `tests/test_layout_cases.py` checks that they are still its output and that `signoff/cases.toml` lists every case.

`signoff/olhv.limits.toml` is an unchanged copy of the locked limits, which set the kit and the corners. It is never edited here, and `signoff lock` compares it with the lock.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | netlists and settings, written by hand |
| `olhvsynth/` | the synthesiser: the kit's facts, rules, row template and netlist reader at the top |
| `olhvsynth/layout/` | folding, placement, geometry, routing and drawing |
| `olhvsynth/characterise/` | characterisation: arcs from the cell functions, ngspice decks, runs and measurements, tables |
| `olhvsynth/views/` | view writers (LEF, Liberty, Verilog) and a Liberty reader |
| `olhvsynth/block/` | the routed block's tap pitch, tap check and timing |
| `olhvsynth/studies/` | studies behind the template and the synthesiser's choices |
| `checks/` | the project's own checks, such as the deliverables against `signoff/pending` |
| `template/` | the row template's choices and the characterisation settings (`timing.toml`) |
| `lef/` | generated LEF abstracts, committed |
| `lib/`, `verilog/` | generated Liberty at tt, ss and ff and Verilog models, committed |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `benches/` | ngspice benches |
| `platform/olhv/` | the OpenROAD-flow-scripts platform of the library |
| `block/` | the routed block: netlist, behavioural model, testbench, flow configuration and constraints |
| `doc/` | specification, design review and studies |
| `tests/` | tests; `tests/cases/` holds the inputs we wrote for them |
