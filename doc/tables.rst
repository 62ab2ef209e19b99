.. ============================================================================
..  tables.rst      device tables, headroom and the body divider
.. ============================================================================

========================================
Device tables, headroom and body divider
========================================

The sizing of the LNA starts from tables that ``fanlnasizer tables`` writes
at each of the seven corners of the specification. Each corner takes six
ngspice runs: sg13_lv_nmos (10 um, 4 fingers) and sg13_lv_pmos (20 um,
8 fingers) at L = 0.13 um and 0.5 um, swept in VGS from 0 to VDD in 10 mV
steps at body biases of 0 to 0.6 V in 0.1 V steps with VDS = VDD/2, the
body-source junctions of the main, dummy and gate devices against forward
voltage, and the unit cell sfbb_inv with IN tied to OUT against the rail
that feeds it, divider included. The 42 runs share the cores, one ngspice
thread a run in a folder of its own, and take about 4 s on 8 cores. The
tables are written under build/tables/CORNER/.

Every figure below was read from the tables of one run of
``fanlnasizer tables`` on the committed netlist. The unit figures come from
``fanlnasizer report``, the divider figures from ``fanlnasizer divider``.


1 Unit inverter at the supply
=============================

With its rail at the 1.2 V supply and IN at its trip point, the unit draws
the current and gives the gm listed below (``fanlnasizer report``). The
current includes the divider. gm is the sum of the NMOS and PMOS gm, read
from the device tables at the trip point and at the body voltages that the
inverter table gives. fT is that of the main devices at the same bias.

=========  ========  ========  =======  =========  ========  ========
Corner     Current   Trip      gm       gm/ID      fT NMOS   fT PMOS
           (mA)      (V)       (mS)     NMOS (/V)  (GHz)     (GHz)
=========  ========  ========  =======  =========  ========  ========
tt         0.397     0.613     6.29     8.37       38.1      19.6
tt_cold    0.307     0.617     5.78     9.84       33.8      18.3
tt_hot     0.555     0.618     6.70     6.29       40.4      21.3
ss_cold    0.156     0.609     3.78     12.73      23.0      12.7
ss_hot     0.340     0.610     4.94     7.65       31.5      16.4
ff_cold    0.532     0.621     8.27     8.09       46.2      24.8
ff_hot     0.837     0.626     8.70     5.30       49.0      27.0
=========  ========  ========  =======  =========  ========  ========

On a fixed 1.2 V rail the unit current rises by a factor of 5.36 from
ss_cold to ff_hot, and its gm by a factor of 2.30. A stage fed straight
from the supply must therefore be budgeted at 5.4 times its ss_cold current
at ff_hot, which the 8 mA row of idd cannot carry.


2 Rail for a current
====================

A regulated rail holds the current instead. The table below gives the rail
at which the unit draws each current, read from the inverter tables by
``fanlnasizer report``. The body divider runs from the same rail, so its
bias scales with it.

=========  =======  =======  =======  =======  =======
Corner     0.1 mA   0.2 mA   0.3 mA   0.4 mA   0.5 mA
=========  =======  =======  =======  =======  =======
tt         0.961    1.068    1.142    1.202    1.252
tt_cold    1.028    1.127    1.196    1.252    1.299
tt_hot     0.845    0.964    1.048    1.114    1.171
ss_cold    1.140    1.238    1.307    1.363    above
ss_hot     0.967    1.087    1.172    1.240    1.299
ff_cold    0.920    1.017    1.086    1.140    1.186
ff_hot     0.731    0.850    0.931    0.996    1.052
=========  =======  =======  =======  =======  =======

'above' marks a current that the sweep does not reach at 1.4 V. The
currents are 10 to 50 uA per um of NMOS width.

