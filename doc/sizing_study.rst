.. ============================================================================
..  sizing_study.rst      first sizing study of the LNA on its schematic
.. ============================================================================

===========================================
First sizing study of the LNA, schematic
===========================================

The LNA is the noise-cancelling chain of the architecture: CIN into node
X, stage A with its feedback resistor RF from Y to X, stage B from X to the
summing node S, the C path (C1 from Y into the diode load L at Z, then C2
from Z to S) and stage D with RD from RFOUT to S, and RG switched across RD
for the low-gain step. Every stage is a complementary inverter whose NMOS
has its own body BNx and whose PMOS has its own body BPx, each biased
forward by a divider RT, RM, RB hung from the stage rail, with RM opened by
a transmission gate when PD is asserted.

This study built one of the two bias schemes of the plan: one PMOS current
source a stage rail, mirrored from a constant-gm reference with an rppd
resistor, each rail bypassed by cap_cmim. EN and PD switch the reference
and pull the rails to VSS, and PD overrides EN. The regulated rail with a
replica and an error amplifier and the single non-inverting C path are not
built yet, so the choice between the schemes and between the C paths is
still open. ``fanlnasizer solve`` predicts the figures of a sizing from the
tables (section 3), but it does not size yet.

``fanlnasizer netlist -sizes FILE`` writes sch/lna.spice from a sizing file,
and ``fanlnasizer corners`` runs the sp, noise, dc and ip3 testbenches at
the seven corners through ``signoff sim --schematic``. Every figure below
comes from those two commands. The attempts run through
``specs/study/run.sh``, the chosen design through ``fanlnasizer corners``
after ``fanlnasizer netlist``.


1 Attempts
==========

Each attempt is a sizing file. Stage sizes are in units of a 10 um NMOS and
a 20 um PMOS at L = 0.13 um. The table below gives what each attempt
changed.

==========  ===================================  =====================================
Attempt     Sizing file                          Change and reason
==========  ===================================  =====================================
1           specs/study/attempt_1.spec           A 3, B 4, C1 1, L 0.5, C2 0.5, D 3,
                                                 RF 300 ohm, sources for 150 uA a unit,
                                                 so that every source stays saturated
2           specs/study/attempt_2.spec           sources for 400 uA a unit and B 5, to
                                                 raise gm at the cost of rail headroom
3           specs/study/attempt_3.spec           A 2, B 8, L and C2 0.25, RF 500 ohm,
                                                 to cut the noise of B and A
4           specs/study/attempt_4.spec           as 3, with D 5 and sources for 600 uA
                                                 a unit, for gain at ss_cold
5 (chosen)  specs/lna_sizes.spec                 as 4, with RG of 200 ohm, for a larger
                                                 gain step
==========  ===================================  =====================================

Every attempt was run with the same netlist writer, in which the rails
float in power-down and the reference resistor sits under a switch (see
section 3). The worst corner of each row is given below for each attempt.
S11 and NF are the worst points from 3 to 5 GHz, gain the least.

==========  =========  =========  =========  =========  =========
Attempt     S11 (dB)   Gain (dB)  NF (dB)    Idd (mA)   Ipd (uA)
==========  =========  =========  =========  =========  =========
1           -4.87      -1.62      12.92      2.00       0.20
2           -6.89      6.78       9.24       4.55       0.46
3           -4.73      9.04       7.05       5.07       0.50
4           -4.66      12.38      6.05       7.35       0.81
5           -4.65      12.40      6.05       7.35       0.81
limit       -10        14         4.5        8          1
==========  =========  =========  =========  =========  =========

Gain and NF improve with width and current until the current at ff_hot
nears the 8 mA row, while S11 gets worse. No attempt meets S11, gain or NF
at every corner. RG of 200 ohm in place of 600 ohm lowers the low-step gain
by 0.4 to 2.5 dB only, from 17.7 to 20.8 dB down to 16.8 to 19.0 dB.


2 Chosen design at every corner
===============================

Attempt 5 is committed as specs/lna_sizes.spec. Its figures at every corner
are given below (``fanlnasizer corners``).

=============  =======  =======  =======  =======  =======  =======  =======
Figure         tt       tt_cold  tt_hot   ss_cold  ss_hot   ff_cold  ff_hot
=============  =======  =======  =======  =======  =======  =======  =======
s11_db         -4.99    -4.87    -5.10    -4.65    -4.88    -5.19    -5.36
gain_db        17.09    16.46    17.21    12.40    14.54    19.27    19.09
peaking_db     2.82     2.92     2.76     3.93     3.61     2.16     2.04
gain_low_db    18.17    18.69    17.27    17.36    16.79    19.02    17.54
nf_db          4.52     4.01     5.33     4.96     6.05     3.38     4.81
iip3_dbm       -7.70    -7.54    -8.77    -6.65    -6.78    -8.76    -11.33
idd_ma         4.16     3.39     5.48     2.06     3.81     4.95     7.35
ipd_ua         0.003    0.0005   0.292    0.0001   0.140    0.002    0.809
ibody_ua       0.001    7e-07    0.616    9e-07    0.744    5e-07    0.508
vj_pd_mv       17.6     0.0003   16.9     0.0001   15.4     0.001    11.8
=============  =======  =======  =======  =======  =======  =======  =======

IIP3 is taken from two tones of -40 and -35 dBm, where the third-order
products rise 2.97 to 3.11 dB per dB.


3 Prediction against simulation
===============================

