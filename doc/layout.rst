.. ==========================================================================
..  layout.rst      the LNA built around its RF core, layout datasheet
.. ==========================================================================

==============================================
Assembly of the LNA around the RF core, layout
==============================================

1 Cells
=======

The lna cell is drawn as the RF core in its middle and a periphery of DC
cells under it. ``fanlnasizer netlist`` cuts every cell from the LNA's
netlist (sch/lna_*.spice), ``fanlnasizer place`` draws each one into a
placement file (build/layout/lna_*.place) and then places them with their
wiring in build/layout/lna.place, and layout/place.py turns every
placement into GDS with the kit's PCells. Every device of a cell netlist
is one PCell, so the layout holds exactly the schematic's devices. The
cells and their ports are listed below.

===========  ==============================================  =======================================
Cell         Content                                         Ports
===========  ==============================================  =======================================
lna_core     stages A, B, C1, L, C2 and D with their         RFIN RFOUT GAIN VDD VSS, BNA to BND,
             dummies, RF, RD, the gain step (CGS, RG,        BPA to BPD, ENI PB VSSS
             MSWG, CGO and the holds), CIN, the six PMOS
             coupling capacitors, the PMOS gate bias pairs,
             the footer MFT1, MFT2 and the stage mirror's
             diode MDP (77 devices)
lna_body_ab  body dividers of A and B: RT, RM with its       PD VDD VSS BNA BNB BPA BPB PDB
             transmission gate, RB, and both bypasses
lna_body_cl  the same for C1 and L                           PD VDD VSS BNC1 BNL BPC1 BPL PDB
lna_body_cd  the same for C2 and D                           PD VDD VSS BNC2 BND BPC2 BPD PDB
lna_decap    the four capacitors of 5 pF on VSSS             VSS VSSS
lna_bias     control logic, constant-gm and VGS/R cores,     EN PD VDD VSS ENI PB PDB VSSS
             their sum, the sink into PB, CPB and MHOLD
===========  ==============================================  =======================================

The partition follows the signal. Every device with a drain or gate on
X, Y, Z, S or RFOUT and every capacitor with a plate on one of them is in
the core, with the stage mirror's diode (section 2.3), so the periphery
reaches the core only through DC nets: the
supplies, PB, ENI, GAIN and the bodies. The placer refuses a periphery
cell that shares any other net with the core and names the cell and the
net (tests/assemble.test, lna-signal-net). A C path of one inversion,
which the fault sign_flip builds, leaves L and C2 and their dividers out
of the same cells.

2 RF core
=========

2.1 Floorplan
-------------

The NMOS tiles, each in its own isolbox, form the lower row and the PMOS,
each in its own n-well, the upper row. The columns run in signal order
from the A and B array through C1, L and C2 to D. Between the rows a band
carries three Metal3 lines: a VSS shield over the guard ring's middle bar,
S 1.05 um above it, and 2.12 um above S a second line that holds Y, Z and
RFOUT one after another. X runs on Metal3 over the gate straps of the
array inside the isolboxes, below the ring bar and the shield, and turns up
the X bus at the core's left edge. Every drain leaves its tile on one
Metal2 line from the strap that crosses all of its drain strips. RF stands
in the band left of the first column and RD right of the last.

Above the PMOS row lie the VDD rail and a channel of Metal3 tracks, and
above the channel a row with the gate bias pairs of the six PMOS and the
coupling capacitors of C1, L, C2 and D. CIN, CCA and CCB stand in a block
left of the X bus with RFIN on Metal5 at its left edge, and the gain step
stands in a block right of the rows: CGS first, where S ends, then RG, the
hold resistors and MSWG, then CGO, at whose strap RFOUT is a pin. The
figure below is drawn from build/gds/lna_core.gds by ``make
layout-images`` (layout/image.py).

.. image:: lna_core.png
   :width: 95%

The DC ports leave the core at two edges. The bodies BNA to BND, ENI,
GAIN and VSSS run on Metal4 down to the lower edge, and the PMOS bodies and
PB run on their Metal3 tracks out to the right edge. The placer refuses two
exits closer than 1 um. RFIN stays on Metal5 at the left edge and RFOUT
at CGO's strap.

The array order is chosen by the floorplan estimate of ``fanlnasizer
floorplan`` (``make floorplan``, build/floorplan/lna_core.txt). It takes
every line of a signal net from the placer with its layer, width, length
and the lines beside it, and sums area, edge and sidewall capacitance from
the kit's typical Magic values with Magic's own rules for the sidewall
and the shielded fringe (tests/floorplan.test, calibrated within 1.8
percent against Magic on test lines). The two orders give the figures
below.

=====  ==========  ==========  ================================
Order  S line, um  Y line, um  Room under S and Y budgets, fF
=====  ==========  ==========  ================================
BAAB   97.8        49.0        -10.75
ABBA   85.5        49.0        -10.10
=====  ==========  ==========  ================================

