.. ============================================================================
..  design_review.rst      review findings of the LNA and their cover
.. ============================================================================

=============
Design review
=============

fanlnasizer builds an inductorless 3 to 5 GHz low-noise amplifier on IHP
SG13G2 that runs from 1.2 V and drives a 150 fF mixer input. A complementary
inverter with resistive feedback sets the 50 ohm match, and a feed-forward
path cancels its channel noise at a summing node, which an output
transimpedance stage holds near virtual ground while it drives the load
(Low-Power Self-Forward-Body-Bias UWB CMOS LNA, section 2.3.3). Every NMOS
sits in its own isolated p-well and every PMOS in its own n-well, and a
resistive divider in each stage forward-biases both bodies by about 0.35 V
(the same thesis, section 4.2.3). The bias is defined by a reference current,
the low-gain step switches a resistor across the feedback of the output
stage, and a serial register drives the EN, PD and GAIN pins (the
architecture, sections 1.4 to 1.6).

The unit cell sfbb_inv, the device tables, the divider solution and the
LNA schematic and its five stage cells are built so far. The cell contains sg13_lv_nmos in its
own isolbox with body BN, sg13_lv_pmos in its own n-well with body BP, the
rppd divider RT, RM and RB, a cap_cmim bypass of about 1 pF on each body, and
a closed P+ guard ring tied to VSS around the isolbox and the n-well. RM is
opened in the middle by a CMOS transmission gate driven by PD and PDB, so in
power-down RT returns BP to VDD and RB returns BN to VSS. ``fanlnasizer cell``
writes the netlist and the placement from specs/sfbb_inv.spec, and
layout/place.py draws the layout. signoff runs the PDK's KLayout DRC, the
Magic and netgen LVS and the extraction on the cell, with the testbench
inv_dc, which holds each body junction current to 1 uA and, with PD asserted,
every junction forward bias below 50 mV, at all seven corners on the
extracted netlist. A project step in CI also runs the PDK's KLayout LVS
(run_lvs.py) on the same GDS. The LNA exists as a schematic written from a
sizing file that ``fanlnasizer solve`` writes (Sizing studies of the LNA,
schematic), with its sp, noise, dc and ip3 testbenches, and as a budgeted
schematic that adds the layout budget and the cap_cmim bottom plates, on
which the sizing is made. Its stage cells are drawn from the
netlist and pass DRC, both LVS and the ring checks (Stage cells of the LNA,
layout). The assembly of the LNA, the register and the ctrl and model
testbenches are not built yet.


1 Findings of the first review
==============================

The steps that follow the cell are, in the build order of the architecture,
section 10:

1. tables and divider solution (built)
2. first sizing study on the schematic
3. whole layout with extraction and the sign-off rows
4. mismatch
5. rule and ring checks with the layout faults
6. register and co-simulation
7. hand-over views and datasheet

