# tahlib

tahlib is a Python library of SKY130 layout primitives drawn with klayout.db, and of blocks built from them. Every cell has a layout generator, a SPICE schematic written apart from the layout, testbenches, and sign-off of DRC, LVS, extraction and its specification over corners and mismatch. The proving block is a clocked digital LDO in the cell-based style of the OpenFASoC generator.

## Set-up and use

Two commands do all set-up on a fresh machine, from a clone of this repository.

```
make          # build every layout and netlist from source, then sign them off
make test     # run the tests
```

`make` creates a Python environment in `build/venv` on its first run, and `make test` comes after it, since some tests read the routed controller. `python -m tahlib build CELL` writes one layout to `build/gds/CELL.gds`, `make ctrl` places and routes the controller with OpenROAD-flow-scripts (`$FLOW_HOME`), `make cosim` runs it in ngspice through d_cosim, `make views` writes the regulator's LEF abstract to `build/views/` from its layout (`make views-update` copies it to `views/`), `make check-rings` runs the guard ring and MiM shield check over every built layout, `make tables` writes the datasheets' figure tables from the last sign-off run, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes their tables, `make mc500` runs the comparator's 500-sample offset Monte Carlo and writes its tables, `make cases` runs the project's own probe decks, `make sizing` runs the power array sizing study (`python -m tahlib.sizing`: DC sweeps, the loop model over its grid, the controller routed again at the chosen N, its supply current measured by `python -m tahlib.sizing.supply`, the choice confirmed, compared with a transistor-level d_cosim run, and its datasheet tables written), `make loop-cosim` runs the chosen regulator at transistor level with the controller in d_cosim, and `make clean` removes everything generated. The sizing study with its supply runs took about two hours on 6 cores (power array sizing datasheet, section 11) and does not run in CI.

## Required tools

The tools below must be on the machine. They are not installed by the Makefile.

| tool | use |
|------|-----|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification |
| ngspice 45 | benches, and d_cosim with `ngspice vlnggen` |
| Icarus Verilog, Verilator, Yosys, OpenROAD | controller bench, co-simulation, synthesis and layout |
| OpenROAD-flow-scripts in `$FLOW_HOME` | the controller's flow |
| Magic, Netgen, KLayout | called by `signoff` |
| SKY130 kit in `$PDK_ROOT/sky130A` | models, rules and cells |
| Python 3.11 or later with `venv` | generators and tests |

A cell or block is signed off only where the last line of `signoff run signoff/NAME.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| path | contents |
|------|----------|
| `tahlib/` | technology layer, drawing helpers, devices, cells and the ring and shield check |
| `netlists/` | schematics, typed out by `netlists/generate.py` from each cell's parameter table |
| `benches/` | ngspice decks that `signoff` runs, and the controller's co-simulation deck |
| `rtl/`, `tb/`, `designs/`, `flow/` | the controller's Verilog, testbench, design description and flow set-up |
| `signoff/` | configurations, locked limits and the pending list; `signoff/crossings/` holds the configurations that `make crossings` runs outside CI |
| `views/` | the regulator's LEF abstract and behavioural Verilog model |
| `doc/` | datasheets, their generated tables and the design review table; `doc/index.rst` lists every cell |
| `tests/` | pytest tests and their inputs |
