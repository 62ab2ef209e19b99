.. ==========================================================================
..  layout.rst      stage cells of the LNA, layout datasheet
.. ==========================================================================

===========================================
Stage cells and assembly of the LNA, layout
===========================================

1 Cells
=======

The LNA is drawn as five stage cells and the lna cell that holds them.
``fanlnasizer netlist`` cuts the stage cells from the LNA's netlist
(sch/lna_*.spice), and ``fanlnasizer place`` draws each of them from its
own netlist into a placement file (build/layout/lna_*.place), which
layout/place.py turns into GDS with the kit's PCells. Every device of a
cell netlist is one PCell, so the layout holds exactly the schematic's
devices. The same step then places the five cells and their wiring in
build/layout/lna.place (section 4). The stage cells and their ports are
listed below.

==========  ============================================  =====================================
Cell        Content                                       Ports
==========  ============================================  =====================================
lna_input   stages A and B, RF, CIN, their gate bias,     RFIN PD VDD VSS BPA PB PDB S VSSS Y
            body dividers and bypasses                    (RFIN on Metal5 at the left edge)
lna_cpath   stages C1 and L with the same                 PD VDD VSS PB PDB VSSS Y Z
lna_c2      stage C2 with the same                        PD VDD VSS PB PDB S VSSS Z
lna_output  stage D, RD, the gain step (CGS, RG, MSWG,    RFOUT PD GAIN VDD VSS PB PDB S VSSS
            CGO, RHB, RHC) with the same
lna_bias    reference, start-up, stage mirror, footer     EN PD VDD VSS BPA PB PDB VSSS
            and control logic
==========  ============================================  =====================================

Every stage tile carries a dummy finger at each end, with its gate and outer
diffusion on the tile's source. With an odd finger count the last active
strip is a drain, so the right dummy has its drain there. The dummies are in
the schematic too, so that simulation and layout hold the same devices.

2 Construction
==============

Each cell is built the same way. The rppd segments stand upright in a bank
at the bottom, in netlist order, each turned so that a net shared with the
previous segment sits at the same end. A net that only joins two
neighbouring segments at the same height is closed by a Metal1 bar. Every
other end is led down or up on Metal1 to a Metal2 row of its own.

Above the bank the transistors are stacked one to a slot. An NMOS on a body
of its own (BNA to BND) sits in an isolbox whose n-well ring is tied to VDD,
with a P+ tap to its body inside. A PMOS sits in an n-well of its own with an
N+ tap to its body. An NMOS on VSS (the bias devices and the gain switch)
sits on the substrate. A ladder of P+ Activ at VSS gives every slot a closed
guard ring of its own, 1 um from the isolbox or well.

Every terminal leaves its slot on a Metal2 row to the right, where each net
has a vertical Metal3 trunk (0.8 um for VDD, VSS and VSSS, 0.4 um for the
others, on a 1.6 um pitch). The cap_cmim column stands right of the trunks,
each top plate led left on TopMetal1 and each bottom plate on Metal5. The
ports run up to the top edge of the cell and are pins there on Metal3.
Every other trunk carries a label of its net at its top end, so that an
extractor keeps the names of the bodies (BN, BP), the PMOS gates (PG) and
the inner nodes. A test of the placement records (tests/stages.test,
labels-stage-cells) finds a label on metal for each of the 27 such nets
of the five cells.

3 Input array
=============

The NMOS gated by X (A with 15 fingers, B with 12) are each drawn as two
tiles, 8 and 7 for A and 6 and 6 for B, every tile in its own isolbox. The
tiles are stacked as B A A B. A sits in the middle because its threshold
offset moves NF the most of the two (Mismatch spread and sensitivity of
the LNA, section 2), and the middle tiles have the same neighbours on both
sides. With the halves of A unequal, and the fingers counted at the slot
pitch, the centroid of A sits 0.03 of a pitch from the array's centre and
that of B on it.