ABBA is drawn. Stage A is split into tiles of 8 and 7 fingers, so with A
at the ends of the array its width-weighted centroid stands 1.28 um from
B's, against 0.27 um in B A A B (tests/core.test, kept as a listed miss).
The estimate already put Y, Z, S and RFOUT over their budgets before the
core was drawn. The drain strips of the transistors alone, Metal1 at
0.35 um from a source strip on each side as the kit's PCell draws them,
give S and RFOUT 11.0 fF, Y 12.0 fF and Z 5.2 fF.

2.2 Power wiring
----------------

The sources of a tile are joined by a rail on Metal1, Metal2 and Metal3
under the tile, with a via stack from Metal1 to Metal3 every 0.48 um along
it. A
Metal3 strap as wide as the tile leads each NMOS rail down into the VSSS
rail (3 um on Metal2 and Metal3, with Via2 arrays) and each PMOS rail up
into the VDD rail (3 um on Metal5 and TopMetal1), which it meets through
via stacks on the tile's width. The footer stands under the VSSS rail as
two tiles of 80 fingers stacked, MFT1 with its drains under the rail and
MFT2 with its sources on the VSS rail, and NFT is a Metal2 plate from
MFT2's drain strap to MFT1's source rail, with a via on every strip. The
footer is 41 um wide against the 104 um of the NMOS row, centred under it.
The isolbox rings are tied to VDD by a Metal2 line under the NMOS row and
a Metal5 spine at its right end.

2.3 Stage mirror and the hold of VSSS
-------------------------------------

The stage PMOS take their gates from PB, which the diode MDP sets against
VDD at its own source. MDP therefore stands in the core, right of the
PMOS row at the row's height, in an n-well of its own with a guard ring
tied down to the VSS rail on Metal4. Its source is strapped into the VDD
rail, which runs on over it, and its gate and drain rise on Metal4 to PB's
line, so PB is set against the VDD that the stage PMOS take (DR34). The
sink that draws the mirror's current (MKSW and MK2) stays in lna_bias.

While the amplifier is off the footer is open, and MHOLD in lna_bias, a
PMOS of 1 um gated by ENI, ties VSSS to VDD (section 11).

3 Periphery cells
=================

