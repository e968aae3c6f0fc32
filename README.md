# Luatap-Sizer

Luatap-Sizer turns a short TOML specification into a sized, laid-out and extracted 8-bit digitally programmable potentiometer on SKY130. The wiper W moves between the string terminals H and L in 256 steps. The default specification is specs/dpp_50k.toml, a 50 kOhm block in the multi-stage bulk architecture with four fine bits (dpp_b44).

This release builds the two central cells of the block, the bulk-driven wiper switch `dpp_switch` and the unit resistor `dpp_unit`. The decoder, the block and the flash ADC reference ladder follow. signoff/pending lists every row and part that is not built or met yet.

## Set-up and use

Two commands set everything up on a fresh machine. The first runs the main job on the default specification (switch characterisation over the locked corners, sizing, netlists and layouts into build/), and the second runs the tests.

```
make
make test
```

`make` creates the virtual environment .venv from pyproject.toml on its first run. Other specifications are given as `make SPEC=specs/NAME.toml`. `make signoff` runs the sign-off on the built cells, and `make extract` writes their extracted netlists.

| Target | Output |
|---|---|
| size | build/size/dpp_b44.json, with the switch characterisation cached under build/characterise/ |
| netlist | build/netlist/dpp_switch.spice and dpp_unit.spice, from the Jinja2 templates in luatap/templates/ |
| layout | build/mag/ and build/gds/, placed with laygo2 and written by Magic |
| test | pytest over tests/ |
| signoff | `signoff run signoff/dpp.toml` |

## Required tools

The tools below must be on PATH. The SKY130A kit must be installed under $PDK_ROOT.

| Tool | Use |
|---|---|
| signoff | the project's sign-off (DRC, LVS, extraction and the specification benches) |
| ngspice | characterisation and benches |
| magic | device generation, layout writing and extraction |
| netgen | LVS, called by signoff |
| klayout | DRC, called by signoff |
| python3 (3.11) | the luatap package |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows of signoff/pending, and is not a sign-off.

## Python packages

The package pins Jinja2, NumPy, laygo2, PyYAML and matplotlib (laygo2 imports the last two), and pytest for the tests. Every package named in the plan is served from PyPI at the pinned version.

## Layout of the repository

| Path | Content |
|---|---|
| luatap/ | the Python package (specification reader, kit data, characterisation, sizing, netlists, layout) |
| luatap/templates/ | Jinja2 SPICE templates of the cells |
| specs/ | input specifications |
| benches/ | ngspice testbenches, each fed from {vdd} |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | pytest, with own inputs in tests/cases/ |
| doc/ | the design review table and reference notes |