X has no trunk. The gates of the four tiles leave their straps at the left
end and meet one Metal3 bus, 0.4 um wide, 1.2 um outside the guard ring,
which also takes RF's end from the resistor bank below. The capacitors on
X (the four segments of CIN and the coupling capacitors of PGA and PGB)
stand in a block of two rows left of the bus. The top plates of each row
are joined by a TopMetal1 strap that ends on the bus, the lower plates of
CIN are joined on Metal5 and led down the block's left edge, where RFIN is
the cell's pin, and the lower plates of the coupling capacitors run on
Metal5 across the ladder to the PGA and PGB trunks. The guard ring at VSS
lies between the bus and every Y or S wire of the tiles. The figure below
is drawn from build/gds/lna_input.gds by ``make layout-images``, and shows
the bus at the left and the four tiles of the array.

.. image:: lna_input_array.png
   :width: 60%

The drawn widths and finger counts of A and B, read from the placement
record of every tile, equal the sizing file's (tests/stages.test,
drawn-input-array). Redrawn this way, lna_input carries 51.0 fF on X
against 112.4 fF with X on a trunk, and 55.2 fF on RFIN against 87.2 fF
(section 7).

4 Assembly
==========

The lna cell holds the five stage cells flat. The row of the signal path
(lna_input, lna_cpath, lna_c2 and lna_output, from left to right) is
mirrored so that the ports at each cell's top edge face a routing channel
below it, and lna_bias, which holds the VSSS decoupling, sits below the
channel with its ports up. Each port leaves its cell on a Metal3 riser to
a Metal4 track of its own net, and the bias cell is shifted right until
none of its risers comes within 0.6 um of a riser of the row on the same
heights. RFIN is the pin that lna_input leaves at its left edge, RFOUT
ends its track at the right edge, and EN, PD, GAIN, VDD and VSS end theirs
at the left edge, each a pin on metal in the top cell. A stage cell's pins
become plain labels of the top cell when it is copied in (the inst record
of place.py), so the top cell holds exactly the seven pins of the LNA.
The tracks are listed below from the row downwards.

===========================================  ==========  ===============
Nets                                         Width (um)  Space (um)
===========================================  ==========  ===============
GAIN, RFOUT, S, Y, Z (row only)              0.5         0.8
BPA, PB, PD, PDB (shared)                    0.5         0.8
VDD, VSS, VSSS (shared supplies)             3.0         0.8
EN (bias cell only)                          0.5         0.8
===========================================  ==========  ===============

The supplies run as these three rails and each cell's own trunks. They are
not a grid: each stage cell meets a rail through its 0.8 um trunk, and the
stage sources reach the trunk through one Metal2 stub and one via each
(section 9). The floorplan below is drawn from build/gds/lna.gds by
``make layout-images``.

.. image:: lna_floorplan.png
   :width: 90%

5 Checks
========

The run of ``signoff run signoff/lna.toml`` on the netlists of section 1,
in the same CI run as section 8, gave the results below. The KLayout counts are those of the kit's
run_lvs.py after its merging of parallel and series devices, isolboxes
included; for lna, layout/lvs_klayout.sh reports the match of the netlist
that ``fanlnasizer place`` writes from the stage cells' KLayout netlists
(sch/lna_klayout.spice, 194 devices and 14 isolboxes). Wiring is
signoff's pex figure, the capacitance of Magic's extraction. The
wide-line column is ``make check-wide`` (section 5.1).

==========  ========  ==================  ==================  ===========  =================  ==========
Cell        DRC       LVS (signoff),      LVS (KLayout),      Wiring (fF)  Rings and ties     Wide-line
                      devices matched     devices matched                                     spaces
==========  ========  ==================  ==================  ===========  =================  ==========
lna_input   clean     53, 10 ports        37 (6 isolboxes)    690.9        1 ladder, 6 ties   0 short
lna_cpath   clean     42, 8 ports         34 (4 isolboxes)    515.0        1 ladder, 4 ties   0 short
lna_c2      clean     21, 8 ports         16 (2 isolboxes)    198.1        1 ladder, 2 ties   0 short
lna_output  clean     30, 9 ports         23 (2 isolboxes)    448.4        1 ladder, 2 ties   0 short
lna_bias    clean     48, 8 ports         44                  1118         1 ladder, none     0 short
lna         clean     194, 7 ports        match (14           3248         5 ladders,         0 short
                                          isolboxes)                       14 ties
==========  ========  ==================  ==================  ===========  =================  ==========

