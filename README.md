# suitra

suitra sizes and compiles one stage of a 1-bit-per-stage pipeline ADC on SKY130: the MX2 stage of radix 56/29 with digital self-calibration ("A 15-b 1-Msample/s Digitally Self-Calibrated Pipeline ADC", sections II to V), built from g5v0d10v5 devices and MIM capacitors at 3.3 V for a duty-cycled sensor node. You change the design input in `design/mx2_stage.toml` and run suitra again instead of sizing and drawing by hand.

suitra builds its own gm/ID tables of both devices at every corner. The first compiled cell is the capacitor array `mx2_cap_array`. suitra's device generator draws every transistor from its netlist line, and its test cell `mx2_devices` holds the design's least and largest devices and the op-amp's input pair. The op-amp `mx2_opamp` is the first transistor cell drawn by it, with its rows, tap rings, MIM blocks and routing, and signoff simulates the op-amp as its RC-extracted layout. The comparator `mx2_comparator` and the stage's switches, gating logic and bias are sized from the tables and written as schematics, and the stage `mx2_stage` joins them with the op-amp over the capacitor array, with benches and a comparison of predicted against simulated figures. The layouts of the comparator and the stage, and the calibration model, follow in later releases. `signoff/pending` lists every part and figure that is not there yet.

## Set-up and use

You need the machine's EDA tools (ngspice, Magic, Netgen, KLayout), the kit under `$PDK_ROOT`, a Rust toolchain and the sign-off command `signoff`. Two commands do everything:

| Command | What it does |
|---|---|
| `make` | builds suitra, sweeps the gm/ID tables, sizes the comparator, the op-amp and the stage's switches, writes the SPICE views, the GDS and the LEF of every drawn cell, prints the area of each drawn cell and an estimate for each cell not drawn yet, and checks the capacitor array's placement |
| `make test` | runs the Rust tests, builds everything from source, runs `signoff run signoff/mx2_devices.toml` on the test cell and `signoff run signoff/mx2_stage.toml` on the stage, compares the predictions of the op-amp, the comparator and the stage with the figures of that sign-off run, and prints `signoff/pending` |

`make test` fails when either sign-off run ends with SIGNOFF FAIL or SIGNOFF ERROR, or when the comparison fails. It passes on SIGNOFF OPEN, which means that everything that failed is on the pending list. Only SIGNOFF PASS on the last line of `signoff run` is signed off. `.ci/run` installs what the flow needs and calls `make test`.

The comparison in `make test` reads every bench's figures from the logs that signoff leaves in build/signoff/mx2_stage/, so no deck is simulated twice. It simulates only what signoff cannot give: the operating point of the op-amp's devices, the comparator's preamplifier gain, and the corners of the benches whose rows have mismatch samples (the residue and the comparator's offset), because signoff runs those over the samples alone. It fails when that run did not read the views and decks as they are now (signoff's report.json holds a hash of each), when a figure that it needs is missing, when a binding row misses its limit, and when a figure misses its bar. A miss is allowed only where `signoff/pending` lists it with its figure, as in "worst factor 1.311 at tt" or "worst 0.52 mV at ss_hot", and the run is no worse than that figure.

Other targets:

| Target | What it does |
|---|---|
| `make tables` | sweeps both devices at every corner into build/gmid/, again only when the sweep's code or the specification's corners change |
| `make size` | measures one switch finger at every corner, sizes the comparator, then the op-amp (whose load holds the comparator's input) with the fewest unity-gain switch fingers that keep its sample-phase margin, then the stage's other switches, drivers and bias, from the tables into build/sizing/ (a JSON file and a report of each). It fails after writing them when a prediction misses a row of the specification that it predicts (the supply current and the settling error of the stage) or a design target, and names each miss |
| `make views` | writes the netlists of every cell, and the benches' networks and loads as `mx2_loads.spice`, into build/views/ |
| `make verify` | simulates the sized schematic on its own, without signoff: it runs the opamp_ac bench and an operating point of the sized op-amp at every corner, the comparator's offset bench at every corner and over 30 mismatch samples at tt and its decision bench at every corner, the stage's settle, supply, decision_timing and startup benches at every corner and its residue bench at every corner and over the 30 samples, and prints predicted against simulated figures and each binding row's margin to its limit at its worst run |
| `make stuck-study` | starts the op-amp core without its clamp, and the op-amp with it, from both rails at every corner |
| `make settle-study` | runs the settle bench and the same measurement with a second mx2_stage as the load at every corner, and prints them side by side |
| `make layout` | writes the GDS and LEF of the capacitor array, the test cell and the op-amp, drawing the transistors from the netlists in build/views/, and prints the area of each drawn cell and the estimate of each cell from its finger and MIM counts |
| `make check-layout` | checks the dummy ring and the centroids of the capacitor groups in the GDS, and the tap rings, row-end dummies and matched-pair centroids of the op-amp and the test cell |
| `make update-views` | copies freshly built views over the committed ones in `views/`, which signoff compares with every build |
| `make doc-images` | renders the layout pictures of the capacitor array, the test cell and the op-amp, the gm/ID curves, the op-amp's Bode plot, the comparator's offset histogram and regeneration waveform, and the stage's settling waveforms of the user guide |

While you work on a bench, `suitra bench cap_array --corner tt` runs one bench of `signoff/mx2_stage.toml` on the committed views at one corner of the specification, with the models and cells loaded as signoff loads them. It takes the kit from `$PDK_ROOT`, prints every figure of the log as "name = value" and names its run folder under build/bench/. It fails when ngspice fails or when a figure that a specification row judges is missing or not a number. With `--views DIR` the bench loads the SPICE views of that folder instead of `views/`, for example those of a patched copy in a study.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/` | the suitra crate, in folders that follow the flow: `sizing/` (tables, sizing of every cell), `netlist/`, `layout/` (GDS, LEF, the cells' drawings and the layout check), `verify/` (verify and the design studies) and `doc/` (the guide's pictures), with the command line in `main.rs` |
| `design/` | the stage's design input |
| `views/` | the committed netlists and LEF, and the benches' networks and loads (`mx2_loads.spice`), each generated by suitra and compared with fresh builds |
| `benches/` | ngspice testbenches that signoff runs on the extracted cells, or on the schematic of a cell without layout |
| `signoff/` | the sign-off configurations of the stage and of the device generator's test cell, the locked copy of the specification's limits and the pending list |
| `tests/` | Rust tests, own test inputs (`tests/cases`), planted faults (`tests/faults`) |
| `study/` | decks and configurations of the design studies that `make stuck-study` and `make settle-study` run outside signoff |
| `doc/` | the user guide (the stage, the op-amp, the comparator, the capacitor array, the device generator, the gm/ID tables), the design review table, the KLayout script that renders the layout pictures, and `run_times.py`, which prints the core-seconds of each bench in a sign-off run's folder |

## Packages

suitra is written in Rust and takes its packages from the Rust package registry: gds21 and lef21 at version 3.0.0-pre.2 for the GDS and LEF views, plotters for the curves, clap for the command line, serde with toml for the design input, serde_json for the sizing that `suitra size` writes and for signoff's report, and sha2 to compare the views and decks with the hashes in that report. `Cargo.lock` pins every version. The curves use the DejaVu Sans font of Debian's fonts-dejavu-core, which `.ci/run` installs where it is missing.