The body cells and the bias cell are built the same way. The rppd
segments stand upright in a bank at the bottom, in netlist order, each
turned so that a net shared with the previous segment sits at the same
end. Above the bank the transistors are stacked one to a slot: an NMOS on
a body of its own (the transmission gates' NMOS) in an isolbox whose ring
is tied to VDD, a PMOS in an n-well of its own, an NMOS on VSS on the
substrate, and a ladder of P+ Activ at VSS gives every slot a closed guard
ring, 1 um from the isolbox or well. Every terminal leaves its slot on a
Metal2 row to a vertical Metal3 trunk of its net (a source on VDD, VSS or
VSSS on a Metal2 rail under its tile with a via every 0.48 um and a 0.5 um
stub with two vias at the trunk), the cap_cmim column
stands right of the trunks, and the ports run up to the top edge of the
cell, where they are pins on Metal3. Every other trunk carries a label of
its net, so that an extractor keeps the names of the bodies and the inner
nodes (tests/stages.test, labels-cells, finds a label on metal for each of
the 35 body, gate and signal nets of the core and the periphery).

lna_decap holds the four capacitors of VSSS in two columns. Each column's
top plates are joined on TopMetal1 and its lower plates on Metal5 across
the gap between the rows, both plates are strapped above the top row, and
VSSS and VSS leave on Metal3 pins at the top edge.

4 Assembly
==========

The core sits on top and a channel of Metal4 tracks runs under it. The
periphery cells stand under the channel from the left in the order
lna_body_ab, lna_body_cl, lna_body_cd, lna_decap, lna_bias, each shifted
right until none of its Metal3 risers comes within 0.6 um of a riser
already placed on the same heights. Each exit of the core's lower edge
turns from Metal4 to Metal3 under the core and rises down to its track.
The PMOS bodies and PB run on from the core's right edge and drop on
Metal3 down its right side, the lowest track innermost, 1.2 um apart. The
periphery's VSS joins the core's rail at both of its ends on 2 um risers. The tracks are
0.5 um wide for a signal or control net and 3 um for a supply, 0.8 um
apart, and the nets of the core alone lie nearest the core.

VDD comes to the core's rail at both ends. A TopMetal2 strap, 6 um wide,
runs over the rail from end to end with a TopVia2 every 2.5 um, and
continues right past the drops, where it turns down to the VDD track of
the channel. The VDD pin of the LNA is on that strap, and the VSS pin on
the core's rail under the footer, where the stage current returns. A label
of a placed cell that names a pin of the top cell is dropped when the cell
is copied in, because Magic takes any label of a net as its port: with
the periphery's labels in place the supply of the benches entered at a
body cell's VDD label, 280 um of channel track from the core (section 9).
The pins of the top cell are listed below.

=====  ==========  ===============================================
Pin    Layer       Place
=====  ==========  ===============================================
RFIN   Metal5      left edge of the core, on CIN's lower plates
RFOUT  Metal3      CGO's strap, at the core's right end
EN     Metal4      left end of its track, at the cell's left edge
PD     Metal4      the same
GAIN   Metal4      the same
VSS    Metal3      the core's VSS rail under the footer
VDD    TopMetal2   the strap's drop right of the core
=====  ==========  ===============================================

The figure below is drawn from build/gds/lna.gds by ``make
layout-images``.

.. image:: lna_floorplan.png
   :width: 90%

5 Area
======

The area of each part is listed below as ``fanlnasizer place`` draws it
on 66f6a9b, with the cap_cmim area that it holds. The channel is the
channel's height with its edge gaps over the cell's width, and the space
is what the bounding box holds beyond the parts, so the column adds up to
the bounding box (tests/assemble.test, lna-area-parts). signoff's figure
for lna is 219404 um2.

===========  ===========  ==============
Part         Area (um2)   cap_cmim (um2)
===========  ===========  ==============
lna_core     30152        10020
lna_body_ab  8850         2667
lna_body_cl  8850         2667
lna_body_cd  8850         2667
lna_decap    15329        13336
lna_bias     36486        1334
channel      19414        0
space        91428        0
lna          219359       32691
===========  ===========  ==============

The stretch row area holds the LNA to 20000 um2, which the capacitors
alone exceed by 12691 um2, so the row is out of reach with these sizes.
lna_bias stacks its 38 transistor slots in one column 312 um tall, which
sets the height of the periphery row and leaves most of the space under
the channel empty.

6 Checks
========

``signoff run signoff/lna.toml`` on 66f6a9b passed the kit's DRC on all
8 cells and LVS with device sizes on all 16 items, and its pex step
extracted every cell. The kit's run_lvs.py (``make lvs-klayout``) matched
every cell; for lna it matches the netlist that ``fanlnasizer place``
writes from the cells' KLayout netlists (sch/lna_klayout.spice), which
holds an isolbox for each of the 14 NMOS on a body of their own (8 in the
core, 6 transmission gates). ``make check-rings`` (layout/check_layout.py)
finds two closed rings at VSS around the core's 8 isolboxes and 7 n-wells
(the row's ladder and the stage mirror's ring),
every isolbox ring on VDD, and every N+ of lna within 4.8 um of a
substrate tie outside nBuLay, against 20 um for LU.b. lna_decap holds no
device layer, so it is checked as a passive cell, which the check accepts
only while the cell draws no Activ, GatPoly, NWell or nBuLay
(tests/layout_checks.test, layout-passive-devices). ``make check-wide``
finds no short wide-line space in any cell.

The layout faults patch the core's placer and are caught as listed below,
in the same run.

==============  ================================================  ==============================
Fault           Patch                                             Caught by
==============  ================================================  ==============================
no_isolation    the isolboxes of MNA_1 and MNA_2 left out, so     signoff's LVS of lna_core
                BNA joins the substrate at VSS                    (lvs:lna_core)
no_guard_ring   the ring bar under the NMOS row broken under      ``make check-rings``,
                A's first tile                                    "guard ring open"
untied_isolbox  the via that ties MNA_1's isolbox ring to the     ``make check-rings``,
                VDD line left out                                 "isolbox ring not tied to VDD"
==============  ================================================  ==============================

The faults of the schematic rebuild the layout as well, so that their
rows are judged on the faulted layout's extraction: half_width is caught
there by row s11, divider_cut by row ibody and no_rail_hold (MHOLD left
out) by row pd_hold. sign_flip stays pending while row nf fails without
it, and sign_flip_rise is caught.

6.1 Wide-line spacing
---------------------

``make check-wide`` measures the kit's wide-line rules on the project's
own script: 0.22 um on Metal1 beside a line wider than 0.3 um, 0.24 um on
Metal2 to Metal5 beside a line wider than 0.39 um, over a parallel run
longer than 1 um, 0.6 um where both width and run exceed 10 um, and 5 um
on TopMetal2 beside a line wider than 5 um over a run longer than 50 um.
A wide part is the part of a shape wider than the rule's width, and every
space from it to other metal of the same layer below the rule's value
over a parallel run longer than the rule's run is reported with both
shapes. The kit's own statements for these rules compare the metal with
its own opening only, and on a test layout they missed two wide lines
0.215 um apart and a notch of 0.215 um, so the project's check measures
the space of the metal itself (tests/wide_line.test).

7 Parasitic report
==================

``fanlnasizer parasitics`` sums the capacitors of Magic's extraction by
net, matching names without regard to case. The figure of a budgeted net
is its capacitance to every other net except those it has a coupling
budget with, and its budget is the wiring allowed by specs/lna.spec plus
the lower plate of the cap_cmim on it (CIN on RFIN, a PMOS coupling
capacitor on its PG net, CGS on NGA and CGO on NGC). The extraction was
checked against the kit's values on a lone Metal2 line of 100 um by 1 um:
Magic gave 8.847 fF and the kit's typical values 1.818 fF of area and
7.029 fF of edge (tests/parasitics.test, parasitics-metal2-line).

``make parasitics`` on 66f6a9b extracted the whole lna cell and gave the
figures below, beside the floorplan estimate of the core and the figure
of the core extracted alone (``make parasitics-core`` on c080a8f). It
exits non-zero, because every net but RFIN is over its budget.

=======  ==========  ==========  ========  ==========
Net      lna (fF)    Core alone  Estimate  Budget
=======  ==========  ==========  ========  ==========
RFIN     55.07       54.79       4.43      63.26
X        46.22       46.08       6.44      35.00
Y        29.38       29.31       20.10     10.00
Z        28.24       28.16       13.72     10.00
S        49.55       49.39       25.07     15.00
RFOUT    27.35       27.22       17.24     10.00
PGA      28.14       28.08       3.25      18.56
PGB      27.95       27.74       5.75      16.31
PGC1     12.91       12.86       2.78      8.94
PGL      14.91       14.87       3.68      8.94
PGC2     14.43       14.36       4.19      7.97
PGD      33.16       33.31       7.52      17.82
NGA      18.95       16.62       0.21      14.45
NGC      16.94       16.50       1.09      14.45
X:Y      0.98        0.98        0.00      1.00
X:S      0.85        0.85        0.00      1.00
S:Y      0.78        0.78        0.58      1.00
S:Z      1.44        1.44        0.32      1.00
Y:Z      0.86        0.86        0.00      1.00
S:RFOUT  1.21        1.21        0.33      1.00
=======  ==========  ==========  ========  ==========

The periphery adds at most 0.4 fF to a signal net, because it meets the
core through DC nets only. NGA gained 2.1 fF from the stage mirror's ring
tie, which runs on Metal4 beside CGS's lower plate. The estimate leaves out the capacitors' lower
plates (in the budgets of RFIN, the PG nets, NGA and NGC), the drain
straps' vias and pads, and the fringe between a capacitor's own plates,
which lies in parallel with the capacitor (X holds 12.0 fF to RFIN and 6.7
fF to PGA and PGB, S 7.4 fF to PGD). Against the estimate Y carries 29.38
fF to its 20.10 fF, a ratio of 1.46, close enough to catch a factor of 2.

8 Rows after extraction
=======================

``signoff run signoff/lna.toml`` on 66f6a9b held every row to Magic's
extraction of lna, capacitance only. The worst figure of each binding row
is listed below beside the plain schematic's (``fanlnasizer corners``) and
the budgeted schematic's (``make budgeted``), both run on the same commit.

============  ==========  ===============  ===============  ===============  ==========
Row           Limit       Extracted        Plain            Budgeted         Verdict
                                           schematic        schematic        after
                                                                             extraction
============  ==========  ===============  ===============  ===============  ==========
s11           -10 dB      -12.46 ss_hot    -13.02 ff_cold   -10.91 ss_hot    met
gain          14 dB       13.13 ss_hot     15.88 ss_hot     13.98 ss_hot     missed
nf            4.5 dB      10.04 ss_hot     9.33 ss_hot      9.96 ss_hot      missed
idd           8 mA        7.73 ff_hot      7.72 ff_hot      7.72 ff_hot      met
iip3          -10 dBm     -6.39 ss_cold    -7.39 ss_cold    -6.82 ss_cold    met
ibody         1 uA        0.90 ff_hot      0.48 ff_hot      0.48 ff_hot      met
gain_low      4 to 10 dB  4.03 ss_hot,     5.09 ss_hot,     4.31 ss_hot,     met
                          9.78 ff_cold     9.92 ff_cold     9.69 ff_cold
s11_low       -10 dB      -11.91 ss_hot    -13.68 ss_hot    -10.55 ss_hot    met
ipd_static    1 uA        0.53 ff_hot      0.53 ff_hot      0.53 ff_hot      met
standby       60 uA       49.13 ff_hot     48.88 ff_hot     48.88 ff_hot     met
peaking       1 dB        1.81 ss_hot      0.98 ss_hot      1.47 ss_hot      missed
src_margin    0 mV        192.1 ss_hot     192.4 ss_hot     192.4 ss_hot     met
vj_pd         50 mV       10.40 ss_cold    0.87 tt_cold     1.13 ss_cold     met
pd_hold       50 mV       10.40 ss_cold    0.87 tt_cold     1.13 ss_cold     met
============  ==========  ===============  ===============  ===============  ==========

The mismatch rows follow on the same run: gain_mismatch 15.78 dB at tt
(sample 24 of 40) is met, and nf_mismatch 8.16 dB (sample 24) follows row
nf. Against the stage cells' layout (8.50 dB of gain, 2.05 dB in the low
step, -9.90 dB of s11_low and 4.29 dB of peaking, all at ss_hot) the core
wins 4.6 dB of gain and meets the low step and s11_low. The first lna
built around the core (17258c4, before the mends of section 9 and the hold
of section 11) gave 13.17 dB of gain and 1.80 dB of peaking at ss_hot.