``make check-rings`` (layout/check_layout.py) finds every isolbox and n-well
inside a closed P+ ring at VSS, every isolbox ring on VDD, and every N+
within 4.8 um of a substrate tie outside nBuLay, against 20 um for LU.b.
A piece of P+ within 5 um of an isolbox or n-well that would close around
it once its gaps are bridged is named as an open ring even where another,
closed ring holds the object; the check does not ask that each isolbox
have a hole of its own, so two isolboxes in one hole pass.

The layout faults are caught as follows. no_isolation (the isolboxes of A's
tiles left out) fails signoff's LVS of lna_input. no_guard_ring (the ladder
of the cell holding A left out) fails ``make check-rings`` with "guard ring
open". untied_isolbox (the VDD tie of the isolbox of MNA_1 left out) fails
it with "isolbox ring not tied to VDD", while both LVS still match. The
faults of the schematic (divider_cut, half_width and sign_flip) rebuild
the layout as well, so that their rows are judged on the faulted layout's
extraction; half_width is caught there by row s11 and divider_cut by row
ibody.

5.1 Wide-line spacing
---------------------

The check measures the kit's wide-line rules on the merged drawing layer
of each metal, without filler. The rules are listed below as the kit's
layout rules give them.

=================  ===================  ==========  ===============  =============
Rule               Layers               Space (um)  Width over (um)  Run over (um)
=================  ===================  ==========  ===============  =============
M1.e               Metal1               0.22        0.3              1.0
M1.f               Metal1               0.60        10.0             10.0
Mn.e               Metal2 to Metal5     0.24        0.39             1.0
Mn.f               Metal2 to Metal5     0.60        10.0             10.0
TM2.bR             TopMetal2            5.00        5.0              50.0
=================  ===================  ==========  ===============  =============

A wide part is the part of a shape wider than the rule's width, and every
space from it to other metal of the same layer below the rule's value over
a parallel run longer than the rule's run is reported with both shapes.
The kit's own statements for these rules compare the metal with its own
opening only, and on a test layout they flagged the wide-to-narrow pair
but missed two wide lines 0.215 um apart and a notch of 0.215 um, so the
project's check measures the space of the metal itself (tests/wide_line.test,
cases both_wide and notch). TM2.bR is a recommended rule that the kit
does not check within IND; the check leaves IND out in the same way. No
cell holds TopMetal2.

6 Area
======

The area of each part is listed below, as ``fanlnasizer place`` draws it,
with the cap_cmim area that it holds. signoff's figure for lna is
252860 um2, the bounding box of the GDS.

==========  ===========  ==============
Part        Area (um2)   cap_cmim (um2)
==========  ===========  ==============
lna_input   32016        9252
lna_cpath   14173        3167
lna_c2      6054         1500
lna_output  17239        4501
lna_bias    48047        14669
channel     13395        0
Parts       130924       33089
lna         252808
==========  ===========  ==============

The stretch row area holds the LNA to 20000 um2. The cap_cmim alone take
33089 um2, so the row is out of reach with these capacitors. Half of the
bounding box is empty: lna_bias stacks its 40 transistor slots in one
column 328 um tall, which leaves the space right of it under the row
unused, and each stage cell is as wide as its widest slot.

7 Parasitic report
==================

``fanlnasizer parasitics`` sums the capacitors of Magic's extraction
(``signoff extract``) by net, matching names without regard to case and
folding the pieces of a net cut by resistance extraction into it. The
figure of a budgeted net is its capacitance to every other net except the
nets that it has a coupling budget with, so that its coupling to any other
signal net is counted as ground. Its budget is the wiring allowed by the
layout budget plus the bottom plate of the cap_cmim whose lower plate lies
on it (CIN on RFIN, the coupling capacitor of each split gate on its PG
net). The figure of a pair such as X:Y is the capacitance between its two
nets.

``make parasitics`` extracted the whole lna cell as drawn for the resized
design (Sizing studies of the LNA, section 7) and gave the figures below.
It exits non-zero, because every net but RFIN and the two pairs is over
its budget.

