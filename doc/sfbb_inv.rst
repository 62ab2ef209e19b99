.. ============================================================================
..  sfbb_inv.rst      datasheet of the unit SFBB inverter
.. ============================================================================

================================================
sfbb_inv, unit self-forward-body-biased inverter
================================================

sfbb_inv is the complementary inverter from which every stage of the LNA is
tiled. Its sg13_lv_nmos (10 um, 4 fingers) sits in its own isolbox with body
BN, and its sg13_lv_pmos (20 um, 8 fingers) sits in its own n-well with body
BP, both at L = 0.13 um with one dummy finger at each end. A string of rppd
segments RT, RM and RB from VDD to VSS sets BP 0.35 V below VDD and BN
0.35 V above VSS, and a cap_cmim of about 1 pF bypasses each body. A CMOS
transmission gate opens RM in its middle when PD is asserted, so RT returns
BP to VDD and RB returns BN to VSS. A closed P+ guard ring tied to VSS
surrounds the isolbox and the n-well.

``fanlnasizer cell -spec specs/sfbb_inv.spec`` writes sch/sfbb_inv.spice,
sch/sfbb_inv_klayout.spice and build/layout/sfbb_inv.place, and
``make layouts`` draws build/gds/sfbb_inv.gds with the PDK's PCells.


1 Ports
=======

The cell has the ports below. BN and BP are labelled in the top cell so that
testbenches can probe them.

========  =========  ==========================================
Port      Direction  Function
========  =========  ==========================================
IN        input      inverter input
OUT       output     inverter output
PD        input      power-down, asserted high, opens RM
PDB       input      complement of PD
VDD       supply     1.2 V, also the isolbox ring
VSS       supply     ground, substrate and guard ring
========  =========  ==========================================


2 Body divider
==============

The divider holds 7, 10 and 7 segments of rppd (w = 0.5 um, l = 10 um) for
RT, RM and RB, which ``fanlnasizer cell`` derives from a target of 0.35 V on
each junction and 10 uA at tt. With the junction currents taken from the
device tables, ``fanlnasizer divider`` solves the loop at every corner, and
the testbench inv_dc measures the same nodes on the extracted netlist. The
table below gives both. The divider column comes from ``fanlnasizer
divider`` on build/tables, the testbench columns from the signoff run of
section 4.

=========  ==============  ==============  ============  ============
Corner     VBS,N divider   VSB,P divider   BN inv_dc     VDD - BP
           (mV)            (mV)            (mV)          inv_dc (mV)
=========  ==============  ==============  ============  ============
tt         344.6           344.6           344.6         344.6
tt_cold    345.3           345.3           345.2         345.2
tt_hot     344.0           342.6           342.2         343.1
ss_cold    344.1           344.1           344.1         344.1
ss_hot     343.2           341.8           341.3         342.3
ff_cold    345.9           345.9           345.9         345.9
ff_hot     344.5           343.1           342.9         343.5
=========  ==============  ==============  ============  ============

The divider draws 8.4 uA (ss_hot) to 10.6 uA (ff_cold) because the rppd
sheet resistance follows the resistor corner.


3 Testbench inv_dc
==================

benches/sfbb_inv_dc.tcl is the project's command testbench of the cell. It
reads the netlist that signoff hands it, picks every sg13_lv_nmos whose body
is BN and every sg13_lv_pmos whose body is BP (extracted pieces such as
bn__1 included), closes IN to OUT through 100 kohm, and runs two operating
points, one enabled (PD = 0) and one powered down (PD = VDD). It prints the
figures below.

===========  ====  ====================================================
Figure       Unit  Meaning
===========  ====  ====================================================
ibody_ua     uA    largest magnitude of ijs or ijd of any picked device, enabled
vj_pd_mv     mV    largest forward bias of any picked junction, PD asserted
vbn_v        V     BN, enabled
vbp_v        V     BP, enabled
vbn_pd_v     V     BN, PD asserted
vbp_pd_v     V     BP, PD asserted
===========  ====  ====================================================

vj_pd_mv is negative when every junction is reverse biased, so the
configuration lists it under as_printed. The testbench fails on a missing
variable or netlist, a netlist with no NMOS on BN or no PMOS on BP, an
ngspice error line, and a probe that is missing or not a number.

ibody_ua was compared with a second simulation. With the bodies of XMN and
XMP fed through 0 V sources (tests/cases/sfbb_inv_split.spice), the source
current agrees with ijs + ijd of each device within 2 percent at ff_hot
(test cross-check-body of tests/sfbb_inv_dc.test).