The table below lists the thirteen findings of the design review of the
architecture, section 1, with the fix taken in the plan and the testbench or
run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A self-biased chain at a fixed 1.2 V draws 2.2 times its typical
       current at ff_hot and 0.36 times at ss_cold, where the gain falls to
       about 3 dB.
     - high
     - Current-defined bias, either a regulated rail from a replica and a
       constant-gm reference or a current source for each stage rail.
       Budgets are held at ss_cold and ff_hot. DR16 reopens the current
       budget.
     - The tables step and ``fanlnasizer report`` give the spread of the
       unit on a fixed 1.2 V rail (5.4 in current and 2.3 in gm from
       ss_cold to ff_hot) and the rail that each unit current needs at
       every corner (tests/report.test). The second study compared rail
       sources, a regulated rail and split gates; split gates were chosen,
       and rows idd, gain and s11 are met at seven corners on the
       schematic (Sizing studies of the LNA, sections 3 and 6). They stay
       pending until the layout is extracted.
   * - DR2
     - Power-down opened the divider at the top of RT, so BP fell toward VSS
       and every PMOS source was forward-biased by about 0.7 V (0.6 to 8 uA
       a stage).
     - high
     - RM is opened by a transmission gate, so RT and RB return both wells
       to zero bias.
     - The divider part by the power-down row of inv_dc on sfbb_inv, and
       by row vj_pd of the dc testbench of the LNA schematic, both of which
       open RM and not RT. Row ipd_static runs on the schematic and is met
       (0.52 uA at ff_hot, with a footer stack under the stage NMOS); row
       ipd (register and co-simulation) is not built yet.
   * - DR3
     - The C path was the largest noise source, its noise scaled by
       (gmC2/gmL)^2, and NF was 6.8 to 9 dB at tt against an estimate of
       3.4 dB.
     - high
     - The gain is placed in C1 with a small C2. The solver sums every noise
       term with the phase of the C path at 5 GHz and picks the C path form
       by NF. DR17 moves that choice to the worst corner.
     - Row nf runs at seven corners on the schematic and is missed
       (9.33 dB at ss_hot on the plain schematic and 9.91 dB on the
       budgeted one for the resized design, 7.95 dB for the second study's
       design before the budget, Sizing studies of the LNA, sections 4
       and 7).
       ``fanlnasizer probe`` splits F - 1 by device in simulation and
       ``fanlnasizer solve`` from the tables; they agree within 0.08, and
       the C path gives 0.8 of F - 1 at ss_hot against 3.0 from B.
   * - DR4
     - B and C2 added about 220 fF to the output node (365 to 388 fF), so
       the gain at tt fell to 13.6, 11 and 8.8 dB at 3, 4 and 5 GHz.
     - high
     - Transimpedance stage D drives the load, and B and C2 sum as currents
       into S.
     - Row gain runs at seven corners on the schematic and is met (15.9
       to 20.1 dB on the plain schematic, 14.3 to 19.1 dB on the budgeted
       one). The project row peaking holds the gain over 0.1 to 20 GHz to
       1 dB above the band; it is met on the plain schematic (0.36 to
       0.98 dB) and missed on the budgeted one (1.36 dB at ss_hot).
   * - DR5
     - The no_guard_ring fault could not fail LU.b, because the PDK's deck
       counts the BN tap inside each isolbox as a substrate tie.
     - high
     - A project check that every isolbox and PMOS well is enclosed by a
       closed P+ ring outside nBuLay, tied to VSS, and a project LU.b that
       counts only ties outside nBuLay. The fault names the ring check.
     - ``make check-rings`` (layout/check_layout.py) runs the ring, isolbox
       tie and LU.b checks on the GDS of every drawn cell, and all eight
       pass, lna_decap as a passive cell (Assembly of the LNA around the
       RF core, layout, section 6). The fault no_guard_ring, which breaks
       the ring bar under the core's NMOS row, fails it with "guard ring
       open", and untied_isolbox, which neither LVS sees, with "isolbox
       ring not tied to VDD"; the whole signoff run on 17258c4 counts both
       as caught. An isolbox that shares one hole of a ladder with a
       neighbour still passes.
   * - DR6
     - The plan had no KLayout LVS, which the requirements ask for, and the
       PDK's KLayout deck extracts each isolbox as a device that Magic does
       not have.
     - medium
     - run_lvs.py on the same GDS against a second schematic netlist with one
       isolbox for each NMOS tile.
     - The KLayout LVS step in CI (layout/lvs_klayout.sh), which matches
       sfbb_inv against sch/sfbb_inv_klayout.spice, and tests/klayout_lvs.test,
       in which a half-width NMOS or a missing isolbox does not match. The
       PDK's deck leaves the nBuLay terminal of the isolbox on a net of its
       own, so neither LVS checks the tie of the isolbox ring to VDD. The lna
       cell joins the step with the whole layout.
   * - DR7
     - sign_flip either gave a negative width, which crashed the solver and
       counts as no catch, or moved NF by only 0.07 dB.
     - medium
     - Signed path gains, the C path polarity chosen from them and a
       negative width treated as an error, so a flipped sign adds the noise
       of A (NF about 17 dB).
     - The solver derives the polarity of the C path from signed gains and
       draws C1 straight into S when the sign is negative. The fault
       sign_flip stays pending while row nf is missed (DR21); the fault
       sign_flip_rise on the same patch is caught (NF at tt from 6.05 to
       14.6 dB).
   * - DR8
     - Halving MNA and MPA alone kept S11 below -10 dB at tt, because CgdB
       through the lagging output of B adds about 6 mS of input conductance.
     - medium
     - half_width halves every device gated by X, and S11 is solved from
       the full input admittance.
     - The fault half_width cuts stage A to about half (3.25 to 1.75
       units); with split gates its current falls with it, and signoff
       catches it on the schematic item s11/schematic (-7.6 to -9.7 dB).
   * - DR9
     - RIN = (RF + RY)/(1 + gmA RY) is never below 1/gmA, so a match model
       without the feedback of B could not give the 41 ohm of the match
       bound.
     - medium
     - S11 from the full small-signal admittance at ss_cold, then from
       simulation.
     - Row s11 runs at seven corners on the schematic and is met (-11.62
       dB at ss_hot). ``fanlnasizer solve`` takes S11 from the full nodal
       admittance and predicts it within 0.21 dB at every corner, and
       ``fanlnasizer probe`` splits the admittance at X by part.
   * - DR10
     - S11 had 0.5 dB of margin at ss_cold before parasitics and reached
       -9.3 dB with a 40 fF CIN bottom plate and 30 fF of routing.
     - medium
     - S11 is budgeted at ss_cold with CIN, its bottom plate, routing and
       the switch, and the gain-step switch is moved from X to stage D.
     - Not built yet. Row s11 on the extracted netlist, whole layout with
       extraction.
   * - DR11
     - Bypasses sized for microsecond time constants needed 8 to 80 pF a
       node (2.7 times the area stretch), and the ctrl testbench needed
       20 us (30 minutes of CI).
     - medium
     - About 1 pF a body, sized for noise at 3 GHz (time constant near
       25 ns). The ctrl testbench is held to 1 us with the tone switched on
       after settling.
     - sfbb_inv carries 1 pF on BN and BP. The area row (whole layout) and
       the ctrl testbench time (register and co-simulation) are not built
       yet.
   * - DR12
     - The low-gain window of 4 to 10 dB is narrower than the 7.2 dB gm
       spread from ss_cold to ff_hot, and switching RF moved the gain by
       only about 3 dB.
     - medium
     - The step is the ratio RD/(RD || RG) of stage D.
     - Row gain_low is met at seven corners on the schematic (5.1 to
       8.9 dB). ``fanlnasizer step`` measures the loop gain of D (below 1
       over most of the band), the switch's on-resistance and the step,
       and a hand model from the operating point gives the step within
       0.45 dB. Row step_low comes with the register and co-simulation.
   * - DR13
     - The CI budget left out the 1.0 V rows, the 40 mismatch samples and
       the rebuild of every fault.
     - medium
     - Each is timed on the first extracted run, and the testbenches are
       shortened if the sum exceeds 60 minutes on 2 cores.
     - The CI time of every landing. The first extracted run of the LNA,
       with the whole layout, sets the budget.


