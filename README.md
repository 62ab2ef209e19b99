# fanlnasizer

fanlnasizer sizes, lays out and characterises an inductorless noise-cancelling low-noise amplifier for a 3 to 5 GHz short-range receiver on IHP SG13G2. The amplifier runs from 1.2 V and drives a 150 fF mixer input. Every stage is a complementary inverter whose NMOS sits in its own isolated p-well and whose PMOS sits in its own n-well, with both bodies forward biased by about 0.35 V from a resistor divider (self forward body bias). A resistive-feedback input stage sets the match, and a feed-forward path cancels its channel noise at a summing node that an output transimpedance stage holds near virtual ground.

The tool is a Tcl program run by tclsh. It writes the schematic netlists and a placement file from a parameter dictionary, a thin KLayout script turns the placement into GDS with the kit's PCells, and ngspice benches measure the result. Sign-off is done by `signoff`, described below.

## 1 State

The unit cell `sfbb_inv`, from which every stage will be tiled, is built through layout, extraction and sign-off, and its datasheet is "sfbb_inv, unit self-forward-body-biased inverter". The tool also writes device, junction, inverter, reference and split-stage tables at every corner and solves the body divider from them ("Device and stage tables, headroom and body divider").

The amplifier exists as a schematic (sch/lna.spice), written from specs/lna_sizes.spec, which `fanlnasizer solve` sizes from the tables and refines with ngspice runs. Every stage runs from VDD with split gates: its PMOS is the stage's current source, its gate held by a mirror of a summed constant-gm and VGS/R reference and coupled to the stage input by cap_cmim, and every stage NMOS returns to VSS through a footer stack that cuts the leakage in power-down. The sizing is made on a budgeted schematic (sch/lna_budgeted.spice), which adds the wiring capacitance of the layout budget in specs/lna.spec and the bottom plates of the cap_cmim to the same devices; LVS compares the plain one. The budget holds the couplings of the RF core's band (S:Y, S:Z, Y:Z and S:RFOUT) and the wiring of the gain-step nodes NGA and NGC, and the gain-step capacitors are at 1.2 pF, the least that the low step allows. On the budgeted schematic the design meets S11, supply current, IIP3, body current, the source margin and both rows of the low-gain step at every corner, and misses gain (13.98 dB at ss_hot), peaking (1.47 dB at ss_hot) and NF (9.96 dB at ss_hot); on the plain schematic it meets every row but NF (9.33 dB at ss_hot), as the report "Sizing studies of the LNA, schematic" gives. `make parasitics` holds an extracted layout to the budget. The mismatch spread of 400 samples and the sensitivity of NF to each device are in "Mismatch spread and sensitivity of the LNA". The layout is lna built around the RF core lna_core, which holds every device with a drain or gate on a signal node with its own rails and footer, with a periphery of DC cells under it (the body dividers of two stages each, the decoupling of VSSS and the bias with the control logic), joined to the core only through DC nets over a channel of Metal4 tracks. `fanlnasizer netlist` cuts the cells from the LNA's netlist and `fanlnasizer place` draws and assembles them. Every cell passes the kit's DRC, both LVS and the project's guard-ring, isolbox and wide-line checks ("Assembly of the LNA around the RF core, layout"). Every row is judged on Magic's extraction of lna with capacitance only and with VDD and VSS ideal at the pins of lna: S11, supply current, IIP3, body current, both low-step rows, power-down, standby, junction, source-margin and power-down hold rows are met, and gain (13.13 dB at ss_hot), peaking (1.81 dB at ss_hot) and NF (10.04 dB at ss_hot) miss, because the inner nets S, Y, Z and RFOUT carry two to three times their layout budget, mostly in the transistors' own drain strips. In power-down a switch ties the core rail VSSS to VDD, so every node of the core rests at a rail. `make resistance` extracts lna with wire resistance and holds its current paths; the supply current is 3.5 percent low with wire resistance and three NMOS tiles lie up to 0.9 mV past the 5 mV bound, so the sign-off in CI stays on the extraction without it. The control register and its testbench are not built yet. Every item that is not met stands in `signoff/pending` with its reason.

The cell is described below.

| part | devices | note |
|---|---|---|
| inverter | sg13_lv_nmos 10 um, sg13_lv_pmos 20 um, L = 0.13 um, 4 and 8 fingers | one dummy finger at each end of each tile |
| NMOS body BN | isolbox (nBuLay, n-well ring at VDD) | BN tap inside the p-well |
| PMOS body BP | n-well of its own | BP tap inside the well |
| body divider | rppd RT, RM, RB in 10 um segments, about 9.5 uA | 0.35 V on each junction at 1.2 V |
| power-down switch | CMOS transmission gate in the middle of RM | PD high opens it, so RT pulls BP to VDD and RB pulls BN to VSS |
| bypass | cap_cmim of about 1 pF on BN (to VSS) and BP (to VDD) | top plate on the body |
| guard ring | closed P+ Activ ring at VSS | around the isolbox and the n-well |