ibody is the junction current of each drawn device. Magic extracts every
finger as a device of its own and puts the whole diffusion area of a node
on one of them, so the dc bench sums the fingers that share all four nets
at each diffusion net before it takes the largest (tests/lna_dc.test,
junctions-fingers). On the schematic the same sum joins the two tiles of A
and of B, which share their nets.

8.1 The nets that cost gain and peaking
---------------------------------------

Each signal net's wiring was removed in turn from the extracted netlist
of the run on 17258c4, and the sp bench was run at ss_hot on the result. The
change of each figure is listed below.

======  ============  ==============  ==============
Net     Gain (dB)     Peaking (dB)    Low step (dB)
======  ============  ==============  ==============
S       +1.01         -0.29           +0.34
RFOUT   +0.70         -0.25           +0.18
PGD     +0.59         -0.18           +0.20
Z       +0.40         -0.16           +0.38
NGC     +0.32         -0.11           -0.02
Y       +0.27         -0.13           +0.26
NGA     +0.25         -0.07           -0.02
X       +0.06         -0.01           +0.05
RFIN    0.00          0.00            0.00
======  ============  ==============  ==============

With the wiring of every signal net removed, gain is 16.43 dB and peaking
0.87 dB at ss_hot. PGD follows S through CCD, so its capacitance to ground
loads S as if it were on S, and the same holds for NGA through CGS. S
costs the most, and the gain and peaking rows are set by the bandwidth of
the loop of D under the capacitance of S, RFOUT and PGD.