========  ===========  ===========  ==========
Net       Figure (fF)  Budget (fF)  Over (fF)
========  ===========  ===========  ==========
RFIN      55.2         63.3         within
X         51.0         35.0         16.0
Y         90.6         10.0         80.6
Z         74.1         10.0         64.1
S         120.6        15.0         105.6
RFOUT     58.3         10.0         48.3
PGA       58.1         18.6         39.5
PGB       56.9         16.3         40.6
PGC1      34.6         8.9          25.6
PGL       35.9         8.9          27.0
PGC2      23.4         8.0          15.5
PGD       50.5         17.8         32.6
X:Y       0.7          1.0          within
X:S       0.5          1.0          within
========  ===========  ===========  ==========

The three nets of the input are divided as follows. X holds 52.2 fF in
all: 25.8 fF to VSS, 11.7 fF to RFIN, 3.5 and 3.1 fF to PGA and PGB, and
1.2 fF to Y and S, which is held as coupling. The coupling to RFIN and to
the PG nets lies between the plates of the capacitors on X, where the
top plate's edge faces the lower plate's 0.6 um surround, so it is in
parallel with CIN and the coupling capacitors rather than a load on the
source; the report counts it against X all the same. RFIN holds 55.2 fF:
41.6 fF to VSS, most of it CIN's lower plates, and the same 11.7 fF to X.
S holds 121.1 fF: 31.7 fF to VSS, 21.9 fF to VSSS and 12.3 fF to VDD,
from its trunks beside the supply trunks in three cells and its track
across the channel, and 9.4 fF to BND in lna_output. Y (91.3 fF) and Z
(74.1 fF) are made the same way.

The extraction was checked against the kit's values on a lone Metal2 line
of 100 um by 1 um, away from anything else. Magic gave 8.847 fF, and the
kit's typical Metal2 values give 1.818 fF of area (18.180 aF/um2) and
7.029 fF of edge (34.798 aF/um), 8.847 fF in all (tests/parasitics.test,
parasitics-metal2-line).

``make parasitics-cells`` runs the same report on lna_input alone and on
the five stage cells summed, without the channel. For lna_input, X and
RFIN are as above, and Y, S, PGA and PGB carry 52.3, 33.9, 58.1 and
56.9 fF. With X on a trunk, as first drawn, lna_input carried 112.4 fF on
X and 87.2 fF on RFIN.

A trial with a trunk pitch of 2.4 um instead of 1.6 um raised S to
124.6 fF and Y to 91.9 fF, because the cells grow wider: the inner nets
are long, not crowded.

8 Rows after extraction
=======================

``signoff run signoff/lna.toml`` held every row to Magic's extraction of
lna (capacitance only), in the CI run of ``.ci/run`` on a clean clone of
commit d748ebb. The worst figure of each binding row is listed below
beside the plain schematic's and the budgeted schematic's
(``make budgeted``); the schematic figures are those of Sizing studies of
the LNA, section 7.

============  ==========  =============  ===============  ===============  ========
Row           Limit       Extracted      Plain            Budgeted         Verdict
                                         schematic        schematic        after
                                                                           extraction
============  ==========  =============  ===============  ===============  ========
s11           -10 dB      -10.48 ss_hot  -13.02 ff_cold   -10.87 ss_hot    met
gain          14 dB       8.50 ss_hot    15.88 ss_hot     14.28 ss_hot     missed
nf            4.5 dB      10.91 ss_hot   9.33 ss_hot      9.91 ss_hot      missed
idd           8 mA        7.90 ff_hot    7.72 ff_hot      7.72 ff_hot      met
iip3          -10 dBm     -3.07 ss_cold  -7.40 ss_cold    -6.97 ss_cold    met
ibody         1 uA        0.74 ff_hot    0.48 ff_hot      0.48 ff_hot      met
gain_low      4 to 10 dB  2.05 ss_hot    5.03 ss_hot      4.32 ss_hot      missed
s11_low       -10 dB      -9.90 ss_hot   -13.66 ss_hot    -10.53 ss_hot    missed
ipd_static    1 uA        0.52 ff_hot    0.52 ff_hot      0.52 ff_hot      met
peaking       1 dB        4.29 ss_hot    0.98 ss_hot      1.36 ss_hot      missed
src_margin    0 mV        180.1 ss_hot   192.4 ss_hot     192.4 ss_hot     met
============  ==========  =============  ===============  ===============  ========