Its ports are IN, OUT, PD, PDB, VDD and VSS. BN and BP are labelled in the top cell for benches.

## 2 Requirements

The project runs on a Debian machine with tclsh 8.6, KLayout 0.30, ngspice 45 with OSDI, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `make` installs the Debian packages it uses when they are missing and stops with a message when a tool is not installed.

The project also needs `signoff`, its sign-off tool. It runs the kit's DRC, LVS with device sizes, parasitic extraction and every bench at every corner of the specification on the extracted netlist. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on the pending list, which is not a sign-off.

## 3 Use

Two commands do all set-up and work from a fresh clone:

    make          # build every cell, simulate it at tt, write the tables, solve the divider and size the LNA
    make test     # every test, the kit's KLayout LVS and the whole sign-off

The steps can also be run one by one:

    fanlnasizer/fanlnasizer cell -spec specs/sfbb_inv.spec     # sch/sfbb_inv*.spice, build/layout/sfbb_inv.place
    make layouts                                               # build/gds/*.gds of every drawn cell
    fanlnasizer/fanlnasizer tables                             # build/tables/<corner>/*.tbl, 84 ngspice runs
    fanlnasizer/fanlnasizer divider                            # VBS,N, VSB,P and junction currents at every corner
    fanlnasizer/fanlnasizer check specs/lna.spec               # design targets against signoff/lna.limits.toml
    fanlnasizer/fanlnasizer netlist                            # sch/lna.spice and its cells sch/lna_core.spice and sch/lna_*.spice from specs/lna_sizes.spec
    fanlnasizer/fanlnasizer netlist -budget 1                  # sch/lna_budgeted.spice, the same devices with the layout budget and plates
    fanlnasizer/fanlnasizer place                              # build/layout/lna_core.place, the periphery's lna_*.place, lna.place and sch/lna*_klayout.spice
    fanlnasizer/fanlnasizer benches                            # benches/lna_sp.sp, lna_noise.sp, lna_ip3.sp
    fanlnasizer/fanlnasizer solve                              # build/solve/lna_sizes.spec from the tables, at most 8 ngspice runs
    fanlnasizer/fanlnasizer corners                            # every LNA bench at every corner, schematic (-schematic FILE for another)
    make budgeted                                              # every bench at every corner on the budgeted schematic (in CI)
    make parasitics                                            # extracted lna against the layout budget (not in CI; fails while nets are over)
    make floorplan                                             # floorplan estimate of lna_core in both array orders (fails while a net is over)
    make parasitics-core                                       # Magic's extraction of lna_core alone against the budget (not in CI)
    make resistance                                            # current paths of lna extracted with wire resistance (not in CI; fails while a path is past its limit)
    tclsh benches/pd_sweep.tcl NETLIST                         # powered-down supply current from 0.90 to 1.32 V at ss_cold and ff_hot (not in CI)
    signoff run signoff/lna_rc.toml                            # the whole sign-off with lna extracted with wire resistance (not in CI)
    fanlnasizer/fanlnasizer probe                              # admittance at X by part and noise by device
    make check-nf-rise                                         # NF at tt against specs/nf_reference.txt
    make study                                                 # the study attempts at every corner (not in CI)
    make step                                                  # loop gain of D, switch resistance and gain step (not in CI)
    make mc400                                                 # 400 mismatch samples at tt, doc/mismatch.rst (not in CI)
    make lvs-klayout                                           # the kit's run_lvs.py on every drawn cell
    make check-rings                                           # guard rings, isolbox ties and LU.b of every drawn cell
    make check-wide                                            # the kit's wide-line spacing rules and LU.b of every drawn cell
    make layout-images                                         # doc/lna_core.png and doc/lna_floorplan.png (not in CI)
    make crossings                                             # dc and sp benches at corner crossings (not in CI)
    tclsh benches/crossings.tcl lna NETLIST                    # the same on another netlist, such as an extraction
    signoff run signoff/lna.toml                               # the whole sign-off

The tables step runs its ngspice jobs in parallel, at most one a core, each with one solver thread in its own folder. `fanlnasizer/fanlnasizer help` lists every step and its options. The chosen sizing is committed as specs/lna_sizes.spec, copied from build/solve/lna_sizes.spec after `fanlnasizer solve`, and `make nf-reference` writes the NF reference of the design that it gives.

`.ci/run` installs what it needs, calls `make test`, prints `signoff/pending` and ends with the tally of passed and failed tests.

## 4 Repository

The folders are listed below.

| folder | content |
|---|---|
| fanlnasizer/ | the Tcl tool, one file a step |
| specs/ | parameter dictionaries |
| sch/ | schematic netlists written by the tool (committed with their generator) |
| benches/ | ngspice benches |
| layout/ | the KLayout placement, picture and layout-check scripts and the KLayout LVS script |
| signoff/ | lna.toml, the locked specification and the pending list |
| tests/ | tests, with tests/cases/ (inputs written here), tests/fixtures/ and tests/faults/ |
| doc/ | the design review table and the reports |
| build/ | everything built, never committed |