2 Cases of the second review
============================

A second review of the plan found four cases by reading the plan and the
specification. They are entered below as DR14 to DR17, in the order in
which they were raised. Each concerns a part that is not built yet, so what is done
is a rule that the part must follow, and the case stands on the pending list
until that part exists. The arithmetic of section 2.1 is worked from the
plan's figures and the PDK's rppd model card, not simulated.

The table below gives each case and its outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 50

   * - id
     - case
     - holds for the plan
     - rule and state
   * - DR14
     - No testbench enters standby (EN = 0, PD = 0) or EN = 1 with PD = 1,
       so a dead EN, or a PD that does not override EN, passes every row.
     - holds
     - The dc testbench prints ipd_ua as the larger of its values with
       EN = 0 and EN = 1 while PD = 1, and the ctrl testbench writes 0x03
       after the reset value 0x02 before it reads ipd_ua. A project row holds
       the standby current. The dc testbench (benches/lna_dc.tcl) does so now,
       and the project row standby holds the standby current; tests/lna_dc.test
       picks the larger reading in both orders. The ctrl testbench is not
       built yet.
   * - DR15
     - One gain_low_db figure cannot hold both limits of 4 to 10 dB over
       the band.
     - holds
     - gain_low_db is the in-band gain farthest from the middle of the
       row's limits (7 dB), the middle being taken from the limits. Its test
       breaches each end. The sp testbench does so now, with the middle
       written from the limits, and tests/benches.test breaches each end.
   * - DR16
     - A constant-gm reference in strong inversion sets the current as
       1/(mobility R^2), so a 6 mA design at tt breaks the 8 mA row hot.
     - holds (4.4 to 4.5 mA at tt, not 4.5 to 5 mA)
     - The current is budgeted from the reference's own law at every
       corner, and the temperature slope of the reference, between constant
       gm and constant current, is a design variable solved with gain, S11
       and NF at both temperature ends. The first schematic confirms the
       case: with a constant-gm reference the chain draws 4.16 mA at tt and
       7.35 mA at ff_hot. The chosen design sums a constant-gm core and a
       VGS/R core, whose output fingers set the slope (1.11 times the tt
       current at ff_hot), and attempt 1 of the second study moves it.
   * - DR17
     - Every noise term scales with device temperature (T/290), so a C path
       chosen by NF at ss_cold is chosen at the quietest corner.
     - holds
     - Every noise term of the solver is scaled by T/290, the C path is
       chosen by its worst NF over the seven corners, and RF, gmB and the C
       path current are split again until 4.5 dB closes at ss_hot. The
       noise testbench runs at the temperature of each corner, and the
       schematic's worst NF falls at ss_hot (9.33 dB in the resized
       design on the plain schematic). The solver scales every noise term with the corner's
       temperature and judges NF by its worst corner.