8.2 Attempts
------------

Three attempts are recorded against the gain and peaking rows.

1. The core in each array order (layout). B A A B, the first drawing,
   carried S 50.17, Y 28.97, Z 28.16 and RFOUT 27.98 fF (the core
   extracted alone on 21d497a); A B B A, which is drawn, carries the figures of section 7 and gives 13.17 dB of gain and
   1.80 dB of peaking at ss_hot. No order moves the drain strips, which
   hold S, Y and RFOUT at 11 to 12 fF each.
2. RD moved on the extraction (resize). With RD 20 percent longer the
   gain at ss_hot is 13.42 dB with 2.36 dB of peaking, 40 percent longer
   13.56 dB with 2.93 dB, and 20 percent shorter 12.72 dB with 1.29 dB.
   RF 20 percent either way moved gain by less than 0.05 dB. No value of
   RD holds both rows, because the loop of D trades its transimpedance
   against its bandwidth.
3. The resize on the budgeted schematic with the extracted figures as the
   budget (wire and plate together equal to each net's figure, S:Z and
   S:RFOUT at 1.44 and 1.21 fF), run on the figures of the core extracted
   alone, which lie within 0.4 fF of the whole lna's. The solver with its
   eight runs (818 candidates) reached 12.21 dB at ss_hot on the budgeted
   schematic with 8.19 mA at ff_hot, over the 8 mA row, and with the
   current left free 13.14 dB at 10.15 mA. No sizing within the solver's
   reach holds 14 dB at ss_hot on that budget, so the committed sizing is
   kept.

9 Wire resistance and current paths
===================================

9.1 The current-path report
---------------------------

``make resistance`` extracts lna with wire resistance (signoff/lna_rc.toml,
which signoff/make_rc.sh writes from signoff/lna.toml with ``parasitics =
"rc"`` on lna and a name of its own), extracts it again without, and runs
``fanlnasizer resistance`` on both (build/resistance/report.txt). The step
counts the wire resistors on VDD, VSSS, NFT and X and fails when any count
is zero, so that two netlists without resistors can never pass (DR32,
tests/resistance.test, wire-counts-bare). It runs the enabled operating
point of the dc bench at tt and ff_hot on both netlists and fails when
the supply current with wire resistance differs by more than 2 percent,
when a source of an NMOS tile lies more than 5 mV above the mean of the
footer's drain terminals, or when a source of a PMOS tile lies further
from the mirror diode's source, the VDD point of PB, than 1 percent of its
stage current over the tile's own gm/ID. For each tile it also gives the
effective resistance of its path, from its source terminals to the
footer's drain or to the mirror's source, solved on the net's resistors
alone (tests/resistance.test, effective-ladder, against a hand-solved
ladder). On 66f6a9b the step reported the figures below, and it fails.

