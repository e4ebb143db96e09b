# tarc

tarc is a small library of carry-path cells for IHP SG13G2 and the `tarc` command that builds,
signs off, characterises and compares them. The datapath team uses it to choose one adder style,
on standby leakage first, with energy per add and add time beside it.

Every cell is two kit rows tall (7.56 um), with VSS on both outer rails and VDD in the middle, and is
drawn from an xschem schematic and a KLayout generator that places the kit's SG13_dev transistors.
See `doc/template.rst` for the template and `doc/design_review.rst` for the review cases and what
covers each.

## Set-up

The project needs the machine's EDA tools on PATH (xschem, KLayout, ngspice, Magic, Netgen, Yosys,
OpenROAD), the kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11, and `signoff`, the sign-off command
that judges what the project builds. Only a run of `signoff run signoff/tarc.toml` whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Main job (rebuild every cell from source and sign off):

    python3 -m pip install -e . && make all

Tests (the unit tests, the whole rebuild, the tests of what it built, the leakage sweep, a short run of the study, and `signoff run`):

    python3 -m pip install -e '.[test]' && make test

Stages whose inputs are ready run side by side (the unit tests beside the build, the leakage sweep
and the short study beside characterisation, the built tests beside the block), and each prints its
wall and CPU time when it ends. `make test SERIAL=1` runs them one at a time.

## Commands

| command | reads | writes |
|---|---|---|
| `tarc netlist CELL` or `--all` | `schem/CELL.sch` | `build/netlist/CELL.spice` |
| `tarc build CELL` or `--all` | `layout/CELL.py` | `build/gds/CELL.gds`, `build/cells.gds`, `build/lef/` |
| `tarc build --all --update-views` | the same | also `views/lef/` |
| `tarc check drc --all`, `tarc check lvs --all` | the built views | signoff's verdict for that group, and its exit code |
| `tarc pex --tool magic CELL` or `--all` | the built GDS | `build/extracted/CELL.spice` through `signoff extract`; `--all` also extracts the kit cells that the composites and topologies place |
| `tarc lib [CELL ...] [--corner tt]` | `build/extracted/`, `schem/functions.toml`, `schem/clocked.toml`, `schem/composites.*` | `build/lib/*.lib`, `build/verilog/CELL.v`, `build/doc/CELL.md`, `build/composite/` |
| `tarc lib --update-views` | the same | also `views/lib/`, `views/verilog/` and `doc/cells/` |
| `tarc leak --states all --corner tt` (or `ss`) [NAME ...] | `build/extracted/`, `schem/topologies.spice` | `build/leak/CORNER.json` |
| `tarc operands --seed 1 --count 200 --out-dir tests/cases` | nothing | `operands_random.txt` and `operands_longcarry.txt`, the operand lists of the add simulations |
| `tarc sim [TOPOLOGY ...] --corner tt --ops random longcarry --n 200` | `build/extracted/`, `schem/topologies.spice`, the operand lists, tarc_cc_dyn4's setup in `views/lib/` | `build/sim/CORNER/TOPOLOGY_OPS.json` |
| `tarc compare [--corner tt] > out/compare.md` | `build/sim/`, `build/leak/`, `build/lef/`, the kit's LEF | the study's report in Markdown, on stdout |
| `tarc block` | `block/`, `build/lef`, `build/lib`, `build/gds`, the kit | `build/block/` (ORFS), `build/block/paths.json` |
| `make block-picture` | the last routed block | `build/tarc_add8.png` |

`tarc lib` also checks every input state of each extracted cell against its function at tt and
ss, and stops on a miss that `signoff/pending` does not list (see `doc/characterisation.rst`).
For the precharged tarc_cc_dyn4 it also takes setup and hold of P and G and the precharge time.
`tarc leak` takes the leakage of every input state of each cell and 4-bit adder topology, and
stops on a footer or gated cell over the specification's limits, unless `signoff/pending` lists
the row, and on a gated cell whose virtual grounds do not float up in standby (see `doc/power.rst`).

Every command stops with a one-line message and a non-zero exit when a tool, an input file or a
report section is missing. `make views` rebuilds everything and rewrites the committed views; CI
never does, so signoff's rebuilt check catches a committed view that no longer matches its source.

## Layout of the tree

| path | contents |
|---|---|
| `schem/` | xschem schematics and symbols, one per cell (`tarc_mirror_stage` is the mirror core that tarc_cc_rca4 places four times, `tarc_manch_stage` one bit of tarc_cc_manch4), `functions.toml` with each output's function, and `composites.spice` and `composites.toml`, the kit cells that each datasheet is set against, `topologies.spice` with the 4-bit and 8-bit adders that `tarc leak` sweeps; tarc_cc_manch4's and tarc_cc_manch4_gated's schematics are written by `tarc_cc_manch4.py`, tarc_cc_dyn4's by `tarc_cc_dyn4.py`, the XOR and XNOR cells' and tarc_sum4's by `tarc_xor2.py` and tarc_pg_x1's by `tarc_pg_x1.py`, all with `xschem.py`; `circuits.toml` says why a cell has its circuit, for its datasheet |
| `layout/` | `template.py`, one generator per cell, and `place.py` and `route.py`, which place a generated cell's devices and wire them (see `doc/template.rst`) |
| `tarc/` | the Python package behind `tarc` |
| `bench/` | our own ngspice benches that signoff runs against the specification's rows (`footer.sp`, `dyn.sp`, `leak.py` and `gating.py`, whose `--sweep` writes `schem/footer_sweep.toml`), and `xor2_forms.py` and `pg_forms.py`, which measured the XOR, XNOR and generate forms of `schem/xor2_forms.spice` and `schem/pg_forms.spice` before one was drawn |
| `block/` | tarc_add8: structural Verilog, ORFS `config.mk`, SDC, floorplan and track hooks, the OpenSTA script |
| `views/` | committed LEF, Liberty (tt and ss) and Verilog, written only by an explicit `--update-views` |
| `signoff/` | `tarc.toml`, the locked `tarc.limits.toml` and `pending` |
| `out/` | `compare.md`, the study's report from a full run |
| `doc/` | the template, characterisation, power gating and leakage, the study, the block, the review table, the CI budget, and one generated datasheet per cell in `cells/` |
| `tests/` | pytest suites; `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for planted patches, `built/` for tests that read the rebuilt extraction and Liberty (`make built`) |

Nothing under `build/` is committed.