2.1 Arithmetic
--------------

**DR14.** The dc testbench of the plan runs the enabled and the powered-down
states, and the ctrl testbench reads two gain steps and power-down after a
write sequence that the plan does not fix, starting from the reset value
0x02 (EN = 0, PD = 1). If EN is left unconnected inside the cell and PD alone
gates the bias, both states behave and every row passes, while standby draws
the full current of about 6 mA. If EN alone gates the reference and the rail
and PD only opens the dividers, power-down entered from 0x02 stays below
1 uA, while 0x03 draws the full current. Neither fault reaches a row of the
plan. In standby only the body dividers and leakage draw current, so the
limit of the standby row is set from the divider solution.

**DR15.** A low step of 11, 9.5 and 8 dB at 3, 4 and 5 GHz prints 8 dB as the
lowest in-band gain, which passes both limits although 3 GHz is 1 dB over.
Printing the highest gain hides a breach of the lower limit in the same way.
Because the window is symmetric about 7 dB, a gain breaches it exactly when
it lies more than 3 dB from 7 dB. The band point farthest from 7 dB therefore
breaches whenever any point does, and its signed value fails the right limit
(11 dB in the example). The test cases are this example, its mirror (9, 6
and 3.5 dB, printed as 3.5 dB) and a band inside the window. Row step_low
reads 4 GHz only, as its row defines, and is left as it is.

