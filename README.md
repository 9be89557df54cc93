# ribbon-tally

ribbon-tally is a Python library of SKY130 layout primitives and the analog blocks built from them. Every primitive is drawn with klayout.db and writes the SPICE subcircuit that describes it from the same call, so a layout and its schematic cannot drift apart.

The first block, `rssi`, is a nanowatt RF-power-to-digital signal-strength detector. A threshold-compensated ten-stage Dickson rectifier charges while an RF burst is present, an AC-coupled comparator discharges it at every trip, and the number of toggles in a 1 ms burst grows so that its logarithm is linear in dBm. This release holds the layout primitives of `doc/primitives.rst` (MOS devices, MIM capacitor, poly resistor, current mirror, common-centroid pair and guard rings, with the guard-ring check), the rectifier stage and the ten-stage rectifier with its gate reset switches (`doc/rectifier.rst`), the bias cell with its PTAT reference, start-up, current outputs and V_b replica (`doc/bias.rst`), all signed off for DRC, LVS and extraction, the rectifier, power-up and bias benches, and the rectifier and timing model that chose the conformance window (`doc/model.rst`). The comparator and the top cell come in later parts, and `signoff/pending` lists every row and part not built yet.

## 1. Set-up

The machine needs the SKY130A kit under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout, GNU make, Python 3.11 and the sign-off command `signoff`, which judges DRC, LVS, extraction and every specification row. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands set up and check a fresh clone.

    make          # builds every layout and netlist into build/ and runs the rectifier bench at tt
    make check    # unit tests, the guard-ring check, signoff run on signoff/primitives.toml and signoff/rssi.toml, and the corner spread

The first `make` creates a virtual environment in `.venv` and installs the package with its test and model dependencies. CI runs `.ci/run`, which installs what is missing, prints the pending list and runs `make check`.

## 2. Repository

The folders of the repository are listed below.

| path | contents |
|---|---|
| `ribbon_tally/primitives/` | MOS devices, series stacks, pseudo-resistors, MIM capacitor, poly resistor, finger rows, mirrors, pairs, guard rings, the rectifier stage and the primitive sweep |
| `ribbon_tally/checks/` | the guard-ring check |
| `ribbon_tally/blocks/` | the ten-stage rectifier and the bias |
| `ribbon_tally/measure/` | measurements that the benches' post scripts and command benches run |
| `ribbon_tally/model/` | the rectifier and timing model, its device law fitted to the kit and the window study |
| `ribbon_tally/technology.py` | layer numbers, rule values and device ranges |
| `benches/` | ngspice decks |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | primitives, rectifier, bias, design review, bench reports and the model |
| `tests/` | unit tests, with their own inputs in `tests/cases/` and planted faults in `tests/faults/` |

## 3. Targets

The Makefile targets are listed below.

| target | action |
|---|---|
| `make` | build, then `signoff sim` of the rectifier bench at tt |
| `make build` | write `build/gds/CELL.gds`, `build/spice/CELL.spice` and the generated primitive deck |
| `make test` | unit tests |
| `make guard-rings` | the guard-ring check on every built cell |
| `make check` | unit tests, the guard-ring check, both sign-off runs and the corner spread |
| `make spread` | the corner spread of the rectifier slope in dB, from the last rssi sign-off run |
| `make compare-bare` | the rectifier bench on the bare rectifier of the starting measurements, as a second simulation |
| `make model` | the model's comparison with the rectifier bench and the window study (about thirty minutes on three cores), into `build/model/` and `doc/model_tables.rst` |
| `make model-kit` | refit the model's device law to the kit and remeasure the schematic's coupling |
| `make model-coupling` | record the extracted rectifier's coupling from its small-signal bench |
| `make warm-start` | write the model's pump levels that start each run of the rectifier bench |
| `make gate-bound` | the gate error that moves the rate at -25 dBm by 0.2 dB, from the model |
| `make powerup-crossings` | the rectifier power-up bench at every crossing of supply and temperature, at three supply ramps, into `build/powerup/` |