The mismatch rows follow: gain_mismatch 11.35 dB and nf_mismatch 8.98 dB
at tt (sample 26 of 40 for both), with a spread of 0.23 dB in gain and
0.08 dB in NF. NF at tt is 8.83 dB after extraction against 7.41 dB on
the plain schematic. The inner nets S, Y, Z and RFOUT cost the gain rows
and peaking: they carry 4 to 9 times the 10 to 15 fF with which the gain
held at ss_hot on the budgeted schematic. IIP3 is 4.3 dB higher after
extraction at ss_cold, where the extracted gain, the least over the band,
is 11.76 dB.

The extracted runs cost more than the schematic's, because Magic extracts
each finger as a device (430 MOS against 95) and adds 3000 capacitors. An
sp run took 6.6 s of a core and an ip3 run, two transients of 110 ns,
about 300 s, so the sp and ip3 decks run with KLU, which halved both with
the same figures (the .noise
analysis of ngspice 45 refuses KLU), and the ip3 tones moved to 4.00 and
4.02 GHz, which a 50 ns window holds in whole cycles. On the extracted
netlist at tt, IIP3 was -1.84 dBm with the 50 ns window against -1.90 dBm
with the 100 ns window of tones at 3.99 and 4.01 GHz, and -4.62 against
-4.61 dBm at 1.0 V.

9 Wire resistance
=================

The lna cell is extracted with capacitance only. A trial with
``parasitics = "rc"`` in a copy of signoff/lna.toml gave a netlist with
4642 wire resistors, on which the dc bench at tt drew 3.51 mA against
6.93 mA on the extraction without them (and on the schematic). In that
netlist the wire resistance from the VSSS label to the sources of B's
fingers is 61 to 62 ohm, which at the stage currents of a few mA moves
the sources by tens of millivolts or more. Magic's rules give 0.088 ohm a
square for Metal2 to Metal5, 0.11 ohm for Metal1 and 9 ohm for each via,
and the path is made as follows.

=====================================================  ==========
Part of the path from a tile's source to the footer    Ohm, about
=====================================================  ==========
Metal1 rail under the tile, 0.5 um by 10 um            2
one Via1 and one Via2 at the ends of the stub          18
Metal2 stub, 0.3 um wide, about 25 um                  7
VSSS trunk of lna_input, 0.8 um wide, about 150 um     17
Metal4 rail of the channel, 3 um wide, about 300 um    9
=====================================================  ==========

The middle node of the footer stack (NFT, between MFT1 and MFT2 in
lna_bias) carries the same current on the same narrow wiring. A second
trial drew VDD, VSS and VSSS on 2 um trunks, with a 0.5 um stub and two
vias at each end of every stage source, and drew 3.86 mA with
resistance. Shorting the wire resistors of one net family at a time in
that netlist located the rest of the loss: with every resistor shorted
the current was 6.94 mA, with those of VDD, VSS and VSSS 5.38 mA, and with
NFT's as well 6.73 mA. Drawing NFT in the same way raised the current with
resistance only to 4.43 mA. Both trials passed DRC and both LVS, but the
wider cells added 5 to 7 fF to S, Y and Z, so neither was kept. The
footer and the stage sources need a power layout of their own (straps
over the tiles and a via on each source strip) before an extraction with
wire resistance can stand for the rows.

With resistance the 54 sp runs of a sign-off, eight at a time, also took
about 55 s of a core each against 16 s without it, which the CI budget
cannot carry over every corner and sample. The rows on an extraction with
wire resistance are therefore not judged yet. Other pieces of the supply
nets lie further from their labels (up to 84 ohm on VDD and 74 ohm on
VSSS), but those are gates of dummies and body taps, which carry no
current.

10 RF core
==========

lna_core holds every device with a drain or gate on X, Y, Z, S or RFOUT:
stages A, B, C1, L, C2 and D with their dummies, RF, RD, the gain step
(CGS, RG, MSWG, CGO and the hold resistors), CIN, the six PMOS coupling
capacitors, the gate bias resistors of the PMOS and the footer.
``fanlnasizer netlist`` cuts it from the LNA's netlist (sch/lna_core.spice,
76 devices), and ``fanlnasizer place`` draws it (build/layout/lna_core.place)
beside the stage cells. lna is still assembled from the stage cells, so
the rows of section 8 do not yet see the core.

10.1 Floorplan
--------------

