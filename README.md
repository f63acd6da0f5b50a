# Golden

Golden sizes CMOS peak-detect-and-hold (PDH) channels on the SKY130 5 V devices, running from a 3.3 V supply, and ships them as hard blocks. The first block is the spectroscopy channel: a classical PDH with the Kruiskamp-Leenaerts current-mirror compensation and a lead-lag resistor, a native NMOS folded-cascode OTA whose gain to the mirror gate is set by a poly pull-up, a 2 pF MIM hold capacitor, a reset switch and a source-follower readout. It is drawn in xschem, laid out by a Magic Tcl generator, and simulated after extraction over corners and mismatch.

## 1 Commands

The two commands below are run from the repository root.

| Command | What it does |
|---|---|
| `make` | measures the process constants, sizes the channel and writes its error budget, fills the drawn xschem schematic with the sizes and writes its symbol and netlist, builds the layout (GDS) and LEF under `build/spectroscopy/`, and netlists the two testbench drawings into the sign-off decks under `build/benches/` |
| `make test` | builds, writes and checks the CACE description of the channel, runs the sympy checks of the derivation notes (`make notes`, Section 4.2), runs the project's own tests, runs the invariants (`make invariants`, Section 4.1) once, runs the layout rule and coupling checks (`make rules`) and the supply comparison (`make supply`) on the sign-off command's extraction (Section 5.1), runs `signoff run signoff/spectroscopy.toml` once, compares the committed datasheet with that run's report, and prints `signoff/pending` |

`make datasheet` runs CACE on the extracted channel and rewrites the datasheet under `docs/datasheet/` (Section 6). It is not part of `make test`.

## 2 Sign-off

