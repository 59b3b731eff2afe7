# habit-grid

habit-grid is a Python library of laygo2 layout primitives on the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8), and the analog and memory blocks of a sub-microwatt electro-quasi-static body-coupled receiver that are drawn with it. Every cell is sized by code, drawn by code and signed off on its extracted layout over corners and mismatch.

## Setting up and testing

On a fresh Debian machine with the EDA tools listed below, two commands set up and run everything:

```
make setup
make test
```

`make setup` installs the Debian packages that the build uses and a Python environment in `.venv` with the package and its test tools. `make test` builds every layout, netlist and LEF from source, runs the unit tests, the guard ring check, the antenna check and the wiring balance check of the pairs, the latch and the integrator, then runs `signoff run` on every configuration in `signoff/`, and last checks that the committed results tables of the integrating sampler are those of its sign-off run. Generated views are built under `build/`, and signoff compares the committed copies in `cells/`, `sizes/` and `lef/` with them. After a change to a generator, `make views` copies the new views into the committed folders.

## Tools

| Tool | Used for |
|---|---|
| ngspice | device tables, benches and the sizing comparisons |
| Magic, Netgen, KLayout | DRC, LVS and extraction, called by `signoff`, and Magic's antenna check |
| `signoff` | the project's sign-off command |
| Icarus Verilog | the behavioural models and their tests |
| Python 3.11 with laygo2, klayout, numpy, matplotlib | sizing, schematics, layouts, abstracts and the datasheet plots |

The process kit is read from `$PDK_ROOT/sky130A`.

## Sign-off

`signoff` is the sign-off command that the project needs. `signoff run signoff/NAME.toml` judges one configuration, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run. The limits files `signoff/*.limits.toml` are locked and are never edited here.

## Layout of the repository

| Path | Contents |
|---|---|
| `habitgrid/tech/` | laygo2 technology for SKY130: layer map, rules, grids, MOS templates |
| `habitgrid/primitives/` | MOS row, differential pair, simple and cascode mirrors, switch array, MIM capacitor, logic cells, guard rings |
| `habitgrid/blocks/` | block cells: the StrongARM latch core, the latch sampler built of the core and the logic cells, and the integrator assembled from signed-off cells |
| `habitgrid/sizing/` | mismatch model, device tables, the sizing of every cell and each device's share of the sampler offset on an extracted netlist |
| `habitgrid/netlist/` | topologies of every cell, written out with the sizes |
| `habitgrid/checks/` | the guard ring, antenna, wiring balance and pin landing checks |
| `verilog/` | behavioural model of the integrating sampler and its testbench |
| `cells/`, `sizes/`, `lef/` | committed generated views; `sizes/tables/` holds the device tables that `make tables` writes |
| `benches/` | ngspice testbenches; `pattern.sp` and `ripple.sp` are written by `python -m habitgrid.benches` |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | library manual, integrating sampler datasheet and design review |
| `tests/` | unit tests, test cases and planted faults |