The rail needed at ss_cold is the binding figure. Even 0.1 mA, a quarter
of the tt unit current at 1.2 V, needs 1.14 V there, which is above the
1.1 V that specs/lna.spec allows the regulated rail (rail_max) under a
0.1 V dropout. At a 1.1 V rail the unit draws 0.072 mA at ss_cold, 0.24 mA
at tt and 0.60 mA at ff_hot. The next sizing step must therefore widen the
devices of each stage rather than raise their current density, or raise
the forward bias, so that gm at ss_cold comes from width.

At the rail of a given current, gm varies much less than at a fixed rail,
as the table below gives (``fanlnasizer report``, unit gm in mS).

=========  =======  =======  =======  =======  =======
Corner     0.1 mA   0.2 mA   0.3 mA   0.4 mA   0.5 mA
=========  =======  =======  =======  =======  =======
tt         2.64     4.13     5.33     6.31     7.16
tt_cold    2.84     4.45     5.71     6.76     7.68
tt_hot     2.36     3.70     4.73     5.59     6.33
ss_cold    2.84     4.40     5.62     6.62     above
ss_hot     2.31     3.61     4.61     5.41     6.08
ff_cold    2.94     4.58     5.89     7.00     7.98
ff_hot     2.44     3.84     4.93     5.84     6.62
=========  =======  =======  =======  =======  =======

At a held current the lowest gm falls at the hot corners (ss_hot), not at
ss_cold, because mobility falls with temperature. The gm spread at 0.3 mA
is 1.28 from ss_hot to ff_cold.


3 Body divider
==============

``fanlnasizer divider`` solves the loop of the divider at every corner from
the junction tables, for 0.35 V on each junction and 10 uA at tt (the
loop of equation 4.5 of the Low-Power Self-Forward-Body-Bias UWB CMOS LNA
thesis, section 4.2.3, with RT and RB added). It sizes RT, RM and RB as 7,
10 and 7 segments of rppd (w = 0.5 um, l = 10 um, 5.22 kohm at tt) and
gives the solution below.

=========  =========  =========  ==========  ==========  =========
Corner     VBS,N      VSB,P      NMOS main   PMOS main   Divider
           (mV)       (mV)       (nA)        (nA)        (uA)
=========  =========  =========  ==========  ==========  =========
tt         344.6      344.6      0.0009      0.022       9.44
tt_cold    345.3      345.3      2.9e-06     7.3e-06     9.53
tt_hot     344.0      342.6      3.37        30.5        9.26
ss_cold    344.1      344.1      2.7e-06     6.5e-06     8.65
ss_hot     343.2      341.8      3.29        28.1        8.42
ff_cold    345.9      345.9      3.2e-06     8.0e-06     10.57
ff_hot     344.5      343.1      3.42        33.2        10.28
=========  =========  =========  ==========  ==========  =========

The largest junction current is 33 nA, in the PMOS at ff_hot, against the
1 uA of row ibody.


4 Cross-checks
==============

Each kind of figure was compared once with a second ngspice simulation in
the tests. The table below gives the differences found.

==========================================  ============  ====================
Figure                                      Difference    Test
==========================================  ============  ====================
NMOS ID and gm, table row against an op     below 1e-4 %  mos-op-nmos
PMOS ID and gm, table row against an op     below 1e-4 %  mos-op-pmos
VBS,N and VSB,P, ff_hot, against an op      0.03 mV       divider-cell-ff-hot
VBS,N and VSB,P, ss_cold, against an op     0.03 mV       divider-cell-ss-cold
main junction currents at ff_hot            0.08 %        divider-cell-ff-hot
unit current at 1.2 V, tt                   0.06 %        unit-gm-ft
unit gm at 1.2 V, tt                        0.4 %         unit-gm-ft
NMOS fT against PSP's fug                   0.4 %         unit-gm-ft
current at the rail given for 0.3 mA        0.07 %        unit-rail
==========================================  ============  ====================

The device check uses the same models as the tables, so it covers the
scaling by width, the gm/ID and the sign of the PMOS, not the models. At
ss_cold the junction currents are near 1e-15 A and only the body voltages
are compared.