The NMOS tiles, each in its own isolbox, form the lower row and the PMOS,
each in its own n-well, the upper row. The columns run in signal order
from the A and B array through C1, L and C2 to D, and the NMOS and PMOS of
a later column start at the same x. Between the rows a band carries three
Metal3 lines: a VSS shield over the guard ring's middle bar, S 1.05 um
above it, and 2.12 um above S a second line that holds Y, Z and RFOUT one
after another. X runs on Metal3 over the gate straps of the array inside
the isolboxes, below the ring bar and the shield, and turns up the X bus
at the core's left edge. Every drain leaves its tile on one Metal2 line
from the strap that crosses all of its drain strips. RF stands in the band
left of the first column and RD right of the last.

Above the PMOS row lie the VDD rail and a channel of Metal3 tracks, and
above the channel a row with the gate bias pairs of the six PMOS and the
coupling capacitors of C1, L, C2 and D. The PMOS gates rise on Metal4
beside their wells, and Y, Z and S rise on Metal4 from the band to the top
plates of their capacitors. CIN, CCA and CCB stand in a block left of the
X bus with RFIN on Metal5 at its left edge, and the gain step stands in a
block right of the rows: CGS first under the band, where S ends, then RG,
the hold resistors and MSWG, then CGO, at whose strap RFOUT is a pin.

The estimate of ``fanlnasizer floorplan`` (``make floorplan``,
build/floorplan/lna_core.txt) takes every line of a signal net from the
placer, with its layer, width, length and the lines beside it, and sums
area, edge and sidewall capacitance from the kit's typical Magic values
with Magic's own rules for the sidewall and the shielded fringe (tests/
floorplan.test, calibrated within 1.8 percent against Magic on test
lines). The two orders of the array give the lengths below (run on
21d497a with the changes of this section).

=====  ==========  ==========  ================================
Order  S line, um  Y line, um  Room under S and Y budgets, fF
=====  ==========  ==========  ================================
BAAB   97.8        49.0        -10.75
ABBA   85.5        49.0        -10.10
=====  ==========  ==========  ================================

ABBA is chosen, because it leaves more room under the budgets of S and Y,
and ``fanlnasizer place`` draws the order that the estimate chooses. The
order costs matching: stage A is split into tiles of 8 and 7 fingers, so
with A at the ends of the array its width-weighted centroid stands 1.28 um
from B's, against 0.27 um in B A A B (tests/core.test, kept as a listed
miss). A C path of one inversion, which the fault sign_flip builds, is
drawn with C1 alone between the array and D. The
lines of every signal net in that order and their estimate are listed
below, summed by net, layer, width and neighbours. The Metal1 lines of
width 0.16 um are the drain strips of the transistors, which face a source
strip on each side at 0.35 um.