The channel is signed off by `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list `signoff/pending`, which CI prints. The specification is `signoff/spectroscopy.limits.toml`, an unchanged copy of the locked file.

## 3 Tools

The build and the tests need the tools below, all found on the PATH, and the sky130A PDK under `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| signoff | DRC, LVS, extraction, the benches over corners and mismatch, and the planted faults |
| ngspice | benches, the own tests and the sizing tool's runs |
| xschem | the channel schematic, its symbol and netlist, and the testbench decks |
| xvfb-run (Debian's xvfb) | the schematic's PNG (`make picture`, outside CI) |
| Magic | layout generator, LEF |
| netgen, KLayout | LVS and DRC, called by `signoff` |
| a python3 with KLayout's module (`PYTHON_EXE`) | the layout rule script and the floorplan's PNG; `.ci/run` takes the machine's `PYTHON_EXE` or python3, and installs the klayout package from PyPI into `build/klayout-venv` when neither has it |
| tclsh 8.6 with tcllib | the generators and the tests |
| GNU make, patch, rsync | build and fault copies |
| python3 with sympy | the derivation notes' checks (`make notes`); `.ci/run` installs sympy from PyPI into `build/notes-venv` when the machine's python3 has none, and `NOTES_PYTHON` names that python |
| python3 with venv, CACE 2 | the datasheet (`make datasheet`, outside CI); the make rule installs the cace package from PyPI into `build/cace-venv` on first use |

`.ci/run` installs the Debian packages that are missing and then calls `make test`.

## 4 Sizing tool

`bin/golden` is the sizing tool, a tclsh script. It reads a channel profile (`profiles/spectroscopy.profile`) and the drawn sizes beside it (`profiles/spectroscopy.drawn.tcl`, the OTA, bias, pull-up, reset and readout devices), measures the process constants of the channel's devices in ngspice, and sizes M1, Mg, the input pair and Rh from the equations of the classical-configuration paper. The schematic filler and the layout generator read the sizes that it writes.

| Command | What it does |
|---|---|
| `bin/golden constants PROFILE` | measures mu Cox, VT, Cox, eta, xi and Avt of the profile's devices and the M1 drive data (the gate that carries Ch V'imax, and mu Cox and VT of M1's device fitted at each drive point), and writes `build/NAME/constants.tcl` with the deck of each value |
| `bin/golden size PROFILE` | sizes M1 (Eq. 1, with Eq. 2 beside it), checks its drive margin of 0.3 V over the OTA's lowest output at ss, 3.0 V, -40 C and 85 C, sizes lambda from C.5 to C.7 with A0,max and Cg measured on a draft netlist with Mg removed, checks the C.9 bound and the sink rule, sizes the input pair from the sigma floor and the offset-coupling trade, and Rh as the longest strip that meets Eq. 18 at the nine corner points, inside the window that Eq. 17 leaves there. It holds the draft and the final netlist to the margins of Section 4.3. It writes `build/NAME/sizes.tcl` with the equation behind each size and the bounds that the readers of the file check, `budget.md` and `budget.csv`, the ten-term error budget with its allotment (eight of the ten terms in refined forms measured on the sized netlist by `golden/decks/budget.spice`, the paper's form of each beside it), `margins.md`, and the channel's views as `bin/golden views` does. A failed check writes none of these and removes those of an earlier run |
| `bin/golden gain PROFILE` | measures A0,max (the 10 Hz gain from the input to `gate` with Mg removed, at a gate held 1 V below vdd), Cg at `gate` with and without the poly edge capacitance, and the OTA's sink current at the full-slope gate voltage, at the nine corner points, and writes `build/NAME/gain.tcl` (`make gain`). The size command runs the same measurement on its draft netlist |
| `bin/golden views SIZES FOLDER NAME` | fills the drawing `xschem/channel.sch` with the sizes of a sizes file and writes `FOLDER/NAME.sch`, the symbol `NAME.sym` and the xschem netlist `NAME.spice`. A device of the drawing with no size, a size with no device in the drawing, a size that is not a number, or a sizes file that breaks a rule of Section 4.3 fails, and nothing is written |
| `bin/golden bench TESTBENCH DECK` | netlists a testbench drawing with xschem into a sign-off deck: the drawing's first text is the title line, and the subcircuits of the cells that it places are left out, since `signoff` supplies the netlist under test |
| `bin/golden yaml PROFILE` | writes the CACE description `build/NAME/NAME.yaml` from the profile and the specification, and checks its limits against the specification's rows (`make yaml`) |
| `bin/golden datasheet -cace CACE -extracted NETLIST PROFILE` | runs CACE with that description on the extracted netlist and writes `docs/datasheet/` (`make datasheet`, Section 6) |
| `bin/golden agree FIGURES VALUES` | compares the datasheet's figure table with a sign-off report's `values.csv`, within 2 % (`make agree`) |
| `bin/golden invariants PROFILE` | runs the isolating benches of `invariants/` on the sized channel's netlist and compares each with its budget term (`make invariants`, Section 4.1); `-resolution` also runs them at tight tolerances and writes `invariants/resolution.csv` |
| `bin/golden --help` | prints the usage |

A profile that is missing a key, has an unknown key, a value that is not a number or a value out of range is refused with its file, line and key, and nothing is written. A supply above the 5.0 V rating of the channel's devices (g5v0d10v5 and 05v0_nvt) and a slope_max below the largest slope of the profile's own CR-RC2 pulse, 0.852 (input_max - baseline) / (peaking_time / 2), are out of range. Each ngspice run has its own folder under `build/NAME/constants/` and one thread, and a failed run, a figure that did not print or an unparsed line stops the tool with the deck's name. Every kind of constant is compared at one point with a hand calculation or a second simulation, and a comparison outside its band (a ratio of 0.7 to 1.4, or 0.95 to 1.05 for the M1 drive current) stops the tool unless it stands in `golden/misses`. The gain command compares its AC gain with a DC secant between two held gate voltages (0.95 to 1.05), its Cg with the one given by the gain's pole and the resistance at `gate`, and its sink current with the tail current that the mirror ratio gives (0.7 to 1.4 each). The size command reports the gain command's three comparisons for its draft netlist, and compares the lowest output found by its gate sweep with an operating point at that gate, and the pull-up built from its measured strip resistance with the resistance at `gate` (0.95 to 1.05 each). It stops with an error when A0,max reaches the C.9 bound, and fails when the sink rule, the drive margin or the budget's allotment is missed.

