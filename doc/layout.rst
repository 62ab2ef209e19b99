.. ==========================================================================
..  layout.rst      stage cells of the LNA, layout datasheet
.. ==========================================================================

=====================================
Stage cells of the LNA, layout
=====================================

1 Cells
=======

The LNA is drawn as five stage cells. ``fanlnasizer netlist`` cuts them from
the LNA's netlist (sch/lna_*.spice), and ``fanlnasizer place`` draws each of
them from its own netlist into a placement file (build/layout/lna_*.place),
which layout/place.py turns into GDS with the kit's PCells. Every device of a
cell netlist is one PCell, so the layout holds exactly the schematic's
devices. The cells and their ports are listed below.

==========  ============================================  =====================================
Cell        Content                                       Ports
==========  ============================================  =====================================
lna_input   stages A and B, RF, CIN, their gate bias,     RFIN PD VDD VSS BPA PB PDB S VSSS Y
            body dividers and bypasses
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
ports run up to the top edge of the cell and are labelled there on Metal3.

3 Input array
=============

The NMOS gated by X (A with 15 fingers, B with 12) are each drawn as two
tiles, 8 and 7 for A and 6 and 6 for B, every tile in its own isolbox. The
tiles are stacked as B A A B. A sits in the middle because its threshold
offset moves NF the most of the two (Mismatch spread and sensitivity of
the LNA, section 2), and the middle tiles have the same neighbours on both
sides. With the halves of A unequal, and the fingers counted at the slot
pitch, the centroid of A sits 0.03 of a pitch from the array's centre and
that of B on it. The figure below is drawn from
build/gds/lna_input.gds by ``make layout-images``, and the slot at its top is
the PMOS of A.

.. image:: lna_input_array.png
   :width: 60%

The drawn widths and finger counts of A and B, read from the placement
record of every tile, equal the sizing file's (tests/stages.test,
drawn-input-array).

4 Checks
========

The run of ``signoff run signoff/lna.toml`` on the netlist of section 1 gave
the results below. The KLayout counts are those of the kit's run_lvs.py
after its merging of parallel and series devices, isolboxes included.

==========  ========  ==================  ==================  ===========  =================
Cell        DRC       LVS (signoff),      LVS (KLayout),      Wiring (fF)  Rings and ties
                      devices matched     devices matched
==========  ========  ==================  ==================  ===========  =================
lna_input   clean     53, 10 ports        37 (6 isolboxes)    872.9        1 ladder, 6 ties
lna_cpath   clean     42, 8 ports         34 (4 isolboxes)    515.0        1 ladder, 4 ties
lna_c2      clean     21, 8 ports         16 (2 isolboxes)    198.1        1 ladder, 2 ties
lna_output  clean     30, 9 ports         23 (2 isolboxes)    448.4        1 ladder, 2 ties
lna_bias    clean     48, 8 ports         44                  1118         1 ladder, none
==========  ========  ==================  ==================  ===========  =================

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
it with "isolbox ring not tied to VDD", while both LVS still match.

5 Area
======

The area of each cell, as signoff's LVS reports it, is listed below with
the cap_cmim area that the cell holds.

==========  ===========  =============
Cell        Area (um2)   cap_cmim (um2)
==========  ===========  =============
lna_input   35576        9252
lna_cpath   14188        3167
lna_c2      6063         1500
lna_output  17255        4501
lna_bias    48079        14669
Sum         121161       33089
==========  ===========  =============

The stretch row area holds the LNA to 20000 um2. The cap_cmim alone take
33089 um2, so the row is out of reach with these capacitors. The cells are
also loose: the trunks run beside the caps' column, and every slot of a
cell's ladder is as wide as its widest slot.

6 Parasitic report of the stage cells
=====================================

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

The figures below were made by ``make parasitics-cells``, which extracts
the five cells as drawn for the resized design (Sizing studies of the LNA,
section 7) and runs ``fanlnasizer parasitics -partial 1`` on lna_input
alone and on the five cells together, against the budget of that section.
The budgeted nets that lna_input holds are listed below. The others (Z,
RFOUT, PGC1, PGL, PGC2 and PGD) lie in other cells and are reported as
absent.

========  ===========  ===========  ==========
Net       Figure (fF)  Budget (fF)  Over (fF)
========  ===========  ===========  ==========
RFIN      87.2         63.3         23.9
X         112.4        35.0         77.4
Y         66.2         10.0         56.2
S         48.6         15.0         33.6
PGA       52.6         18.6         34.0
PGB       52.4         16.3         36.1
X:Y       2.7          1.0          1.7
X:S       2.3          1.0          1.3
========  ===========  ===========  ==========

X holds 117.4 fF in all. Of this, 44.6 fF is to VSS, 18.2 and 17.4 fF are
to the bodies of A and B (bna, bnb), 13.0 fF is to RFIN and 5.0 fF is to Y
and S, which is held as coupling. RFIN holds CIN's bottom plate of
48.3 fF, so its wiring is 38.9 fF against 15 fF. The sum over the five
cells is listed below. It holds every budgeted net, but none of the wiring
between the cells, which the assembled LNA will add.

========  ===========  ===========  ==========
Net       Figure (fF)  Budget (fF)  Over (fF)
========  ===========  ===========  ==========
RFIN      87.2         63.3         23.9
X         112.4        35.0         77.4
Y         93.8         10.0         83.8
Z         66.7         10.0         56.7
S         111.2        15.0         96.2
RFOUT     52.7         10.0         42.7
PGA       52.6         18.6         34.0
PGB       52.4         16.3         36.1
PGC1      34.6         8.9          25.6
PGL       35.9         8.9          27.0
PGC2      23.4         8.0          15.5
PGD       50.5         17.8         32.6
X:Y       2.7          1.0          1.7
X:S       2.3          1.0          1.3
========  ===========  ===========  ==========

Every figure is over its budget, so the target fails, as expected of the
cells as drawn, whose terminals all run to trunk columns. The inner nets
are furthest over: S, Y and Z carry 6 to 9 times their budget, and the
budgets of 10 to 15 fF on them are the ones that the gain row at ss_hot
needs. Nets are summed by name, so the internal joints of the rppd banks,
which Magic names by position (net_3_2_0) and which recur from cell to
cell, are also added together in the report's table of every net. No
budgeted net is among them.

The extraction was checked against the kit's values on a lone Metal2 line
of 100 um by 1 um, away from anything else. Magic gave 8.847 fF, and the
kit's typical Metal2 values give 1.818 fF of area (18.180 aF/um2) and
7.029 fF of edge (34.798 aF/um), 8.847 fF in all (tests/parasitics.test,
parasitics-metal2-line).

7 Not built
===========

The assembly of the lna cell from the stage cells, its routing and its
extraction are not drawn yet, so every row of the LNA is still judged on
the schematic. The VDD and VSSS trunks carry the stage currents, several
mA in the input array, on 0.8 um of Metal3, and each Metal2 row meets its
trunk through a single via, so neither current density nor the wiring's
resistance has been judged. The stage cells are
not simulated after extraction.
