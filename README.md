# Tokmere

## 1. Design

Tokmere is the receive path of a pitch-matched 3-D ultrasound probe on
SKY130. Four transducer elements of a 2x2 sub-array drive one boxcar
beamformer slice through summing transconductors. The slice has a profile
multiplexer, write switches, four time-interleaved integrating memory cells
and a ping-pong sample-and-hold that reads out at 40 MS/s. A transmit/receive
switch of thick-oxide devices, with its level shifter, isolates each 1.8 V
receive input from a transmit pulse of up to 10 V.

Every block is built from one layout-primitive library in Magic Tcl. Its leaf
cells are drawn by explicit coordinates, and its tiling procedures multiply
them into mirrors, common-centroid pairs, capacitor arrays and guard rings.

## 2. Building and testing

On a fresh machine of the chip kind, the two commands below do all the set-up
and work. Both need Magic, Netgen, ngspice, xschem, KLayout, Python 3 and
the sky130A PDK under `PDK_ROOT`.

| Command | Result |
|---|---|
| `make` | Builds every layout into build/ and runs every signoff configuration. |
| `make test` | Runs the unit tests, the testbench cases, the tests of the design scripts, the own checks and every signoff configuration, then prints signoff/pending. |

The schematics of the slice cells are drawn in xschem with the PDK's symbols,
and their sized multipliers read design/slice_params.tcl, as the layout
scripts do. `make netlist` writes each one's netlist into build/spice/ with
the PDK's xschem set-up, and fails for a cell whose schematic is missing.
`make extract` writes the netlists of the amplifiers and the reset switch
that `signoff extract` gives, whose wiring the sizing reads. The Python
tests and signoff make the netlists first.

The design scripts run in a Python virtual environment under build/venv,
which `make venv` creates with the packages of python/requirements.txt. The
commands below rebuild the design files that are committed under design/.

| Command | Result |
|---|---|
| `make tables` | Extracts the unit fingers and the transconductor's series stacks from their layouts and sweeps them with ngspice at every corner into design/tables/. |
| `make sizing` | Sizes the slice from the tables, the bias study's drain voltages and the wiring of the drawn cells into design/slice_params.spice, design/slice_params.tcl and design/sizing_report.txt. It draws and extracts the cells (`make extract`) before each pass and repeats until the parameters stop changing, at most three passes. |
| `make feasibility` | Runs the read feasibility study of one memory cell and one hold stage and writes design/feasibility/read_report.txt. |
| `make bias` | Runs the bias design study on the bias schematic's netlist at every corner and writes design/bias/bias_report.txt and the input drain voltages of both amplifiers, design/bias/bias_points.csv. |

`make characterise` extracts both amplifiers and the bias with `signoff
extract` and writes their gain, gain-bandwidth and noise at every corner,
beside the sizing script's figures, to build/characterise/amplifiers.txt,
which is not committed.

Continuous integration runs `bash .ci/run`, which checks the tools, creates
the virtual environment and calls `make test`.

## 3. Signoff

The project is signed off by the `signoff` command of this machine, which the
project needs and does not contain. Each design has one configuration under
signoff/, which includes the locked specification of the same name.

| Design | Configuration |
|---|---|
| Primitive library | signoff/primitives.toml |
| Boxcar slice, its cells and the summing transconductor | signoff/slice.toml (seven cells; the slice itself is not drawn yet) |
| Transmit/receive switch and level shifter | signoff/trswitch.toml (not written yet) |

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failed only on rows of signoff/pending, which lists every
figure, cell and fault that is not met or not built yet, or on rows recorded
as out of reach. Such a row names the records of three attempts, which lie
under design/attempts/.

## 4. Repository

The folders are listed below.

| Path | Content |
|---|---|
| tcl/tokmere/ | The tokmere package: grid, rules, drawing, MOS units, switches, capacitor, tap segments, mirrors, pairs, capacitor arrays, guard rings, series stacks, routing channel, routing, amplifiers |
| tcl/leaf/ | One script per leaf cell |
| tcl/checks/ | Own layout checks in Magic Tcl |
| layout/ | Build scripts of the leaf cells, the reference instances and the slice cells |
| spice/leaf/ | Schematics of the leaf cells, written apart from their layouts |
| xschem/ | xschem schematics and symbols of the slice cells |
| benches/ | ngspice testbenches that signoff runs on the extracted cells |
| python/tokmere/ | Design scripts: corners, device tables, sizing, read feasibility, schematic netlist check, bias study, amplifier characterisation, device stress |
| design/ | Sizing parameters and report, device tables, the read feasibility study and the bias study, generated and committed; records of earlier datasheets and of attempts at rows |
| signoff/ | Configurations, locked specifications and the pending list |
| tests/ | Unit tests, check tests, testbench cases, planted faults and their cases |
| doc/ | Datasheets and the design review table |
