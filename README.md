# Luatap-Sizer

Luatap-Sizer turns a short TOML specification into a sized, laid-out and extracted 8-bit digitally programmable potentiometer on SKY130. The wiper W moves between the string terminals H and L in 256 steps. The default specification is specs/dpp_50k.toml, a 50 kOhm block in the multi-stage bulk architecture with four fine bits (dpp_b44).

This release builds the two central cells of the block, the bulk-driven wiper switch `dpp_switch` and the unit resistor `dpp_unit`. The decoder, the block and the flash ADC reference ladder follow. signoff/pending lists every row and part that is not built or met yet.

## Set-up and use

Two commands set everything up on a fresh machine. The first runs the main job on the default specification and writes everything into build/. It characterises the switch over the locked corners, sizes the switch and the unit resistor, lays out and extracts the switch until its extracted on-resistance meets the target, and writes the netlists and layouts of both cells. The second command runs the tests.

```
make
make test
```

`make` creates the virtual environment .venv from pyproject.toml on its first run. Other specifications are given as `make SPEC=specs/NAME.toml`. `make signoff` runs the sign-off on the built cells, and `make extract` writes their extracted netlists.

| Target | Output |
|---|---|
| size | build/size/dpp_b44.json, with the switch characterisation cached under build/characterise/ (`luatap size --schematic-only` skips the layout passes) |
| netlist | build/netlist/dpp_switch.spice and dpp_unit.spice, from the Jinja2 templates in luatap/templates/ |
| layout | build/mag/ and build/gds/, placed with laygo2 and written by Magic |
| crossings | build/crossings/switch.md, the switch bench at the crossings that the locked corners do not combine |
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
| doc/ | the cell reference, the layout notes, run times, the design review table and its studies |
