# rim-pixel-sizer

rim-pixel-sizer holds the column of a current-mode event-driven imager on sky130A: a 4x4 tile of linear current-mode pixels, each a photodiode read by a pMOS transistor in triode, and the column current conveyor (CCII+) that holds the column line at a fixed voltage and copies the pixel current. Every device is a 3.3 V thick-oxide device (nfet_g5v0d10v5, pfet_g5v0d10v5, diode_pw2nd_05v5). The design follows "Linear Current-Mode Active Pixel Sensor" (IEEE Journal of Solid-State Circuits, November 2007). A Python sizing tool, `pixel-sizer`, will choose the sizes; until it does, design/params.tcl holds a first cut from the hand calculation in doc/pixel.md.

## Set-up

You need two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make` | netlists the schematics and testbenches with xschem and generates the Magic layouts of the default design into build/ |
| `make test` | builds the same, runs pytest, then runs `signoff run signoff/column.toml` on what it has just built |

`.ci/run` installs the apt and pip packages first (`python3 -m pip install ".[test]"`) and then calls `make test`. It works with an empty HOME.

## Tools

The project needs these tools on the PATH, with the sky130A PDK under `$PDK_ROOT`:

| Tool | Use |
|---|---|
| xschem | schematics, symbols and testbenches |
| ngspice | simulation, one thread a run |
| Magic | layout generation, DRC and extraction |
| Netgen | LVS |
| KLayout | the kit's DRC deck |
| signoff | the project's sign-off |

`signoff` is the sign-off of this project. It runs the kit's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at every corner of the specification, and holds each figure against signoff/column.limits.toml. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on signoff/pending, which is the one list of what is not built or not met yet.

## Design flow

| Step | Command | Reads | Writes |
|---|---|---|---|
| netlist | `make netlist` | xschem/*.sch, design/params.tcl | netlist/*.spice, benches/*.spice |
| layout | `make layout` | layout/*.tcl, design/params.tcl | build/mag/*.mag, build/gds/*.gds |
| sign-off | `make signoff` | all of the above | build/signoff/column/ |
| test | `make test` | everything | pytest, then `signoff run` |

Every size is set in design/params.tcl and read from there by the schematics (through `tcleval`), the layout generators and the testbenches. Netlists and testbench decks are written by xschem and committed, and a test fails when a fresh netlist differs from the committed one. Layouts are generated from Tcl on every build, and only the Tcl is committed.

`python3 scripts/handcalc.py` runs the ngspice sweeps behind the hand calculation in doc/pixel.md.

## Repository

| Folder | Content |
|---|---|
| design/ | parameter file and hand-calculation decks |
| xschem/ | schematics, symbols and testbench schematics |
| netlist/, benches/ | xschem output, committed |
| layout/ | Magic Tcl generators |
| scripts/ | netlisting and hand-calculation scripts |
| signoff/ | column.toml, column.limits.toml (a locked copy of the specification) and pending |
| tests/ | pytest, tests/cases/ for the project's own inputs, tests/fixtures/ for files from elsewhere, tests/faults/ for planted patches |
| doc/ | pixel hand calculation and design review table |