### 4.1 Invariants

The budget gives each error term of the paper's Section 2.2 for the condition of the bench that isolates it, and `make invariants` holds each term to that bench, so that a factor of 2 or a wrong sign in the sizing code fails. The benches in `invariants/` run on the sized channel's netlist at tt, 27 C, in parallel, one thread and one folder each under `build/NAME/invariants/`. Stand-ins (ideal sources on `gate` or `sense`, a 0 V source across Rh, an ideal-gain amplifier, an ideal servo, the hold-side input device taken out of the turn-off bench) are written into the bench decks or into copies of the netlist in that folder, never into the block.

| Term | Bench figure |
|---|---|
| Cgd and channel charge (Eqs. 3, 5), one turn-off charge | M1's gate stepped from the Eq. 1 gate to vdd in 0.1 ps as the hold node, charged at about V'imax with Rh shorted and the hold-side input device taken out, crosses input_min and input_max: the value at 0 V of the line through the two steps |
| drain capacitance (Eq. 6) | the same line's slope, taken to input_max |
| finite gain A0 (Eq. 9) | the held error at a slow CR-RC2 peak (20 times the profile's peaking time) at the middle level, with the OTA replaced by an ideal amplifier of gain A0,max and output reference vdd |
| output reference Vo,cm (Eq. 9) | the channel's held error at that peak less the ideal amplifier's |
| offset (Eqs. 9, 10) | the spread of the pair's offset in 40 channels of one fixed-seed mismatch run, with the stages after the pair ideal and a servo holding the two drain currents equal |
| CMRR (Eq. 9), at input_min and input_max | the channel's less the ideal amplifier's held error at that level, less the same at the middle level |
| input coupling Cc (Eqs. 11, 12) | the hold node's step when the input, held at its peak after a slow peak at input_max, falls to the baseline in one step 2 us later |
| input capacitance Ci (Eq. 13) | the part of that step that grows from the middle level to input_max, taken to input_max |
| finite speed (Eq. 15) | the held error of a triangular peak at V'imax to input_max with a 1 ps fall and Rh shorted, less the static error, the turn-off step and the edge step at input_max |
| M1 drive (Eq. 1), at tt 27 C and at ss, 3.0 V, -40 C and 85 C | M1's current with its gate at the Eq. 1 gate of the point and its drain at input_max, against Ch V'imax |

A term passes when the bench figure has the budget's sign and lies between 0.7 and 1.4 times it. A failure prints `invariant failed: TERM budget X bench Y` and the command exits 1. Every bench figure must also stand at least five times above its resolution, the difference between the figure at the default tolerances and at reltol 1e-4 with half the time step (or its last printed digit where that is larger), which `bin/golden invariants -resolution` measures once and writes to `invariants/resolution.csv`. A term that the budget's form does not bring into that band stands in `invariants/misses` with both figures and the reason; it is printed as a listed miss and does not fail the command, while a listed miss whose figures move by more than 2 % (or 2 uV), or that passes, fails it until the list is written again. The M1-drive comparison may not be listed. Each run writes `build/NAME/invariants/invariants.csv`. `tests/invariants.test` compares each kind of bench figure with a hand calculation on the built channel, and the electron_mobility fault of the specification, a patch that takes the mobility of Eq. 2 and the Eq. 1 gate from the nfet constants, must make `make invariants` print `invariant failed`. Three deliberate test bugs in `tests/cases/planted/` (the refined turn-off term doubled, the Cc term's sign turned and the finite-gain term halved) are applied together to a copy by the same test, and `make invariants` there must print `invariant failed` for exactly those three terms while every other budget row stays as it was. `tests/terms.test` compares each measured input of the refined terms (M1's turn-off charge and its two shares, the slow-peak current and gate, the pair's source step and gate charge) with a hand calculation or a second simulation of the device alone.

### 4.2 Derivation notes

`notes/derivation.md` rederives the paper's Eq. 16 and Appendices A, B and C, and the Section 2.2 equations that the sizing uses. Each step states its assumption, and each approximation is given as a limit or as the leading term of a series. `notes/derivation.py` checks each step in sympy and stops at the first that fails, naming it (`make notes`, 3.4 s on two cores on 2026-12-23). Where the paper's printed text or its references depart from the derivation, the notes give both forms, and the sizing code follows the notes. The one place where that changes a figure is Eq. 17, which the sizing reports as Rh >= 1 / (omega_a Ch) in place of the printed 4 / (omega_a Ch). `bin/golden size` writes the inputs and results of its equations to `build/NAME/equations.txt`. `notes/derivation.py --values` evaluates the notes' forms at those inputs, and `tests/derivation.test` holds every result within 1e-9 relative of them. The same test applies four deliberate mutations of the notes' forms (`tests/cases/derivation/`) to a copy of the script and requires each to fail at its step. Section 5 of the notes derives the refined forms of the budget's static terms, and Section 7 lists the fourteen places where the paper's text departs from the derivation.

### 4.3 Margins and drawn rules

`bin/golden size` solves the operating point of its draft netlist and of the sized netlist at the nine corner points (`golden/decks/operating.spice`, `golden/margins.tcl`), in the cases below, and fails, naming the device, the case, the corner point and the figure, when a transistor's Vds - Vdsat or a folded branch's current is under its limit. The sized netlist is also run in 40 mismatch samples at tt, 27 C (fixed seeds, two channels a deck), for the branch currents. The table of every device's least margin is written to `build/NAME/margins.md`.

| Case | Condition | Limit |
|---|---|---|
| near the peak | input at the baseline, input_min, the middle level and input_max, 1 % of Ch V'imax drawn from `hold` | Vds - Vdsat of 100 mV or more |
| tracking the full slope | input at input_min, the middle level and input_max, Ch V'imax drawn from `hold` | every transistor saturated (0 mV or more) |
| holding | `hold` held at input_min, the middle level and input_max, the input at the baseline | Vds - Vdsat of 100 mV or more |
| every case, every sample | the currents of MC1 and MC2, the two folded branches | 20 % or more of the same branch's current near the peak at the middle level |

A device whose role asks for another region in a case is exempt there, with its reason in `golden/margins.tcl` and in the sizing note: the mirror's diode MG, the output cascode MS and the output side's MC2 and MP2 while holding, the tail MT at the baseline and while holding input_min, and MFB at the baseline.

Every reader of a sizes file, `bin/golden size` before it writes one, `bin/golden views` and the layout generator, holds it to the channel's own rules (`golden/drawn.tcl`): the halves of MI1/MI2, MP1/MP2, MC1/MC2, MN3/MN4 and ML1/ML2 agree in W, L and units, M1 and Mg are drawn from one unit, CH's capacitance from the kit's MiM model at its drawn size lies within 3 % of the profile's hold capacitance, and RH's length lies inside the window that Eq. 18 and the stability bound of the derivation notes give at the nine corner points, which the sizes file carries. `tests/margins.test` and `tests/drawn.test` hold each limit just inside and just past, and `tests/drawn.test` runs the survivors of the random draws (`tests/cases/survivors/`) through these checks.

## 5 Views

Each channel comes with the views below. The drawing and the testbenches are the sources; the other views are generated and committed copies, each with the command that made it in its first lines, and a `[[rebuilt]]` entry of `signoff/spectroscopy.toml` holds each copy equal to the one that `make` builds.

| View | Where | Made by |
|---|---|---|
| Channel drawing, with placeholder sizes | `xschem/channel.sch` | drawn once in xschem's file format: signal flow from `in` to `out`, wires for local nets and labels for ports, supplies, bias lines and the feedback net `sense` |
| Filled schematic | `build/NAME/NAME.sch`, committed as `xschem/spectroscopy.sch` | `bin/golden size` (or `bin/golden views`), from the drawing and `build/NAME/sizes.tcl` |
| Symbol, ports in the order `vdd vss in out rst ibias` | `build/NAME/NAME.sym`, committed as `xschem/spectroscopy.sym` | the same command, from the drawing's ports |
| Netlist of the filled schematic | `build/NAME/NAME.spice` | xschem, through the same command; this is the schematic that `signoff` compares with the layout in LVS |
| Layout and LEF | `build/NAME/NAME.gds`, `NAME.lef`, committed as `lef/spectroscopy.lef` | `layout/channel.tcl` in Magic, from its device list `layout/devices.tcl` and the sizes |
| Picture of the floorplan | `docs/spectroscopy_floorplan.png` | `make floorplan`, `layout/picture.py` in KLayout's Python module, from the GDS |
| Pulse and droop testbenches, placing the symbol | `xschem/tb_pulse.sch`, `xschem/tb_droop.sch` | drawn in xschem's file format |
| Sign-off decks | `build/benches/pulse.spice`, `droop.spice`, committed as `benches/pulse.spice`, `droop.spice` | `bin/golden bench` (`make benches`) |
| Picture of the filled schematic | `docs/spectroscopy_schematic.png` | `make picture`, xschem under xvfb-run |

The schematic and the layout are two descriptions made apart: the drawing is wired in xschem, while the layout generator wires its devices from its own list in `layout/devices.tcl`, so LVS catches a wiring slip in either. `xschem/xschemrc` loads the kit's settings and adds `xschem/` to the symbol path, so that the testbenches find `spectroscopy.sym`; open them with `xschem --rcfile xschem/xschemrc xschem/tb_pulse.sch`. The decks carry no models and no channel, so they run through `signoff sim signoff/spectroscopy.toml pulse`, which supplies both.

### 5.1 Layout checks

The layout is drawn for matching and for a quiet hold path (`layout/README.md`), and three checks of the project hold it to that on the sign-off command's own extraction (`signoff extract`, `build/extracted/NAME.spice`). `make test` runs them before `signoff run`, and each exits 1 on a miss, a missing or unreadable input, or an unparsed line.

| Check | Command | Fails when |
|---|---|---|
| matched groups | `$PYTHON_EXE layout/layout_rules.py --gds GDS --netlist NETLIST --groups layout/groups.txt` | the gate centroids of a group's two devices differ by more than 0.1 um in x or y, a row of the array has no dummy of the unit's size at either end, no closed tap ring holds the group alone, or the units found in the GDS differ in count, width or length from the netlist |
| coupling | `tclsh layout/coupling.tcl NETLIST` | the wiring capacitance from `sense` to `gate` exceeds 1 fF, or that from `sense` or `hold` to `x`, `rst`, `in` or `gate` exceeds 0.5 fF |
| supply | `tclsh layout/supply_merge.tcl NETLIST FOLDER` | merging every vdd and vss piece into one node moves a voltage figure of the pulse bench at tt, 3.3 V, 27 C by more than 0.2 mV |

The rule script extracts the devices and nets of the GDS with KLayout, finds each group's devices by the nets of `layout/groups.txt`, and prints one line per group. The coupling check prints every net coupled to `sense` and `hold`; the nets that it limits are those that swing at the peak or at reset, while the others are printed as not limited. `tests/layout_rules.test` draws small layout cases at test time (`tests/cases/layout/draw.py`), and `tests/layout_scripts.test` runs the two Tcl checks on small netlists in `tests/cases/coupling/`.

## 6 Datasheet

The datasheet `docs/datasheet/spectroscopy.md` gives the channel's electrical figures at the nine corner points of the sign-off and over 40 mismatch samples, with tables and plots. It is made by CACE, the characterization engine of the cace package (version 2). CACE runs testbenches drawn in xschem, so the sign-off's two testbench drawings serve as its templates with a few lines added, and plain ngspice scripts in its place were not needed. CACE has no sigma among its statistics, so a short script of its own form (`golden/cace/sigma.py`) gives the error sigma of the mismatch run.

`bin/golden yaml` writes the CACE description `build/NAME/NAME.yaml` from the profile and the specification. It holds the ports, the corner points and four parameters, each with the specification's limit on every result that has one. The description is read back as YAML and each limit is held to its row before the file is written, and `make test` builds it that way.

| Parameter | Bench | Conditions | Results |
|---|---|---|---|
| pulse | pulse train | tt, ss, ff at -40 C, 27 C and 85 C | peak error at each peak, overshoot, supply current, readout gain, linearity |
| mismatch | pulse train | 40 samples at tt, 27 C | error sigma at 0.5 V, 1.5 V and 2.5 V, peak error in every sample |
| droop | droop | tt, ss, ff at 27 C | droop, against the 5 V/s row |
| droop_range | droop | tt, ss, ff at -40 C and 85 C | droop, with no limit |

`bin/golden datasheet` makes a CACE template of each testbench drawing. In the template, a corner file of the kit's models sets the supply in place of the drawing's `.param vdd`, a code block gives the temperature, the mismatch switch, the seed and the netlist under test, and the control block ends by writing its figures for CACE. The netlist is the sign-off's own RC extraction, which `make datasheet` makes with `signoff run signoff/spectroscopy.toml --only lvs,pex` when it is missing or older than the layout. That run empties the sign-off's folder, and with it the report of an earlier whole run. CACE runs every point, checks the limits and draws the plots. The tool then reads every run's data file, and a missing file, a short row or a garbled number stops it. It writes the figure table `docs/datasheet/figures.csv` and the datasheet, whose first lines give the date, the command and the CACE run, and copies the plots.

`make test` compares the committed figure table with the report of its own sign-off run (`make agree`). The worst peak error, supply current, readout gain, linearity and droop at tt, 27 C, and the three error sigmas of the mismatch run, must each agree within 2 %. A datasheet that a design change has left behind therefore fails CI until `make datasheet` is run again and its output committed.

The committed datasheet comes from `make datasheet` on eight cores on 2026-12-24 (CACE run RUN_2026-12-24_00-26-37, 8 min 50 s for the make target), on the extracted netlist of the layout whose whole `signoff run` of 2026-12-23 it agrees with to every printed digit. For the layout before the common-centroid arrays, a run on two cores (RUN_2026-12-23_12-03-03) and one on eight cores (RUN_2026-12-23_11-45-07) gave the same pulse-train figures to every printed digit and error sigmas within 1e-6 of them, while its droops differed by up to 0.010 V/s (0.104 against 0.114 V/s for the 0.5 V hold at ff, 27 C). A droop below a few hundredths of a volt per second is therefore at the bench's numerical resolution.

## 7 Repository

The table below gives the folders.

| Folder | Content |
|---|---|
| bin/ | the `golden` command |
| golden/ | the tool's Tcl sources, its ngspice decks (`decks/`) and the datasheet's CACE script (`cace/`) |
| profiles/ | channel profiles and the drawn sizes of each channel |
| xschem/ | the channel drawing, the filled schematic and symbol, the testbench drawings and `xschemrc` |
| layout/ | Magic Tcl layout generator and its device list, the matched groups and their rule script, the coupling and supply checks, and the floorplan's picture script |
| benches/ | sign-off decks (netlisted from the testbench drawings) and the edge bench |
| invariants/ | the isolating benches of the budget terms, their resolution and the listed misses |
| notes/ | derivation notes and their sympy checks |
| signoff/ | configuration, locked limits copy, pending list |
| tests/ | tcltest suites, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |
| docs/ | sizing note, its study scripts (`docs/sizing/`, run outside CI), review table, the pictures of the schematic and the floorplan, and the datasheet (`docs/datasheet/`) |
