# fusedcells

fusedcells is a Python library of SKY130 analog layout primitives and the fast-lock charge pump of a fractional-N synthesizer built from them. Every cell is generated from source: a generator draws the layout with klayout.db, writes the schematic through Hdl21 and sky130-hdl21, and writes a LEF abstract from the drawn cell.

## Commands

| Command | What it does |
|---|---|
| `make signoff` | creates the virtual environment if needed, builds every netlist, GDS and LEF into build/, and runs `signoff run` on every configuration in signoff/ |
| `make test` | runs the unit tests, the ring rule check and then the same sign-off |
| `make ring-check` | builds the views and runs the guard-ring rule check on every cell that holds its own rings |

Both commands do their own set-up on a fresh machine. `.ci/run` installs the Debian packages it uses, runs `make test`, prints signoff/pending and fails on a SIGNOFF FAIL or SIGNOFF ERROR verdict.

## Tools needed

| Tool | Use |
|---|---|
| python 3.11 | the virtual environment .venv, pinned in requirements.txt |
| `signoff` | the sign-off command of this machine, which runs KLayout, Magic, netgen and ngspice 45 |
| make, git | the build and CI |

The process kit is sky130A under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints whole.

## Layout

| Path | Contents |
|---|---|
| fusedcells/tech.py | sky130A layers, design rules and grid |
| fusedcells/draw/ | diffusion stripes, contacts, vias, buses, pins and labels |
| fusedcells/primitives/ | device_row, mirror_array, switch_pair, the guard rings, the MiM capacitor and the common-centroid placer |
| fusedcells/blocks/ | the pump's schematic (fastlock_cp), its sub-blocks (level shifter, dump-node follower, fast-lock resistor switch) and the helpers that stack and route them |
| fusedcells/checks/ | the guard-ring rule check, `python -m fusedcells.checks.ring GDS CELL[=KIND]...`, the sign-off bench that runs it on a configuration's ringed cells, and the P gate servo's loop gain at every corner, `python -m fusedcells.checks.servo_loop` |
| fusedcells/cells.py | the cells that are signed off, with their sizes |
| fusedcells/views.py | netlist, GDS and LEF writers |
| benches/ | ngspice decks |
| signoff/ | configurations, locked limits and the pending list |
| netlists/, lef/ | committed views, held equal to the built ones by sign-off |
| tests/ | pytest, with own inputs in tests/cases/, planted faults in tests/faults/ and known misses in tests/misses.md |
| doc/ | datasheets, the design review table, and the scripts that make the datasheet tables and layout pictures |

## Working on a cell

    make views
    signoff sim signoff/primitives.toml mirror --schematic
    signoff run signoff/primitives.toml
    make ring-check

After a generator changes, copy the rebuilt views into the repository (`cp build/netlists/*.spice netlists/` and `cp build/lef/*.lef lef/`), because sign-off compares them. GDS, extraction output and waveforms are never committed.

The datasheet tables in doc/ are written by `.venv/bin/python doc/tables.py` from the last `signoff run signoff/primitives.toml` and `signoff run signoff/fastlock_cp.toml` on committed sources, and the layout pictures in doc/img/ by `.venv/bin/python doc/render.py CELL...` from the built GDS.
