# Luatap-Sizer

Luatap-Sizer turns a short TOML specification into a sized, laid-out and extracted digitally programmable potentiometer on SKY130. The wiper W moves between the string terminals H and L in 2^bits steps. The default specification is specs/dpp_50k.toml, an 8-bit 50 kOhm block in the multi-stage bulk architecture with four fine bits (dpp_b44).

This release builds four cells of the block, the bulk-driven wiper switch `dpp_switch`, the shunt switch `dpp_shunt` (the same circuit, sized to bridge a bulk block), the unit resistor `dpp_unit` and the static decoder `dpp_decoder`, which turns the code D[7:0] into the gate phases of every switch with non-overlapping phases for each shunt pair. It also describes the b44 string of these cells once, as the SPICE subcircuit `dpp_string` and as the network of the wiper-voltage model, which predicts INL, DNL, ZSE, FSE, R_W and R_HL at every condition and is held to ngspice by three invariants. The same model ranks the single-stage and binary-weighted strings and every bulk split from b26 to b62, with bulk blocks of units or of long devices, in doc/ranking.rst (`make ranking-doc`). The block and the flash ADC reference ladder follow. signoff/pending lists every row and part that is not built or met yet.

## Set-up and use

The repository must be cloned with the project's shared folder beside it (`../shared`), because `signoff run` compares the locked limits with it. Two commands set everything up on a fresh machine. The first runs the main job on the default specification and writes everything into build/. The second runs the tests.

```
make
make test
```

`make` creates the virtual environment .venv from pyproject.toml on its first run. It then characterises the switch, sizes the wiper switch, the shunt switch and the unit resistor, lays out and extracts each switch until its extracted on-resistance meets its budget, predicts the string's figures with the wiper-voltage model, on the curves of the extracted switch cells, and writes the netlists and layouts of the four cells, the decoder sized to the gates of the switches that it drives. On this release, in a fresh clone with no .venv and no build, limited to four cores (`taskset -c 0-3`, `JOBS=4`), `make` took 3 min 23 s, with two layout passes of each switch, and `make test` then took 3 min 45 s. A second `make` returns at once. A rerun with unchanged inputs does nothing, because each step leaves a stamp in build/stamps/ that depends on the package sources, the bench, the signoff files and the digest of the specification and of the size report that the build holds. A build folder holds the outputs of one specification at a time, so `make SPEC=...` with another specification, or a size report that `luatap size` wrote outside make, runs every step again. `make test` only needs the virtual environment.

| Variable | Default | Meaning |
|---|---|---|
| SPEC | specs/dpp_50k.toml | the specification, for example `make SPEC=specs/NAME.toml` |
| BUILD | build | the output folder, which may lie anywhere |
| JOBS | 4 | parallel ngspice runs, each on one thread |

| Target | Output |
|---|---|
| size | BUILD/size/NAME.json (NAME is `block.name`), with the switch characterisation cached under BUILD/characterise/ and the layout passes drawn and extracted under BUILD/size/passes/, so that a refused run leaves the build's cells and report as they were |
| netlist | BUILD/netlist/dpp_switch.spice, dpp_shunt.spice, dpp_unit.spice and dpp_decoder.spice, from the Jinja2 templates in luatap/templates/ |
| layout | BUILD/mag/ and BUILD/gds/, placed with laygo2 and written by Magic |
| extract | BUILD/extracted/dpp_switch.spice, dpp_shunt.spice, dpp_unit.spice and dpp_decoder.spice, from `signoff extract`, with its logs in BUILD/signoff/extract/ |
| wells | the well bench of the sized switch and shunt at 30 conditions, with its own check; report in BUILD/wells/report.md, and a non-zero exit where a well lies more than 10 mV from the potential that holds it (doc/cells.rst) |
| decoder | the decoder's static bench at 30 conditions and its step bench on the b44 string at 20 conditions, on the extracted decoder, with their own check; report in BUILD/decoder/report.md, and a non-zero exit on a wrong output, a quiescent current over half of `targets.iq_a` or a shunt pair whose phases overlap (doc/cells.rst) |
| string-decoder | the schematic b44 string driven by the schematic decoder through one 256-code sweep at tt, timed (outside CI) |
| signoff | `signoff run signoff/dpp.toml` on BUILD, report in BUILD/signoff/dpp/ |
| crossings | BUILD/crossings/switch.md, the switch bench at crossings of transistor and resistor corners, BUILD/decoder/crossings/crossings.md, both decoder benches at the same crossings, and BUILD/wells/crossings/crossings.md, the well bench there (outside CI) |
| predict | the wiper-voltage model's figures at every condition, printed, and every code in BUILD/predict/NAME.csv, on the curves of the extracted switch cells of `make extract` (`luatap predict --curves schematic|extracted|auto`), with a line that names the source |
| compare-extracted | the model on the extracted switch curves against the string of extracted switch, shunt and unit cells in ngspice at ss_res_high 85 C 2.7 V and tt 27 C 2.7 V, V(W) within 0.05 LSB and R_W within 5 % at every code (doc/model.rst), a non-zero exit where either misses |
| rank | the ranking of every architecture and split (SS, BW, b26 to b62, each bulk split with units and with long devices) by the wiper-voltage model, printed and written to BUILD/rank/NAME.rst, about 40 s after `make` (8 cores). It gates nothing |
| ranking-doc | doc/ranking.rst, the committed ranking, written from the default specification only (it says so when it starts and refuses another SPEC) |
| compare | the model against the string's schematic in ngspice at three conditions (about a minute and a half a run, outside CI) |
| bench-model | the time of the model over every code and condition against one ngspice run of the string, with the ratio (a benchmark, outside CI) |
| test | pytest over tests/ |
| clean | removes BUILD |