======  =======  ======  ========  =======  ==================================
Net     Layer    Width   Length    fF       Neighbours (net at space, um)
======  =======  ======  ========  =======  ==================================
NGA     metal5   0.80    3.4       0.21     none
NGC     metal5   1.00    11.1      0.69     none
NGC     metal3   0.30    6.1       0.40     none
PB      metal3   0.30    111.3     7.38     none
PGA     metal1   0.26    14.9      1.32     none
PGA     metal4   0.30    30.3      1.85     none
PGA     metal3   0.30    1.4       0.09     none
PGB     metal1   0.26    11.9      1.05     none
PGB     metal4   0.30    75.8      4.61     none
PGB     metal3   0.30    1.4       0.09     none
PGC1    metal1   0.26    2.7       0.24     none
PGC1    metal4   0.30    22.3      1.36     none
PGC1    metal3   0.30    17.9      1.19     none
PGC2    metal1   0.26    1.7       0.15     none
PGC2    metal4   0.30    22.3      1.36     none
PGC2    metal3   0.30    40.5      2.69     none
PGD     metal1   0.26    13.9      1.23     none
PGD     metal4   0.30    24.7      1.50     none
PGD     metal3   0.30    72.2      4.79     none
PGL     metal1   0.26    2.7       0.24     none
PGL     metal4   0.30    23.1      1.41     none
PGL     metal3   0.30    30.7      2.03     none
RFIN    metal5   1.00    71.3      4.43     none
RFOUT   metal1   0.16    17.5      3.66     VSSS at 0.35, VSSS at 0.35
RFOUT   metal2   0.30    32.0      2.40     none
RFOUT   metal1   0.16    35.0      7.32     VDD at 0.35, VDD at 0.35
RFOUT   metal3   0.30    18.4      1.15     S at 2.12
RFOUT   metal3   0.30    45.8      3.04     none
S       metal1   0.16    17.5      3.66     VSSS at 0.35, VSSS at 0.35
S       metal2   0.30    51.8      3.89     none
S       metal1   0.26    6.8       0.60     none
S       metal1   0.16    35.0      7.32     VDD at 0.35, VDD at 0.35
S       metal3   0.30    42.4      2.81     none
S       metal4   0.30    27.5      1.67     none
S       metal3   0.30    32.1      2.36     VSS at 1.05, Y at 2.12
S       metal3   0.30    17.6      1.36     VSS at 1.05
S       metal3   0.30    17.4      1.28     VSS at 1.05, Z at 2.12
S       metal3   0.30    18.4      1.35     RFOUT at 2.12, VSS at 1.05
X       metal1   0.26    12.2      1.08     none
X       metal3   0.40    37.4      2.53     none
X       metal3   0.30    42.7      2.83     none
Y       metal1   0.16    20.0      4.19     VSSS at 0.35, VSSS at 0.35
Y       metal2   0.30    48.1      3.61     none
Y       metal1   0.26    1.2       0.10     none
Y       metal1   0.16    37.5      7.85     VDD at 0.35, VDD at 0.35
Y       metal3   0.30    23.4      1.55     none
Y       metal4   0.30    22.6      1.38     none
Y       metal3   0.30    32.1      2.01     S at 2.12
Z       metal1   0.16    10.0      2.09     VSSS at 0.35, VSSS at 0.35
Z       metal2   0.30    45.4      3.41     none
Z       metal1   0.26    1.8       0.16     none
Z       metal1   0.16    15.0      3.14     VDD at 0.35, VDD at 0.35
Z       metal3   0.30    41.8      2.77     none
Z       metal4   0.30    22.6      1.38     none
Z       metal3   0.30    17.4      1.09     S at 2.12
======  =======  ======  ========  =======  ==================================

The estimate puts every net of the table within its budget except Y
(20.10 fF against 10), Z (13.72 against 10), S (25.07 against 15) and RFOUT
(17.24 against 10). The drain strips alone give S and RFOUT 10.98 fF, Y
12.04 fF and Z 5.23 fF, which no floorplan can move, because the strips
belong to the transistors as the kit's PCell draws them. The floorplan was
therefore drawn as it stands, and the extraction below decides.

10.2 Power wiring
-----------------

Every source strip carries a via from Metal1 to Metal3, and the sources
of a tile are joined by a rail on Metal1, Metal2 and Metal3 under the tile.
A Metal3 strap as wide as the tile leads each NMOS rail down into the VSSS
rail (3 um on Metal2 and Metal3, with Via2 arrays) and each PMOS rail up
into the VDD rail (3 um on Metal5 and TopMetal1), which it meets through
via stacks on the tile's width. VDD has a pin at each end of its rail.
The footer stands under the VSSS rail as two tiles of 80 fingers stacked,
MFT1 with its drains under the rail and MFT2 with its sources on the VSS
rail, and NFT is a Metal2 plate from MFT2's drain strap to MFT1's source
rail, with a via on every strip. The footer is 41 um wide against the
104 um of the NMOS row, centred under it, so it does not run along the
whole row. The isolbox rings are tied to VDD by a Metal2 line under the
NMOS row and a Metal5 spine at its right end. The resistance of these
paths has not been extracted.

10.3 Checks
-----------

lna_core passes the kit's KLayout DRC and both LVS with device sizes in
``signoff run`` (drc, lvs and pex, run on 21d497a with the changes of this
section) and the kit's run_lvs.py (``make lvs-klayout``). The project's
checks find one closed ring tied to VSS around its 8 isolboxes and 6
n-wells, all 8 isolbox rings tied to VDD, the largest distance to a
substrate tie 4.80 um, and no short wide-line space (``make check-rings``,
``make check-wide``). MSWG lies about 35 um from the rings, so a P+ tap
under it is tied to VSS through the holds' VSS lead. The bounding box is
293.0 x 102.1 um, 29908 um2 (signoff: 30006 um2), of which the input block
takes about 110 x 75 um.