vj_pd_mv was compared with a hand calculation at ff_hot. With PD asserted
the open transmission gate still leaks from MP to MN, and this current flows
through RT and RB, so BP sits below VDD and BN above VSS by the leakage
times 7 segments. The NMOS table at L = 0.5 um and VGS = 0 gives
34 nA/um at VDS = 0.6 V (build/tables/ff_hot/nmos_l0.5.tbl) and the PMOS
table 1.2 nA/um, so the 2 um and 4 um gate devices leak 73 nA. Through
7 x 4.79 kohm this gives 2.5 mV, against the 2.93 mV that inv_dc printed,
whose gate sees 1.2 V rather than 0.6 V and so leaks more.


4 Sign-off
==========

``signoff run signoff/lna.toml`` (signoff 1.6c) passed the PDK's KLayout
DRC, the Magic and netgen LVS (34 devices and 6 ports) and the extraction
(142.3 fF of wiring, no wire resistance) of sfbb_inv. The cell measures
5506 um2. The rows of the cell were met at all seven corners on the
extracted netlist, as the table below gives.

=========  ============  ============
Corner     sfbb_ibody    sfbb_vj_pd
           (uA, max 1)   (mV, max 50)
=========  ============  ============
tt         6.6e-06       0.022
tt_cold    6.7e-09       0.0004
tt_hot     0.0715        1.16
ss_cold    6.2e-09       0.00005
ss_hot     0.0696        0.405
ff_cold    7.3e-09       0.0023
ff_hot     0.0729        2.93
=========  ============  ============

The PDK's KLayout LVS (``layout/lvs_klayout.sh sfbb_inv``, run_lvs.py in
deep mode) matches the same GDS against sch/sfbb_inv_klayout.spice, which
adds the isolbox as the three-terminal device that the PDK's deck extracts.

The fault gates_swapped (tests/faults/gates_swapped.patch) swaps PD and
PDB on the transmission gate in both the netlist and the placement writer,
so the cell still passes LVS but PD high closes RM. signoff's fault check
found it through sfbb_vj_pd at every corner (342.3 to 345.9 mV against the
50 mV limit).


5 Crossings outside the corners
===============================

``tclsh benches/crossings.tcl`` ran inv_dc once on the extracted netlist at
the crossings that the specification's ranges allow but its seven corners
leave out. It is not part of CI. Every crossing meets both rows, as the
table below gives.

==============  ===  ====  =====  ====  ==========  =========  ======  ======
Crossing        MOS  R, C  T (C)  VDD   ibody (uA)  vj_pd      BN (V)  BP (V)
                                  (V)               (mV)
==============  ===  ====  =====  ====  ==========  =========  ======  ======
ss_cold_1v0     ss   wcs   -40    1.0   1.2e-09     0.00004    0.2801  0.7199
ff_hot_1v0      ff   bcs   125    1.0   0.0137      2.70       0.2849  0.7153
ss_cold_bcs     ss   bcs   -40    1.2   6.0e-09     0.00004    0.3428  0.8572
ss_hot_bcs      ss   bcs   125    1.2   0.0673      0.334      0.3402  0.8591
ff_cold_wcs     ff   wcs   -40    1.2   7.4e-09     0.003      0.3466  0.8534
ff_hot_wcs      ff   wcs   125    1.2   0.0744      3.48       0.3436  0.8556
ff_hot_wcs_1v0  ff   wcs   125    1.0   0.0141      3.21       0.2860  0.7143
sf_hot          sf   typ   125    1.2   0.0712      0.714      0.3421  0.8572
fs_hot          fs   typ   125    1.2   0.0718      1.89       0.3424  0.8567
==============  ===  ====  =====  ====  ==========  =========  ======  ======

At 1.0 V the divider scales the body bias down to about 0.28 V, which the
stretch rows at 1.0 V will have to carry.


6 Limits of the checks
======================

Magic gives the whole diffusion area of a net to one device on that net.
In the extracted netlist one NMOS dummy on VSS carries as = 37.2 pm2 and
ps = 208 um, and one PMOS dummy on VDD carries as = 17.2 pm2, where the
KLayout extraction gives 1.3 pm2 to the pair of dummies. Its source junction
therefore reads 72.9 nA at ff_hot, against 1.3 nA for the other dummy, so
sfbb_ibody is pessimistic by a factor of about 50 at the hot corners. The
row holds with that margin, so nothing is pending.

The PDK's KLayout deck connects nBuLay to no other layer, so the nBuLay
terminal of the extracted isolbox is a net of its own (NBL in
sch/sfbb_inv_klayout.spice). Neither LVS sees a device on the isolbox ring,
so neither would flag a ring that is not tied to VDD. The tie is drawn by
the placement, and no check covers it yet.