==========  ======  ======  ======  ==========  ==========
Tile        ohm     mA, tt  mV, tt  mA, ff_hot  mV, ff_hot
==========  ======  ======  ======  ==========  ==========
A, NMOS     1.60    1.962   5.18    2.175       5.75
B, NMOS     1.79    1.573   4.91    1.741       5.44
C1, NMOS    4.40    0.388   4.10    0.429       4.56
L, NMOS     4.43    0.411   4.26    0.472       4.83
C2, NMOS    5.09    0.275   3.70    0.314       4.17
D, NMOS     2.00    1.837   5.27    2.051       5.88
A, PMOS     14.40   1.962   1.17    2.175       1.44
B, PMOS     14.56   1.576   1.00    1.756       1.26
C1, PMOS    17.30   0.399   0.37    0.450       0.60
L, PMOS     17.25   0.399   0.32    0.451       0.54
C2, PMOS    18.66   0.267   -0.26   0.302       0.38
D, PMOS     14.07   1.842   0.77    2.049       1.00
==========  ======  ======  ======  ==========  ==========

The limit of a PMOS tile is 1.49 to 1.50 mV at tt and 1.64 to 1.67 mV at
ff_hot (gm/ID of 6.0 to 6.7 per volt). The netlist held 1113 wire
resistors on VDD, 559 on VSSS, 712 on NFT and 21 on X. The supply current
is 6.687 mA with wire resistance against 6.927 mA without at tt (-3.46
percent) and 7.427 against 7.731 mA at ff_hot (-3.93 percent), so the
current and the NMOS tiles of A, B and D miss their limits, and every
PMOS tile holds its limit.

The resistance of one strap and one via stack was checked by hand against
the kit's extraction values (Magic's rules: 88 mohm a square on Metal2 to
Metal5, 9 ohm for each of Via1 to Via4, 2.2 ohm for TopVia1). The mirror
diode's source rail carries three stacks from Metal1 to Metal3 (18 ohm
each, 6.0 ohm together), its Metal3 strap is 1.52 um wide and 6.75 um long
(0.39 ohm), and one 2 by 2 stack from Metal3 to TopMetal1 joins it to the
VDD rail (2.25 + 2.25 + 0.55 = 5.05 ohm), 11.4 ohm in all, and about 1.7
ohm more through the diffusion contacts of its two source strips. A PMOS
tile of A adds about 1.3 ohm on its side (80 source contacts, 33 stacks
along its rail, 9 stacks into the rail and the rail between them), so the
hand calculation gives 14.4 ohm from A's PMOS sources to the mirror's,
against 14.40 ohm in the report.

9.2 Attempts
------------

The current paths were mended in the steps below, each run through the
report above on its own extraction (``signoff extract`` on a copy of
signoff/lna.toml with ``parasitics = "rc"``, and the operating point at
tt). The figures are the supply current with and without wire
resistance, the worst NMOS tile above the footer's drain, and the span of
the PMOS sources less the mirror diode's source.

====  ============================================  ============  ==========  ================
Step  Change                                        mA, rc/plain  NMOS, mV    PMOS, mV
====  ============================================  ============  ==========  ================
0     lna built around the core (17258c4)           4.92 / 6.93   not         sources 80 mV
                                                                  measured    below the pin
1     the top cell's pins as the only labels of     6.28 / 6.93   6.2         -0.8 to 1.2
      their nets
2     VSS pin on the core's rail under the          6.62 / 6.93   6.6         0.0 to 3.5
      footer, TopMetal2 strap of 6 um with a
      TopVia2 every 2.5 um
3     a via stack every 0.48 um along every         6.67 / 6.93   5.3         0.0 to 3.8
      source rail of the core
4     the mirror diode MDP moved into the core,     6.58 / 6.93   5.3         -1.2 to 0.2
      on the VDD rail
5     the periphery's supply sources on Metal2      6.69 / 6.93   5.3         -1.2 to 0.3
      rails with a via every 0.48 um (66f6a9b)
====  ============================================  ============  ==========  ================

In step 0 Magic had taken a body cell's VDD label as the port, so the
benches' supply entered 280 um of channel track from the core. Two
further trials were not kept: a VSSS rail of 5 um against 3 um lowered the
worst NMOS drop by 0.2 mV, and periphery trunks of 2 um against 0.8 um
moved the current by less than 0.1 percent. After step 5 the NMOS drop
lies mostly inside the tiles, in the diffusion contacts and the Metal1
strips of the kit's PCell, and the 3.5 percent of current that is still
missing follows the stage currents, which fall by 3.5 to 4 percent
together with the reference that the bias cell mirrors into PB.