``fanlnasizer solve`` predicts the figures of a sizing file from the
tables. Each stage is a unit inverter scaled by its units, biased at the
rail that gives it its unit current, or at the 1.1 V rail_max of
specs/lna.spec when the current needs more. Its gm, gds and capacitances
come from the device tables at the trip point. A nodal analysis of the
high-gain step at 3, 4 and 5 GHz gives S11, gain and NF, with channel
noise of 4kT gm at the corner's temperature and the thermal noise of RF and
RD. The table below sets the prediction for attempt 5 against the
simulation of section 2.

=========  ==============  ==============  ==============  ==============
Corner     S11 (dB)        Gain (dB)       NF (dB)         Idd (mA)
           predicted, sim  predicted, sim  predicted, sim  predicted, sim
=========  ==============  ==============  ==============  ==============
tt         -5.01, -4.99    17.12, 17.09    4.35, 4.52      3.96, 4.16
tt_cold    -4.74, -4.87    15.00, 16.46    4.22, 4.01      2.77, 3.39
tt_hot     -5.37, -5.10    18.94, 17.21    4.60, 5.33      6.22, 5.48
ss_cold    -4.26, -4.65    6.45, 12.40     6.76, 4.96      1.18, 2.06
ss_hot     -4.70, -4.88    14.25, 14.54    5.93, 6.05      3.52, 3.81
ff_cold    -5.53, -5.19    20.59, 19.27    2.98, 3.38      5.36, 4.95
ff_hot     -5.67, -5.36    22.34, 19.09    3.71, 4.81      9.88, 7.35
=========  ==============  ==============  ==============  ==============

At tt the prediction lies within 0.2 dB of the simulation in every
figure. At the other corners the current is the error. The stage sources
of attempt 5 run partly in their linear region, so the simulated rail rises
above 1.1 V at ss_cold and falls below it at ff_hot, where the reference
current limits it. The solver does not model the sources or the law of the
reference yet, which is the case of DR16. Its condition (1) asks for
0.84 mS in C2 at tt, 0.18 units against the 0.25 units of the smallest
tile. The refinement with at most eight ngspice runs is not built yet.

The prediction also splits F - 1 by source. For attempt 5 at tt, stage B
gives 0.87 of it at 3 GHz and 1.08 at 5 GHz, stage D 0.12 and 0.34, RF
0.10 and 0.08, and the residual of A, the C path and RD together less than
0.2 (``fanlnasizer solve``, last lines of build/solve/predicted.txt). The
noise of A is cancelled, and the noise of B itself sets NF.

``fanlnasizer solve -search`` scans stage sizes with C2 from condition (1)
and ranks them by their excess over rows s11, gain, nf and idd. Because the
prediction holds only at tt, the scan below was run at tt alone:

    fanlnasizer/fanlnasizer solve -corners tt -search "a {3 4 5} b {4 6 8} c1 {1 2} l {0.25 0.5} d {3 5} rf {200 300 500}"

Of its 216 candidates, the only one with NF at or below 4.5 dB and gain of
at least 14 dB has S11 of -5.4 dB (A 3, B 8, C1 2, L 0.5, C2 0.25, D 5,
RF 500 ohm). The candidates with S11 at or below -9 dB have NF of 6.5 dB
and more, and those at or below -10 dB (B of 4 units) have NF of 7.8 dB.
The gate capacitance of B that a low NF needs is what spoils the match, at
tt already.


4 Findings
==========

The supply current follows the constant-gm reference, which in moderate
inversion draws more current hot. The chain draws 1.76 times its tt current
at ff_hot (7.35 against 4.16 mA) and half of it at ss_cold, which confirms
the case of DR16. The tt budget must therefore come from ff_hot.

The stage sources need headroom above the rail. At ss_cold the unit needs a
rail of 1.14 V for 0.1 mA (doc/tables.rst), so every source runs in its
linear region there, and the current at ss_cold is set by the rail rather
than by the reference. Gain at ss_cold is the binding row of the gain.

The body dividers hang from the stage rails with 0.42 of the rail on each
junction, so the forward bias rises where the rail rises, at the slow and
cold corners, and the junctions limit it at the hot ones. The largest
junction current is 0.74 uA at ss_hot.

S11 is the row furthest from its limit. It is best in attempt 2, with B of
5 units, and worst with B of 8 units, so the gate capacitance of B, sized
for noise, sets the match. S11 and NF pull B in opposite directions.

The gain step moves the gain by 1 to 4 dB, far less than the ratio
RD/(RD || RG) of 12 dB. The loop gain of D is too low for RD to set the
transimpedance, so the current of B and C2 divides between the input of D
and their own output resistance, and a smaller RD also takes a larger share
of it. The low-gain window needs a D with much more loop gain.

In the first netlist of the study the rails were pulled to VSS in
power-down, and the design drew 1.50 uA at ff_hot. The pull-downs carried
the leakage of the stage sources, and the reference's NMOS MR2 leaked
through the pull-up of its gate line. The rails now float in power-down
instead, and the reference resistor sits under a switch, which gives
0.81 uA. A series switch above each source, tried with the pull-downs in
place, left the current above 1 uA and cost gain at ss_cold, so it was left
out.


5 Not built yet
===============

The items below are still to come, in the order of the plan.

- The sizing part of the solver, with the law of the reference, the
  stage sources and the refinement by ngspice runs.
- The regulated rail with a replica inverter and an error amplifier.
- The single non-inverting C path.
- sch/lna_klayout.spice with one isolbox for each NMOS tile, which needs
  the placement of the tiles.
- The sizing of RG and the stacking of the stage sources.