Where .venv/bin is not on PATH, the tool runs as `.venv/bin/python -m luatap.cli [--build BUILD] size|netlist|layout|predict|rank|digest [SPEC]`, where `size`, `predict` and `rank` take `--jobs N` (at least 1). `layout` also writes BUILD/layout/areas.json, the GDS bbox area of each cell as Magic reads it back, which the ranking's area estimate starts from. `rank` needs it and the size report, and writes BUILD/rank/NAME.rst unless `--out` names another file. `size --schematic-only` sizes on the schematic alone and skips the layout passes. `digest` prints the digest of the specification and of the specification that the build's size report names, which make's stamps follow.

A specification that cannot be met stops with exit status 2 and one line that names the field, before any simulation where the resistor alone decides it. A bad command-line value (an unknown option or choice, `--jobs` under 1, a `--build` that is a file or cannot be written) also stops with status 2 and one line. `size` prints a progress line to stderr before and after each characterisation and each layout pass, with its ngspice run count and the R_on found. Each report (the size report, BUILD/layout/areas.json, the prediction's CSV and the ranking) names the specification that it was made from with a digest of every field read, and `netlist`, `layout`, `predict`, `rank` and the bench modules refuse a report of another specification with one line that names the command to run. A refused `size` run leaves every earlier output in place.

signoff/dpp.toml reads its cells from `$build`, which is build/ unless `-D build=FOLDER` is given. The make targets pass BUILD this way.

## What `luatap size` prints

The size step of `make` on the default specification printed the lines below on this release (the fresh-clone run above). The wiper switch is one 74.92 um n finger beside three 74.92 um p fingers and the shunt five 97.88 um n fingers beside fifteen 97.88 um p fingers, each pass device with a dummy finger at both ends and the transmission-gate well ties of the cell reference.

```
budget: shunt R_on 10.95 Ohm (targets.zse_lsb), wiper R_on 70 Ohm (targets.wiper_ron_ohm), sigma_u 0.600% (targets.sigma_u)
devices: sky130_fd_pr__nfet_g5v0d10v5 (n), sky130_fd_pr__pfet_g5v0d10v5 (p), sky130_fd_pr__res_high_po (unit)
switch: 1 x 74.92 um n, 3 x 74.92 um p, L 0.5 um, worst R_on 65.72 Ohm at ss_res_high 85 C 2.7 V, V_A 1.84 V (predicted 65.76 Ohm)
switch, off: leakage 18.4 nA at sf 85 C 5.5 V, VCC current 3 nA at sf 85 C 5.5 V, string switches 123 nA
switch, extracted: worst R_on 68.76 Ohm at ss_res_high 85 C 2.7 V, 2 layout passes
shunt: 5 x 97.88 um n, 15 x 97.88 um p, L 0.5 um, worst R_on 10.06 Ohm at ss_res_high 85 C 2.7 V against 10.95 Ohm (predicted 10.06 Ohm)
shunt, extracted: worst R_on 10.69 Ohm at ss_res_high 85 C 2.7 V against 10.95 Ohm, 2 layout passes
instances: 464 kit MOSFET instances in the string's switches, at most 600
unit: 2 x sky130_fd_pr__res_high_po w 5.73 um l 5.59 um, R0 194.7 Ohm, sigma_u 0.356%
R_HL: 49.9 kOhm typical (43.8 Ohm of closed shunts), 41.7 kOhm at ff, res low, -40 C to 58.2 kOhm at ss, res high, 85 C
decoder: 208 kit MOSFET instances, the block 672 of 800
switch curves: extracted (build/size/passes/extracted/dpp_switch.spice, build/size/passes/extracted/dpp_shunt.spice)
predicted inl_lsb: 0.0445 LSB at ff_res_low 85 C 2.7 V, code 143
predicted dnl_lsb: 0.0706 LSB at ff_res_low 85 C 2.7 V, code 128
predicted zse_lsb: 0.153 LSB at ff_res_low 85 C 2.7 V
predicted fse_lsb: 0.154 LSB at ff_res_low 85 C 2.7 V
predicted rw_ohm: 68.8 Ohm at ss_res_high 85 C 2.7 V, code 163
predicted rhl_min_ohm: 41.7 kOhm at ff_res_low -40 C 5.5 V, code 112
predicted rhl_max_ohm: 58.2 kOhm at ss_res_high 85 C 2.7 V, code 166
```

On stderr the same run printed a progress line before and after each characterisation and each layout pass, with its ngspice run count or the R_on found against its budget. The lines of the shunt were these:

```
size: shunt pass 1, 5 x 89.93 um n, 14 x 96.35 um p, 30 ngspice runs
size: shunt pass 1, worst R_on 10.95 Ohm against 10.95 Ohm
size: shunt layout pass 1, 5 x 89.93 um n, 14 x 96.35 um p, layout, extraction and 15 ngspice runs
size: shunt layout pass 1, extracted R_on 11.69 Ohm against 10.95 Ohm
size: shunt layout pass 2, 5 x 97.88 um n, 15 x 97.88 um p, layout, extraction and 15 ngspice runs
size: shunt layout pass 2, extracted R_on 10.69 Ohm against 10.95 Ohm
size: shunt at 5 x 97.88 um n, 15 x 97.88 um p, 30 ngspice runs
```

Figures print in engineering notation with their unit, to three significant digits, or four where a figure stands against its budget.

| Line | Meaning |
|---|---|
| budget | what the limits leave for one closed shunt switch, for the wiper switch and for the unit's mismatch sigma, each with the field that binds it (see the cell reference) |
| devices | the kit's full names of the switches' n and p devices and of the unit's resistor |
| switch | n fingers x finger width, p fingers x finger width and gate length of the chosen wiper switch, and its worst schematic on-resistance over the characterisation conditions at the lowest supply, with the terminal voltage V_A where it occurs. The predicted figure is the reference switch's worst R_on scaled as 1/W. The switch is sized to the wiper budget, which is tighter than the switch R_on row (`targets.switch_ron_ohm`), because the wiper resistance row also carries the wiring |
| switch, off | the worst terminal leakage of an open switch and the worst current from VCC of one switch at the highest temperature, and the VCC current of all switches of the string (the wiper switches and the shunts, each at its own worst), which must stay under half of `targets.iq_a` |
| switch, extracted | the worst R_on of the extracted switch (Magic, `parasitics = "rc"`) and how many layout and extraction passes were needed until it met the budget |
| shunt | the same for the shunt switch, sized to the shunt budget over every characterisation condition at both supplies, because the ZSE and FSE rows hold at both. The predicted figure is the chosen wiper switch's worst R_on scaled as 1/W |
| shunt, extracted | the worst R_on of the extracted shunt against the shunt budget, over every condition at the supply where the schematic shunt is worst, and its layout passes |
| instances | the kit MOSFET instances of the string's 2^fine_bits wiper switches and 2 (bits - fine_bits) shunts, which must leave 200 of the block's 800 for the decoder |
| decoder | the kit MOSFET instances of the decoder, and of the block with the string's switches, which must stay at or under 800 (refused naming `block.fine_bits`) |
| unit | devices in parallel, device, drawn width and length, the unit resistance R0 at tt and 27 C, and its mismatch sigma from the kit's coefficients |
| switch curves | the source of the model's switch curves, the extracted switch and shunt cells of the build (each cell's own curve at each condition) or, with `--schematic-only`, the schematic wiper switch scaled to every switch's width |
| predicted | the worst of each figure of the string from the wiper-voltage model (doc/model.rst) over every condition, with the condition and the code. R_W is taken at the lowest supply, where its row holds. A block whose prediction misses a limit is refused naming the target field |
| R_HL | the typical string resistance, 2^bits R0 plus the closed shunt switches at their budget (always `bits - fine_bits` of them), and its extremes over every locked process and resistor corner at the minimum, 27 C and maximum temperature. R0 is therefore a little under R_HL/2^bits. R0 is centred for equal margins to both limits of `targets.rhl_ohm`, kept within `block.rhl_tolerance` of `block.rhl_nominal_ohm` |

