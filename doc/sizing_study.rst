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
built yet, and neither is the solver, so the choice between the schemes
and between the C paths is still open.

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
4 (chosen)  specs/lna_sizes.spec                 as 3, with D 5 and sources for 600 uA
                                                 a unit, for gain at ss_cold
==========  ===================================  =====================================

The worst corner of each row is given below for each attempt. S11 and NF
are the worst points from 3 to 5 GHz, gain the least.

==========  =========  =========  =========  =========  =========
Attempt     S11 (dB)   Gain (dB)  NF (dB)    Idd (mA)   Ipd (uA)
==========  =========  =========  =========  =========  =========
1           -5.07      -0.28      12.49      2.14       0.89
2           -6.81      7.81       9.05       4.74       1.14
3           -4.59      9.98       6.89       5.28       1.19
4           -4.54      13.07      5.96       7.59       1.50
limit       -10        14         4.5        8          1
==========  =========  =========  =========  =========  =========

Gain and NF improve with width and current until the current at ff_hot
reaches the 8 mA row, while S11 gets worse. No attempt meets S11, gain or
NF at every corner.


2 Chosen design at every corner
===============================

Attempt 4 is committed as specs/lna_sizes.spec. Its figures at every corner
are given below (``fanlnasizer corners``).

=============  =======  =======  =======  =======  =======  =======  =======
Figure         tt       tt_cold  tt_hot   ss_cold  ss_hot   ff_cold  ff_hot
=============  =======  =======  =======  =======  =======  =======  =======
s11_db         -4.93    -4.79    -5.04    -4.54    -4.78    -5.18    -5.34
gain_db        17.71    17.09    17.77    13.07    15.17    19.86    19.59
peaking_db     2.66     2.75     2.61     3.65     3.39     2.05     1.93
gain_low_db    21.49    21.32    21.14    18.84    19.88    22.74    21.87
nf_db          4.44     3.94     5.25     4.87     5.96     3.30     4.74
idd_ma         4.30     3.49     5.63     2.11     3.90     5.14     7.59
ipd_ua         0.010    0.001    0.565    0.0003   0.241    0.004    1.50
ibody_ua       0.001    7e-07    0.636    1e-06    0.763    5e-07    0.530
=============  =======  =======  =======  =======  =======  =======  =======

IIP3 is taken from two tones of -40 and -35 dBm, where the third-order
products rise 3.0 to 3.1 dB per dB. At ff_hot it is -11.7 dBm
(``signoff sim signoff/lna.toml ip3 --schematic --corner ff_hot``).


3 Findings
==========

The supply current follows the constant-gm reference, which in moderate
inversion draws more current hot. The chain draws 1.77 times its tt current
at ff_hot (7.59 against 4.30 mA) and half of it at ss_cold, which confirms
the case of DR16. The tt budget must therefore come from ff_hot.

The stage sources need headroom above the rail. At ss_cold the unit needs a
rail of 1.14 V for 0.1 mA (doc/tables.rst), so every source runs in its
linear region there, and the current at ss_cold is set by the rail rather
than by the reference. Gain at ss_cold is the binding row of the gain.

The body dividers hang from the stage rails with 0.42 of the rail on each
junction, so the forward bias rises where the rail rises, at the slow and
cold corners, and the junctions limit it at the hot ones. The largest
junction current is 0.76 uA at ss_hot.

S11 is the row furthest from its limit. It is best in attempt 2, with B of
5 units, and worst with B of 8 units, so the gate capacitance of B, sized
for noise, sets the match. S11 and NF pull B in opposite directions.

The gain step moves the gain by only about 3 dB, because RG of 600 ohm
across RD of 600 ohm is in series with the feedback loop of D. RG is not
sized yet.

Power-down draws 1.50 uA at ff_hot, the leakage of the stage sources whose
gates are pulled to VDD. The sources are not stacked yet.


4 Not built yet
===============

The items below are still to come, in the order of the plan.

- The solver of section 4 of the architecture, with its predicted figures.
- The regulated rail with a replica inverter and an error amplifier.
- The single non-inverting C path.
- sch/lna_klayout.spice with one isolbox for each NMOS tile, which needs
  the placement of the tiles.
- The sizing of RG and the stacking of the stage sources.