**DR16.** Stage B runs at 26 mS for 2 mA, which is 6.5 per volt for each
device and puts it in strong inversion, and a reference that holds the gm of
such devices follows the same law. Mobility falls by about a third from 27 C
to 125 C (T^-1.5 gives 0.65), so the current rises by 1.50 to 1.53 times. The
rppd model card gives a temperature coefficient of 170 ppm/K, which raises R
by 2 percent at 125 C and lowers the current by 4 percent. A 6 mA design at
tt then draws 8.6 to 8.8 mA at tt_hot (9.0 to 9.2 mA without the resistor's
slope). At ff_hot the bcs sheet resistance of rppd is 234 ohm against 260 ohm
(0.9), so 1/R^2 adds 23 percent rather than the 10 percent of the budget, and
the chain draws 10.7 to 10.9 mA. Holding 8 mA at ff_hot needs 4.4 to 4.5 mA
at tt. The 5 mA end of the case's 4.5 to 5 mA is reached only toward the
weak-inversion law (current proportional to T/R), which gives 7.8 mA at
tt_hot (8.0 mA without the resistor's slope, as the case gives) and needs 5.5
mA at tt. Either way the tt current lies at or below the 4.7 to 5.6 mA at
which the probes reached 14 dB, and both bias alternatives use this
reference.

**DR17.** With RS = 50 ohm, RF = 300 ohm, gmB = 26 mS and gamma = 1, the first
three terms give F - 1 = 0.167 + 1.047 = 1.214, or 3.45 dB at 290 K. Scaled
by 398/290 (1.372) they give 1.666, or 4.26 dB, and since 4.5 dB is F = 2.818,
only 0.153 is left for the C path, stage D and the residual of A. Condition
(1) of the architecture, section 1.1, needs gmC2 gmC1/gmL = 26 mS/7 = 3.71 mS.
With 0.5 mA at the 13 mS/mA of B and gmC1/gmL = 3, gmC2 is 1.24 mS, gmC1
3.95 mS and gmL 1.32 mS, and the signal transconductance into S is
gmB/(1 + RS/RF) = 22.3 mS. The C path then adds 0.24 at 290 K and 0.33 at
398 K, which brings NF to 4.76 dB before D and A. At ss_hot the wcs passives
set gm to 0.91 of typical under a constant-gm reference and RF to 330 ohm, so
the first three terms alone reach 4.39 dB. The same terms give 3.06 dB at
ss_cold, which is the quietest corner while gm is held. Note that DR16 and
DR17 pull against each other: at 13 mS/mA a 4.4 mA design leaves gmB near
19 mS and the first three terms at 5.0 dB at 398 K, so the lower current
needs a higher gm/ID in B and the two must be solved together.


3 Cases of the third review
===========================

After the first sizing study a third review read the changed plan (the
architecture, section 1.7) and found the seven cases below. They are
numbered on from DR17, and each is covered by a run of the second sizing
study (Sizing studies of the LNA, schematic) or by a test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR18
     - No sizing of the inverter topology within 8 mA meets S11 of -10 dB
       with NF of 4.5 dB, even at tt, because gmB over the capacitance of B
       at X is too low.
     - high
     - The rows are weighed in order: S11, gain, current, IIP3 and body
       current first at every corner, then the least NF, with three
       recorded attempts and the floor from the tables.
     - The resized design meets every row but NF at every corner on the
       plain schematic, and every binding row but NF on the budgeted one.
       Five attempts at NF are recorded (section 4 of the study), and the
       floor from the tables at RF of 250 ohm with B's present ratio is
       5.0 dB at ss_hot from B and RF alone with the whole capacitance at
       X that S11 allows (section 5); DR29 keeps the floor open. Row nf
       stays pending at 9.33 dB (plain) and 9.91 dB (budgeted).
   * - DR19
     - The stage current sources ran in their linear region, so the trip
       voltages set the current.
     - high
     - A source counts only while saturated at every corner; the dc
       testbench prints the smallest source margin.
     - The dc testbench prints src_margin_mv, cross-checked against a
       separate operating point within 0.001 mV (tests/lna_dc.test), and
       the project row src_margin holds it above 0. The first design gives
       -167.7 to -352.2 mV, the resized design 192.4 to 286.2 mV.
   * - DR20
     - A constant-gm budget at tt breaks 8 mA at ff_hot.
     - high
     - The tt budget follows from the reference's law at ff_hot.
     - The summed reference (constant-gm and VGS/R cores) draws 1.11 times
       the tt current at ff_hot; the solver holds idd 0.3 mA inside the
       row at every corner (7.72 mA at ff_hot in the resized design). A
       law that spends more current hot is attempt 1 of the study.
   * - DR21
     - While NF is unmet, sign_flip cannot turn row nf from pass to fail.
     - high
     - sign_flip stays pending; sign_flip_rise, a project check on the
       same patch, requires NF at tt to rise by 3 dB or more.
     - ``fanlnasizer nfrise`` (make check-nf-rise) against
       specs/nf_reference.txt, with cases just past 3 dB on each side and
       missing or garbled reports (tests/nfrise.test). The whole sign-off
       catches sign_flip_rise.
   * - DR22
     - With stage current sources, halving the input devices keeps their
       current, so S11 can improve and half_width passes.
     - medium
     - The faulted S11 is measured on each bias scheme.
     - With rail sources and the regulated rail the faulted S11 is -5.6 and
       -5.2 dB on schematics that already miss S11; with split gates the
       PMOS source halves with the stage, and the fault is caught at every
       corner (section 3 of the study).
   * - DR23
     - A transmission gate at the trip voltage has kilohms of on-resistance
       at ss_cold, and widening it loads S.
     - medium
     - RG coupled through cap_cmim on both sides to an NMOS switch held at
       VSS, its plates counted at S.
     - The netlist writer draws that switch (tests/lna.test, gain-switch),
       and both steps are measured at every corner with the switch at its
       final size. In the resized design a 5 um switch with 30 ohm of RG
       and 1.5 pF on each side holds the low step at 4.3 to 9.1 dB and its
       S11 at -10.5 dB or better on the budgeted schematic, with the plates
       of both capacitors counted; the on-resistance of the second study's
       switch, 116 to 166 ohm, rises hot, which shrinks the step where the
       high gain is lowest.
   * - DR24
     - Rows closed on a schematic without the final switch and wiring move
       afterwards.
     - medium
     - The schematic keeps S11 1.5 dB inside its limit and carries the
       switch at its final size.
     - The margin of 1.5 dB for the wiring gave way to the budgeted
       schematic of DR25, on which the solver holds S11 0.3 dB inside its
       limit with the switch and the wiring in place (-10.87 dB at ss_hot
       in the resized design). The NF attempts are to be run again on the
       extracted netlist once the layout exists.


4 Cases of the fourth review
============================

Magic's extraction of the stage cells and runs of the chosen schematic
with its parasitics added led to a fourth review of the plan (the
architecture, sections 1.7, 5.1 to 5.3, 6.2 and 10). It found the five
cases below, numbered on from DR24. Each is covered by a step of the tool,
a test or a run named in the last column, or stands on the pending list
until the step that covers it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR25
     - Budgets set net by net do not add up: with X 35, RFIN 25, Y 40,
       Z 40, S 50 and RFOUT 30 fF added together at ss_hot the gain fell
       to 13.93 dB, the low step to 3.84 dB, its S11 to -9.41 dB, and the
       peaking rose to 1.61 dB.
     - high
     - The budgets are held together on a budgeted schematic, in both gain
       steps and with peaking, and the design is resized on it before
       layout.
     - specs/lna.spec holds the budget, ``fanlnasizer netlist -budget 1``
       writes sch/lna_budgeted.spice, the solver holds the budgeted and the
       plain schematic at once, and ``make budgeted`` (in CI) prints every
       row on the budgeted schematic at every corner. The resized design
       holds s11, gain, idd, iip3, ibody, gain_low, s11_low and src_margin
       there; peaking (1.36 dB at ss_hot) and NF stand pending. Only inner
       nets of 10 to 15 fF hold the gain there together with the plain
       schematic's peaking (Sizing studies of the LNA, section 7).
       ``make parasitics`` holds Magic's extraction of the whole lna cell
       to the budget and fails: S, Y, Z and RFOUT carry 120.6, 90.6, 74.1
       and 58.3 fF in the stage cells' layout, where gain (8.50 dB),
       gain_low, s11_low and peaking (4.29 dB) missed at ss_hot. Built
       around the RF core, lna carries S 49.4, Y 29.3, Z 28.2 and RFOUT
       27.3 fF, gain_low and s11_low are met after extraction, and gain
       (13.17 dB) and peaking (1.80 dB) stand pending with three attempts
       (Assembly of the LNA around the RF core, layout, sections 7 and 8).
   * - DR26
     - CIN's bottom plate is not in the kit's cap_cmim model, so the
       schematic never sees it: 69 fF for 10 pF by the kit's Metal5
       values.
     - high
     - The solver computes the plate from the kit's Metal5 values for the
       CIN it chooses and adds it at RFIN with the feed wire.
     - ``::fan::kit::cmim_plate`` reads the kit's Magic extraction rules
       and the PCell's Metal5 surround. The plate of every cap_cmim on a
       signal net is in the solver and in the budgeted schematic, and
       CIN is in the search, held below 10 ohm at 3 GHz at every corner.
       tests/budget.test holds the plate of 10 pF against the hand figure
       (68.93 fF), and the solver's S11 with the plates alone against a
       schematic run with the same capacitors at ss_hot within 0.3 dB.
       After extraction of the whole layout RFIN holds 55.2 fF against its
       budget of 63.3 fF and row s11 is met, -10.48 dB at ss_hot.
   * - DR27
     - klayout-pex's netlist holds an isolbox device for each NMOS tile,
       which signoff refuses as extracted; klayout-pex exits 0 even then;
       ``signoff extract`` runs no Magic on a configuration that names
       extracted; unlabelled internal nets keep the extractor's names.
     - high
     - The pex step removes the isolbox devices and reports them, decides
       the extractor before ``signoff run``, takes the fallback from a
       configuration without extracted, and every net that a testbench
       finds by name is labelled on metal.
     - The labels are built: every body, PG net and X, Y, Z and S of
       the stage cells is labelled on metal (tests/stages.test,
       labels-stage-cells), and the lna cell holds them flat. The pex step
       is not built yet, and own:pex:klayout_pex stands in signoff/pending
       until the extraction step.
   * - DR28
     - MOS decoupling between VDD and VSS stays biased in power-down and
       leaks about 220 nA a picofarad at ff_hot, so about 2 pF spends the
       margin of the power-down row.
     - medium
     - Every bypass and decoupling capacitor stays cap_cmim.
     - tests/lna.test (kit-devices, no-mos-decoupling): every capacitor of
       the netlist is cap_cmim and no transistor has its drain on its
       source with its gate elsewhere. The layout holds only cap_cmim, and
       row ipd_static is met after extraction, 0.52 uA at ff_hot. Row ipd
       comes with the register.
   * - DR29
     - The floor of NF over RF alone holds B's gamma and gm per femtofarad
       at the chosen PMOS-to-NMOS ratio; with B's signal gm from its NMOS
       the B and RF floor at RF of 250 ohm is 4.26 dB before the noise of
       the PMOS source.
     - medium
     - The floor is worked over RF and B's NMOS share of gm, with the
       source PMOS at its largest VDSAT and its noise counted.
     - Not built yet (the extraction step). Section 5 of the sizing study
       and the pending row of nf/schematic say what was shown, the floor
       at RF of 250 ohm with B's present ratio and the five attempts, and
       no longer that 4.5 dB is out of reach.


5 Cases of the fifth review
===========================

Magic's extraction of the first whole layout put S, Y, Z and RFOUT four to
nine times over their budgets and its resistance extraction halved the
supply current. The plan gained the RF core and the power wiring (the
architecture, sections 5.2, 5.4, 5.5, 9 and 10), and a fifth review found
the five cases below. DR32 and DR33 belong to the extraction with wire
resistance, which is not built yet; own:pex:wire_resistance stands in
signoff/pending for it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR30
     - A floorplan estimate of area and edge capacitance alone misses the
       sidewall to the lines beside a net: a 0.3 um Metal3 line of 100 um
       carries about 6 fF alone and 17.5 fF beside a VSS line at 0.21 um,
       and the pairs of signal nets in the band had no coupling budget.
     - high
     - The floorplan estimate adds the sidewall to each neighbour at its
       drawn space, the band lines stand about 2 um apart, and the pairs
       S:Y, S:Z, Y:Z and S:RFOUT enter the coupling table.
     - ``fanlnasizer floorplan`` (``make floorplan``) and its tests
       (tests/floorplan.test, with the calibration against Magic on test
       lines); the estimate of every net beside ``make parasitics`` on the
       whole lna (17258c4) and Y's estimate against its extracted figure,
       a ratio of 1.46, in Assembly of the LNA around the RF core,
       layout, section 7; the four pairs in specs/lna.spec and on the
       budgeted schematic (tests/budget.test, budgeted-band). The
       estimate shows every net over its budget, mostly from the
       transistors' own drain strips, and the extraction confirms it.
   * - DR31
     - The plates of CGS, CGO and the PMOS coupling capacitors follow the
       signal, and NGA and NGC had no wire budget, so ``make parasitics``
       never held them.
     - medium
     - NGA and NGC get wire budgets of their own, ``make parasitics``
       holds them, CGS and CGO are sized to the least that the low step
       allows, and the hold resistors sit beside MSWG in the core.
     - specs/lna.spec (NGA and NGC at 5 fF), tests/budget.test
       (entry-gate-nets, parasitics-gate-nets); CGS and CGO at 1.2 pF from
       the sweep of Sizing studies of the LNA, section 12; ``make
       parasitics`` on the whole lna (17258c4), which holds NGA at 16.83
       and NGC at 16.94 fF against 14.45 fF, and the removal of their
       wiring from the extraction, worth 0.25 and 0.32 dB of gain at
       ss_hot (Assembly of the LNA around the RF core, layout, sections 7
       and 8.1); rows gain_low and s11_low met after extraction.
   * - DR32
     - A netlist from klayout-pex in its capacitance mode holds no
       resistor, so a comparison of the supply current with and without
       wire resistance would read 0.0 percent and pass.
     - high
     - Wire resistance is a setting of the pex step for both extractors,
       and the current-path check fails when the wire resistors on VDD,
       VSSS, NFT and X number zero.
     - ``fanlnasizer resistance`` (``make resistance``) counts the wire
       resistors on VDD, VSSS, NFT and X and fails on a count of zero
       (tests/resistance.test, wire-counts-bare). Magic's rc extraction of
       66f6a9b held 1113, 559, 712 and 21 (Assembly of the LNA around the
       RF core, layout, section 9.1). The klayout-pex step is not built;
       own:pex:klayout_pex stands in signoff/pending.
   * - DR33
     - Wire resistance in CI at the measured slowdown of 3.4 times would
       take CI to 74 to 77 minutes.
     - medium
     - Wire resistance enters CI only when a whole ``.ci/run`` on two
       cores measures 50 minutes or less.
     - The timed ``.ci/run`` on two cores of a clean clone with lna
       extracted with wire resistance, against the same run without it
       (Assembly of the LNA around the RF core, layout, section 9.3);
       own:pex:wire_resistance stands in signoff/pending with both times.
   * - DR34
     - Every PMOS gate sits at PB from the bias cell, so a VDD drop in the
       core comes off VSG one for one, and a 5 mV bound on the NMOS side
       alone leaves the far PMOS sources free to lose 4.5 to 6.7 percent
       of their current.
     - medium
     - VDD runs on TopMetal1 over Metal5 along the upper edge of the core,
       reachable from both ends, with PB referenced to VDD at the core.
     - lna_core draws VDD on TopMetal1 over Metal5 with every PMOS source
       strap joined to it through via stacks on the width of the tile;
       lna feeds that rail at both ends from a TopMetal2 strap that holds
       the VDD pin (tests/assemble.test, lna-vdd-both-ends), and the
       mirror diode MDP that sets PB stands in the core with its source on
       the same rail. ``make resistance`` on 66f6a9b puts every PMOS
       source within 1.44 mV of MDP's against limits of 1.49 to 1.67 mV
       from each tile's gm/ID (Assembly of the LNA around the RF core,
       layout, sections 2.3 and 9.1; tests/resistance.test,
       drops-pmos-past).


6 What the reviews could not see
================================

The first review worked from short schematic-level ngspice runs on the PDK's
models with ideal body sources, and the second from the plan and the
specification alone. Neither read a layout or ran an extraction. The layout
parasitics at X, Y, Z, S and RFOUT, the LVS of the isolbox under Magic and
netgen, the junction currents of the real body wells and the d_cosim
testbench lay outside both. Each is left to the runs of the steps in
section 1, which must show it, and the figures of DR14 to DR17 stand
unsimulated until then.