## Specification fields

| Field | Unit | Range | Drives |
|---|---|---|---|
| block.name | | a cell name | the report's file name and the block's name |
| block.bits | | 6 to 10 | the unit count 2^bits, R0, the carry that sets the sigma budget |
| block.fine_bits | | 2 to 6, under bits | the wiper-stage size 2^fine_bits, the count of closed shunts (bits - fine_bits), the instance budgets of the wiper stage, of the string's switches and of the block, the decoder's predecoders and phase outputs (the decoder benches take 4 fine and 4 coarse bits only), and the specification's split that the ranking compares every other split with |
| block.rhl_nominal_ohm | Ohm | 1e3 to 1e6, inside targets.rhl_ohm | R0 = rhl_nominal_ohm / 2^bits before centring, the centring band |
| block.rhl_tolerance | | 0 to 0.5 | the band around the nominal that the centred R_HL must stay in, on the 0.01 um length grid |
| supply.vcc_min, vcc_max | V | 1.6 to 5.5, min under max | the characterisation supplies, with the wiper switch sized at vcc_min and the shunt at both |
| temperature.min_c, max_c | C | -40 to 125, min under max | the characterisation and R_HL temperatures (min, 27 C where inside, max); leakage is judged at max_c |
| kit.name | | sky130 | the kit under PDK_ROOT (PDK, if set, must name its variant sky130A) |
| resistor.device | | res_high_po, res_xhigh_po, or the kit's full names (sky130_fd_pr__res_high_po) | the unit's device, model, netlist and layout, printed and reported by its full name |
| resistor.widths_um | um | drawn widths 0.35, 0.69, 1.41, 2.85, 5.73 | the widths that the unit may use |
| switch.nfet, pfet | | nfet_g5v0d10v5, pfet_g5v0d10v5, or the kit's full names | the devices of both switches and of the decoder in netlist and layout, printed and reported by their full names |
| switch.length_um | um | at least 0.5 | the pass devices' gate length (the ties and the decoder keep the shortest length) |
| switch.wp_wn_ratio | | over 0, p fingers of at least 0.42 um | the p width against the n width, in the fewest p fingers of up to 100 um each |
| targets.inl_lsb | LSB | over 0 | the shunt budget (0.3 of it for the shunts' INL) |
| targets.dnl_lsb | LSB | over 0 | the shunt budget (0.3 of it at the largest carry) and the sigma budget (the rest over 3.5 sigma) |
| targets.zse_lsb, fse_lsb | LSB | over 0 | the shunt budget (half of the smaller, 10 % of that for wiring), and with it the shunt switch |
| targets.rw_ohm | Ohm | over 0 | the ceiling of wiper_ron_ohm |
| targets.rhl_ohm | Ohm | min under max | the centring of R0 and the check of the R_HL range |
| targets.iq_a | A | over 0 | the check of the switches' VCC current, and half of it the decoder's at the highest temperature and supply (`make decoder`) |
| targets.switch_ron_ohm | Ohm | over 0 | the wiper budget where it is tighter than wiper_ron_ohm |
| targets.sigma_u | | under 1 | the unit's sigma budget where it is tighter than the DNL's |
| targets.wiper_ron_ohm | Ohm | over 0, at most rw_ohm | the wiper switch's budget at the worst condition |

An unknown key, a missing field, a wrong type or a value out of range stops the reader with an error that names the field. The locked limits (signoff/dpp.limits.toml) stay the sign-off of the default block, whatever specification was sized.

## What the devices and the instance budget reach

The unit resistor and the instance budget of the string's switches limit the R_HL that `luatap size` accepts. The figures below come from `.venv/bin/python doc/studies/reach.py --build FOLDER --jobs 2` on this release (doc/studies/reach.txt), which calls the sizer's own functions on specs/dpp_50k.toml at other values of `block.rhl_nominal_ohm`, `resistor.device` and `block.fine_bits`, with 8 bits and the default limits otherwise. It took 1 min 24 s on two cores with an empty FOLDER and about 2 s once the switch characterisation was cached.

A unit holds at most four devices in parallel, each of a drawn width and at least 0.5 um long, and the sizer sets no upper length. Below the least R_HL that such a unit can draw, the size step refuses naming `block.rhl_nominal_ohm`. A short unit also misses the default sigma budget of 0.6 %, so an R_HL between the two lower limits of the table is refused naming `targets.sigma_u`. Both devices reach the 1 MOhm ceiling of `block.rhl_nominal_ohm`, where the res_high_po unit is one 1.41 um x 15.72 um device.

| Device | Least R_HL drawn | Least R_HL sized (unit) | R_HL over corners and temperature | Narrowest window of targets.rhl_ohm |
|---|---|---|---|---|
| res_high_po | 6.46 kOhm | 8.94 kOhm (4 x 5.73 um x 1.18 um) | -16.7 % to +17.0 % | +-16.9 % |
| res_xhigh_po | 13.19 kOhm | 54.52 kOhm (4 x 5.73 um x 2.32 um) | -25.5 % to +36.2 % | +-34.9 % |

The last two columns give the widest figures at 50 kOhm, 200 kOhm and 1 MOhm, over every locked process and resistor corner at -40 C, 27 C and 85 C against the typical R_HL. The window is the least half width, in steps of 0.1 %, of a `targets.rhl_ohm` centred on the nominal that the sizer accepts with the default `block.rhl_tolerance`. The body of res_xhigh_po has a tempco of about -0.25 %/K against +0.05 %/K for res_high_po, so its R_HL is lowest at ff, res low, 85 C and highest at ss, res high, -40 C. With the default window of +-20 % res_xhigh_po is refused at every R_HL, naming `resistor.device` from 54.52 kOhm up and `targets.sigma_u` below.

The string's 2^fine_bits wiper switches and 2 (bits - fine_bits) shunts must fit in 600 kit MOSFET instances, and the block with the decoder in 800. The shunt budget is a share of the ZSE and FSE limits in ohms and falls with R0, so a lower R_HL needs shunts of more fingers. The table gives the least R_HL in whole kOhm that fits, with `targets.rhl_ohm` at +-20 % of the nominal, and the instances that 1 kOhm less needs. The schematic columns come from the study, which sizes as `luatap size --schematic-only` does. The layout passes of a full `luatap size` widen the shunt by about 9 % to meet its budget on the extracted cell, which costs one finger. Those columns come from `luatap size` on tests/cases/size/reach_27k.toml, reach_28k.toml, reach_b35_33k.toml and reach_b35_34k.toml, 4 to 5.5 min each on two cores.

| Fine bits | Least R_HL, schematic sizes | 1 kOhm less | Least R_HL, with layout passes | 1 kOhm less |
|---|---|---|---|---|
| 4 | 25 kOhm (592 instances, block 800) | at least 616 | 28 kOhm (592 instances, block 800) | at least 608 |
| 3 | 31 kOhm (592 instances, block 752) | at least 602 | 34 kOhm (592 instances, block 752) | at least 602 |
| 5 | none | | none | |

Near these limits the refusal names `targets.zse_lsb`, `targets.fse_lsb` and `targets.wiper_ron_ohm`, which ask for too many instances only together. At 10 kOhm with 4 fine bits the shunts need at least 1032 instances, and `targets.zse_lsb`, `targets.fse_lsb` and `targets.dnl_lsb` each ask for too many alone. With 5 fine bits the 32 wiper switches hold 448 instances, over the 400 of the wiper stage, and every R_HL is refused naming `block.fine_bits`.

## Required tools

The tools below must be on PATH. The SKY130A kit must be installed under $PDK_ROOT, and PDK_ROOT must be set.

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

The package pins Jinja2, NumPy, laygo2, PyYAML and matplotlib (laygo2 imports the last two), and pytest and docutils for the tests. Every package is served from PyPI at its pinned version.

## Layout of the repository

| Path | Content |
|---|---|
| luatap/ | the Python package (specification reader, kit data, characterisation, sizing, the string descriptions of the three architectures and the wiper-voltage model, the ranking, netlists, layout, string bench) |
| luatap/templates/ | Jinja2 SPICE templates of the cells and of the string bench deck |
| specs/ | input specifications |
| benches/ | ngspice testbenches, each fed from {vdd} |
| signoff/ | the signoff configuration, the locked limits and the list of open items |
| tests/ | pytest, with own inputs in tests/cases/ and planted bugs in tests/faults/ |
| doc/ | the cell reference, the wiper-voltage model, the ranking (generated by `make ranking-doc`), the string bench, the layout notes, run times, the design review table and its studies |