9.3 Sign-off with wire resistance
---------------------------------

A whole ``.ci/run`` on two cores (``taskset -c 0,1``) of a clean clone
took 2129 s with lna extracted with capacitance only (888762f) and 4071 s
with ``parasitics = "rc"`` on lna (99e01d3 with that one setting, the fault
rebuilds included; the klayout-pex path and its fallback are not built).
With wire resistance the rows took 2854 s against 1110 s and the faults
415 s against 210 s. The run exceeds the 50 minutes that wire resistance
may take in CI, so lna stays extracted with capacitance only in CI and
own:pex:wire_resistance stands in signoff/pending with both times.

``signoff run signoff/lna_rc.toml`` judged every row on the extraction with
wire resistance on 66f6a9b, outside CI. The worst figure of each binding
row is listed below beside the same row without wire resistance (section
8).

============  ==========  ===============  ===============  ==========
Row           Limit       With wire        Capacitance      Verdict
                          resistance       only             with wire
                                                            resistance
============  ==========  ===============  ===============  ==========
s11           -10 dB      -11.36 ss_hot    -12.46 ss_hot    met
gain          14 dB       9.87 ss_hot      13.13 ss_hot     missed
nf            4.5 dB      11.36 ss_hot     10.04 ss_hot     missed
idd           8 mA        7.43 ff_hot      7.73 ff_hot      met
iip3          -10 dBm     -7.11 ss_cold    -6.39 ss_cold    met
ibody         1 uA        0.22 ff_hot      0.90 ff_hot      met
gain_low      4 to 10 dB  4.92 ss_hot,     4.03 ss_hot,     missed
                          11.71 ff_cold    9.78 ff_cold
s11_low       -10 dB      -10.46 ss_hot    -11.91 ss_hot    met
ipd_static    1 uA        0.53 ff_hot      0.53 ff_hot      met
standby       60 uA       48.71 ff_hot     49.13 ff_hot     met
peaking       1 dB        2.91 ss_hot      1.81 ss_hot      missed
src_margin    0 mV        166.8 ss_hot     192.1 ss_hot     met
vj_pd         50 mV       0.66 ff_hot      10.40 ss_cold    met
pd_hold       50 mV       1.00 ss_cold     10.40 ss_cold    met
============  ==========  ===============  ===============  ==========

gain_mismatch falls to 12.73 dB at tt (sample 24 of 40) and nf_mismatch
rises to 9.42 dB. NF includes the gate resistance of the input devices,
and ipd_static and standby the resistance of the power-down path. ibody is
the figure of the dc bench after it counts the pieces of a net that wire
resistance cuts as the net (tests/lna_dc.test, junctions-pieces), taken on
the rc extraction of 99e01d3 at ff_hot; the run on 66f6a9b, before that
change, read 0.044 uA, summing no fingers. In that run the fault
divider_cut read 0.91 uA and was not caught; with the change it reads
2.73 uA on the same faulted netlist.

The wire resistance costs 3.3 dB of gain at ss_hot. Shorting the wire
resistors of one group of nets at a time in that extraction (sp bench at
ss_hot) gives back 1.5 dB with the signal nets X, Y, Z, S, RFOUT and RFIN
(RFOUT 0.6, S 0.4, X 0.3 dB alone), 0.9 dB with the supplies VDD, VSS,
VSSS and NFT, and 0.5 dB with PB and the PG nets; with every wire resistor
shorted the gain is 13.14 dB. The cost is spread over the signal path, and
no one line carries it.

10 Crossings
============

``tclsh benches/crossings.tcl lna build/extracted/lna.spice`` ran the dc
bench and the sp deck once, outside CI, on the extraction of 66f6a9b at the
crossings that the ranges allow but the seven corners leave out. The
figures are listed below.

==============  ======  =========  =======  =========  ========  ======  ======  =========
Crossing        idd mA  standby    ipd uA   ibody uA   src mV    s11 dB  gain    gain_low
                        uA                                               dB      dB
==============  ======  =========  =======  =========  ========  ======  ======  =========
ss_cold_1v0     3.77    29.84      0.00     0.00       93.5      -11.28  11.07   2.77
ff_hot_1v0      6.14    39.91      0.51     0.21       99.0      -11.86  12.40   4.36
ss_cold_bcs     7.14    47.30      0.00     0.00       182.1     -13.09  16.83   8.44
ss_hot_bcs      7.63    47.64      0.02     0.82       131.9     -12.43  13.45   4.36
ff_cold_wcs     6.33    39.85      0.00     0.00       331.5     -13.56  17.87   8.92
ff_hot_wcs      6.34    40.62      0.53     0.84       322.2     -12.84  14.37   4.88
ff_hot_wcs_1v0  5.06    32.99      0.50     0.21       153.9     -11.57  11.57   3.61
sf_hot          7.35    43.71      0.08     0.83       182.2     -12.88  14.66   5.38
fs_hot          6.70    43.85      0.24     0.85       273.2     -12.72  13.87   4.33
==============  ======  =========  =======  =========  ========  ======  ======  =========

