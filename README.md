# Recamp

Recamp is a current-mode read amplifier for a two-transistor gain-cell eDRAM column on the SKY130 process, run from a single 1.3 V supply. The amplifier `coa` is the current-mode operational amplifier of "High CMRR Current Mode Operational Amplifier with a Novel Class AB Input Stage" (Altun and Kuntman), reconstructed from the paper's equations and moved from ±1.5 V to 1.3 V. Its output transconductance stage is the cell `coa_gm`.

The amplifier is drawn with hand sizes. A loop-gain servo forward-biases the wells of its two feedback mirrors to hold the input resistance at every corner (doc/coa_servo.rst). The gm/ID sizer `recamp` has its tables and equations so far (doc/gmid_tables.rst); its sizing procedure, the array compiler and the views (LEF, Verilog-A, datasheet) follow in later work.

## 1. Fresh machine

Two commands set up and run everything on a machine of this project's kind, with the PDK at `$PDK_ROOT`:

| Command | Does |
|---|---|
| `make` | the main job: gm/ID tables, schematic netlists and the Magic layout of `coa` and `coa_gm` into build/ |
| `make test` | the unit tests (pytest) |

`make` and `make test` install the Python packages they use (pytest, scipy, matplotlib) when they are missing. `make tables` alone builds the gm/ID tables (151 to 192 s on two cores, doc/gmid_tables.rst, section 4). `.ci/run` runs both commands from a clean clone, then signs off.

## 2. Sign-off

The project needs the tool `signoff`, which judges what the project has built; the project writes no checks of its own in its place. `signoff run signoff/coa.toml` runs DRC, LVS, extraction and every specification row at the seven locked corners and over mismatch. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

The limits and corners in signoff/coa.limits.toml and signoff/array.limits.toml are locked copies and are never edited here.

## 3. Folders

The folders of the project are listed below.

| Folder | Contents |
|---|---|
| recamp/ | the sizer: gm/ID tables (`python -m recamp tables`) and the paper's equations |
| design/coa/ | schematic netlists of `coa` and `coa_gm` |
| layout/ | Magic Tcl scripts that draw the layout from the netlists |
| benches/ | ngspice decks that signoff runs at every corner, and the loop-break deck of the schematic |
| signoff/ | sign-off configuration, locked limits, open items |
| tools/ | the bench runner used by the tests, the loop-break gains (`make gloop`), the figure table of the reports |
| tests/ | unit tests, own cases in tests/cases (with the small gm/ID table of `make small-table`) |
| doc/ | servo and first-cut reports, the gm/ID tables, the servo plan note, design review; doc/data holds the first cut's sign-off values for the servo report |