10.4 Extraction of the core alone
---------------------------------

Magic's extraction of lna_core alone, capacitance only (``make
parasitics-core``, build/parasitics/lna_core.txt), is set beside the
estimate and the budget below. Attempt 1 is the first drawing, in order
B A A B with the gain step's capacitors right of RG and RFOUT led to the
block's right edge (run on 21d497a before the order was chosen by the
estimate). Attempt 2 is the drawing of section 10.1, in order A B B A with
CGS first in the gain-step block and RFOUT ending at CGO (run on 21d497a
with the changes of this section). Each figure is the net's capacitance to
everything but its coupling partners, in fF, as ``make parasitics`` holds
it against wire and plate.

=======  =========  =========  ========  ==========
Net      Attempt 1  Attempt 2  Estimate  Budget
=======  =========  =========  ========  ==========
RFIN     55.22      54.79      4.43      63.26
X        46.44      46.08      6.44      35.00
Y        28.97      29.31      20.10     10.00
Z        28.16      28.16      13.72     10.00
S        50.17      49.39      25.07     15.00
RFOUT    27.98      27.22      17.24     10.00
PGA      31.61      28.08      3.25      18.56
PGB      24.61      27.74      5.75      16.31
PGC1     12.86      12.86      2.78      8.94
PGL      14.87      14.87      3.68      8.94
PGC2     14.36      14.36      4.19      7.97
PGD      33.31      33.31      7.52      17.82
NGA      17.65      16.62      0.21      14.45
NGC      23.05      16.50      1.09      14.45
X:Y      1.07       0.98       0.00      1.00
X:S      0.77       0.85       0.00      1.00
S:Y      1.06       0.78       0.58      1.00
S:Z      1.44       1.44       0.32      1.00
Y:Z      0.86       0.86       0.00      1.00
S:RFOUT  2.61       1.21       0.33      1.00
=======  =========  =========  ========  ==========

The budgets of RFIN and the PG, NGA and NGC nets include the bottom
plates of their capacitors, which the estimate leaves out, and part of the
extracted X, S and PG figures is the fringe between a capacitor's own
plates (X holds 12.0 fF to RFIN and 6.7 fF to PGA and PGB, S 7.4 fF to
PGD), which lies in parallel with CIN, CCA, CCB and CCD. The core alone
puts S at 49.4 fF against 120.6 fF in the first whole layout, Y at 29.3
against 90.6, Z at 28.2 against 74.1 and RFOUT at 27.2 against 58.3, but
every signal net but RFIN stays over its budget.

Attempt 3 resized the design on the budgeted schematic with the figures
of attempt 2 as the budget (wire and plate together equal to the
extracted figure, and S:Z and S:RFOUT at 1.44 and 1.21 fF), in a copy of
21d497a. On the present sizing that budget puts gain at 12.08 dB at
ss_hot, the low step at 3.38 dB and peaking at 2.09 dB. ``fanlnasizer
solve`` with its eight runs (818 candidates, 333 s) moved RD to 575 ohm,
RG to 40 ohm, CGS and CGO to 2.7 pF, CIN to 8 pF and the sink to 28
fingers, and reached 12.21 dB at ss_hot on the budgeted schematic with
8.19 mA at ff_hot and 1.14 dB of peaking on the plain schematic, so it
misses gain, idd and peaking. With the current left free the same search
reached 13.14 dB at 10.15 mA, held by S11 and the low step's top end at
ff_cold. No sizing within the solver's reach holds 14 dB at ss_hot on the
extracted budget, so the committed sizing is kept, and the rows after
extraction stand pending until lna is built around the core. Against the estimate Y
carries 29.31 fF to its 20.10 (a ratio of 1.46), close enough to catch a
factor of 2. The rest of Y lies in its couplings to PGC1 (2.67 fF) and to
the drain straps, vias and pads that the estimate leaves out.

11 Not built
============

lna is still assembled from the stage cells, whose inner nets are far
over their budgets (section 7); the lna built around lna_core is not
drawn. The power wiring of lna_core (section 10.2) has not been extracted
with wire resistance, and the current density of its straps has not been
judged. The area of lna is not compacted (section 6).