At 1.2 V every crossing holds s11, idd, ibody, the source margin, the low
step and the power-down current. The gain misses 14 dB at ss_hot_bcs
(13.45 dB) and fs_hot (13.87 dB), as it does at ss_hot. At 1.0 V, where
the specification's rows are stretch rows, the gain and the low step fall
further. On 17258c4, before the core was held in power-down, the
powered-down current read -0.85 uA at ss_cold_1v0, a balance of leakage
currents on a floating rail; with VSSS held it reads 0.00005 uA. Every
forward junction stays under 9 mV with PD high at every crossing.

11 Power-down
=============

While the amplifier is off (PD high, or EN low) ENI is low: the footer is
open, MDPOFF pulls PB to VDD and every PMOS gate follows through its gate
pair, and MHOLD, a PMOS of 1 um in lna_bias, ties VSSS to VDD. Every node
of the core then lies at VDD, the rail of the stage PMOS sources, and no
stage carries current: the stage PMOS are off, and each NMOS has its
source at VDD. The gain-step nodes NGA, NGB and NGC sit at VSS through
their hold resistors. Tied to VSS instead, VSSS would bypass the footer's
stack, and the off PMOS of every stage would leak into VSS through their
NMOS: a first trial with an NMOS to VSS drew 2.9 uA at ff_hot and left the
signal nodes 80 to 125 mV above VSS on diode-connected NMOS. The footer's
stack now stands between VDD and VSS and sets the powered-down current.

The dc bench measures every held node (VSSS, X, Y, Z, S, RFOUT, PB and the
PG nets against VDD, NGA, NGB and NGC against VSS) in both powered-down
states, EN low and EN high, and prints the distance of the furthest as
vhold_pd_mv, which the project's row pd_hold holds to 50 mV
(tests/lna_dc.test, hold-just-past, hold-further-order). The fault
no_rail_hold, which leaves MHOLD out, puts the furthest node 0.91 to
1.19 V from its rail on the schematic and is caught by the row. The run on
66f6a9b gave the figures below on the extraction.

=======  =======  ===============  ==========  =========  ==========
Corner   Node     State            Distance    ipd (uA)   standby
                                   (mV)                   (uA)
=======  =======  ===============  ==========  =========  ==========
tt       X        EN high          0.04        0.0026     43.12
tt_cold  Z        EN high          0.25        0.0004     43.39
tt_hot   VSSS     EN low           0.19        0.1349     43.77
ss_cold  Z        EN high          10.40       0.0001     39.05
ss_hot   Z        EN low           0.09        0.0236     39.37
ff_cold  S        EN low           0.03        0.0018     48.48
ff_hot   VSSS     EN low           0.59        0.5324     49.13
=======  =======  ===============  ==========  =========  ==========

At ss_cold Z rests 10.4 mV below VDD, and the drain of C1's PMOS then
faces its well 10.4 mV forward, the largest forward bias of row vj_pd
(50 mV). ``tclsh benches/pd_sweep.tcl build/extracted/lna.spice`` swept
the powered-down current over the supply from 0.90 to 1.32 V, once outside
CI, with PD tied to VDD and EN low and high. At ff_hot it rises smoothly
from 0.49 to 0.55 uA in both states (0.53 uA at 1.2 V). At ss_cold with EN
low it rises smoothly from 0.00003 to 0.0002 uA. At ss_cold with EN high
it stays below 0.0007 uA, but it steps between two branches (about 0.0004
and 0.0001 uA) at 0.99 and 1.10 V and reads -1.26 and +1.06 uA at the
single points 0.92 and 1.18 V, where ngspice's gmin and source stepping
fail on the unlabelled middle nodes of two PMOS gate pairs; an operating
point at 0.92 V alone fails the same way. That sweep is not smooth, and
the cause of the second branch has not been found.

12 Not built
============

lna is extracted with capacitance only in CI, and on the extraction with
wire resistance gain, gain_low, peaking and gain_mismatch miss (section
9.3). The current paths miss the 2 percent of supply current and the 5 mV
of three NMOS tiles (section 9.1). The area of lna is not compacted: the
bias cell's single column of slots sets the height of the periphery row
(section 5). No VDD decoupling other than the capacitance of the body
bypasses and CPB is drawn. Inductance in the ground connection of lna,
such as a bond wire, degrades S11 past its row, and inductance in the
supply connection lowers the gain, so VSS must reach the chip's ground
with low inductance and VDD must be decoupled to VSS close to the pins.
The powered-down current at ss_cold with EN high has a second branch and
two points that do not converge (section 11).
