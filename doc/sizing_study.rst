.. ============================================================================
..  sizing_study.rst      sizing studies of the LNA on its schematic
.. ============================================================================

======================================
Sizing studies of the LNA, schematic
======================================

The LNA is the noise-cancelling chain of the architecture: CIN into node
X, stage A with its feedback resistor RF from Y to X, stage B from X to the
summing node S, the C path (C1 from Y into the diode load L at Z, then C2
from Z to S) and stage D with RD from RFOUT to S. Every stage is a
complementary inverter whose NMOS has its own body BNx and whose PMOS has
its own body BPx, each forward biased by a rppd divider with RM opened by a
transmission gate when PD is asserted.

In the chosen design every stage runs from VDD, and the PMOS of each stage
is the current source of that stage (split gates). Its gate PGx is held by
a PMOS diode at PB through 20 kohm of rppd and takes the signal of the stage
input through cap_cmim, so the PMOS carries signal as in an inverter while
its current is set by the mirror. The NMOS of each stage self-biases at the
gate-source voltage of that current (A through RF, L as a diode, D through
RD), so every node of the chain sits near 0.6 V and every stage source keeps
about 0.6 V across it. The diode current is the sum of a constant-gm core
and a VGS/R core, which run opposite ways with temperature. Every stage
NMOS returns to VSS through a stack of two NMOS switches (VSSS), which cut
the leakage of the wide stage PMOS in standby and power-down. RG is coupled
to S and RFOUT through cap_cmim and switched by an NMOS whose terminals rppd
holds at VSS.

Every figure below comes from ``specs/study/run.sh``, which writes each
sizing file with ``fanlnasizer netlist`` and runs the sp, noise, dc and ip3
testbenches at the seven corners through ``signoff sim --schematic``
(``fanlnasizer corners``), and from ``fanlnasizer probe`` and
``fanlnasizer solve``. The runs were made on the committed tree of this
study; their tables are written under build/study/.


1 First study
=============

The first study drew one PMOS source above each stage rail, mirrored from a
constant-gm reference (scheme ``sources``). Its five attempts are kept as
specs/study/first/attempt_1.spec to attempt_5.spec, with attempt 5 as its
chosen design. The worst corner of each row is given below
(``specs/study/run.sh specs/study/first``). The source margin is the
smallest VSD - VDSAT of the rail sources, from the dc testbench.

==========  =========  =========  =========  =========  ===================
Attempt     S11 (dB)   Gain (dB)  NF (dB)    Idd (mA)   Source margin (mV)
==========  =========  =========  =========  =========  ===================
1           -4.87      -1.62      12.92      2.00       -213.6 to -16.9
2           -6.89      6.78       9.24       4.55       -315.4 to -126.2
3           -4.73      9.04       7.05       5.07       -316.3 to -126.7
4           -4.66      12.38      6.05       7.35       -352.2 to -167.7
5           -4.65      12.40      6.05       7.35       -352.2 to -167.7
limit       -10        14         4.5        8          above 0
==========  =========  =========  =========  =========  ===================

Every rail source of every attempt runs in its linear region at every
corner. In attempt 5 at tt the sources have VSD of 128 to 142 mV against a
VDSAT of 377 mV, so the trip voltages and not the reference set the stage
currents.


2 The first design measured
===========================

``fanlnasizer probe`` measures the admittance at X by part (a 0 V source in
series with every terminal on X) and the share of F - 1 of every device
(the spectral noise of each generator), under the conditions of the noise
testbench. Its NF agrees with the noise testbench within 0.001 dB. The
table below sets its figures for attempt 5 beside the findings of the
architecture, section 1.7.

=========================================  ====================  ============================
Finding                                    Architecture, 1.7     Probe of attempt 5
=========================================  ====================  ============================
resistance at X, tt, 3 to 5 GHz            114 to 84 ohm         114.5 to 83.8 ohm
gmA RF                                     4.75                  9.48 mS x 499 ohm = 4.73
capacitance at X, tt, 3 to 5 GHz           570 to 480 fF         570.0 to 478.8 fF
part of stage B at 4 GHz                   526 fF                525.7 fF
Miller part of B at 4 GHz                  about 330 fF          331.6 fF
vS/vX at 4 GHz                             3.4 at 139 degrees    3.36 at 139.0 degrees
share of F - 1 from B, tt, 3 and 5 GHz     0.97 and 1.17         0.965 and 1.168
share from B, ss_hot, 3 and 5 GHz          1.55 and 1.84         1.553 and 1.840
share from D and RD at 5 GHz               0.45 tt, 0.88 ss_hot  0.438 tt, 0.874 ss_hot
PMOS part of the noise of B                64 percent            61 to 63 percent
=========================================  ====================  ============================

Every finding is reproduced. D and RD together grow 2.3 times from 3 to
5 GHz rather than as f^2 (2.8 times), because RD alone grows only 1.4 times.
The first study's predictor, working from the tables, gave B 0.87 and 1.08
of F - 1 at 3 and 5 GHz at tt, D 0.12 and 0.34 and RF 0.10 and 0.08, within
0.1 of the probe.

The probe's resistance and capacitance at X are held against a hand
calculation from the operating point in tests/probe.test: RIN =
(RF + RY)/(1 + gmA RY) gives 125.1 ohm against 114.5 ohm measured at 3 GHz,
and the sum of the gate capacitances, the Miller terms and the Miller term
of RF (-Im(vY/vX)/(omega RF)) gives 573 fF against 570 fF.


3 Bias schemes compared
=======================

The three schemes were run on the same stages (A 5, B 3.5, C1 1.5, L 0.75,
C2 0.75 and D 4 units, RF 250 ohm, RD 500 ohm): one PMOS source above each
stage rail at the tt current of the split design and at 70 uA a unit; a
regulated rail VDDI, held by an error amplifier and a 400 um pass device at
the rail of a replica fed from the summed reference; and split gates. The
worst corner of each row is given below (``specs/study/run.sh
specs/study/second``). The faulted S11 is that of the same sizing with
stage A halved (the half_width fault).

========================  =======  =======  =====  =====  =======  ============  =============
Scheme (sizing file)      S11      Gain     NF     Idd    IIP3     Source        S11, A
                          (dB)     (dB)     (dB)   (mA)   (dBm)    margin (mV)   halved (dB)
========================  =======  =======  =====  =====  =======  ============  =============
rail sources              -8.69    4.41     11.79  5.40   -8.83    -323.6        -5.62
(bias_sources)
rail sources, 70 uA       -4.38    -10.01   18.62  1.30   -11.10   -140.3        -3.04
(bias_sources_saturated)
regulated rail            -7.51    1.23     12.41  5.38   -7.56    -46.1         -5.21
(bias_regulated)
split gates               -13.62   15.96    8.65   7.17   -8.47    261.9         -9.09
(split_base)
limit                     -10      14       4.5    8      -10      above 0       above -10
========================  =======  =======  =====  =====  =======  ============  =============

Both the rail sources and the regulated rail fail at ss_cold for the same
reason: a device above the inverter takes headroom that the inverter needs
there. A unit at 1.2 V needs a rail of 1.14 V for 0.1 mA at ss_cold
(Device and stage tables, headroom and body divider, section 2), so every rail source and the pass device run in their
linear region, and the chain falls to 1.4 to 1.6 mA and 1 to 4 dB of gain.
The regulated rail is also limited at tt, because the PMOS mirror that
feeds its replica sits 0.15 V below VDD. Lowering the current does not
help the rail sources: their mirror devices run at the reference's density,
with a VDSAT of 474 mV at ss_hot, so they stay in their linear region even
at 70 uA a unit. Split gates keep every stage source at 200 to 360 mV of
margin at every corner, because each source stands alone between VDD and
the stage output.

With split gates, halving stage A halves its PMOS source and its current,
so gmA halves with the width and the faulted S11 leaves the limit at every
corner. With the rail sources the halved stage kept its current, which is
the case of DR22.

The current of the split scheme follows the summed reference and the mirror
of the stage PMOS, and its spread comes mostly from the rppd corners (wcs at
ss, bcs at ff). The chosen design draws 6.84 mA at tt and 7.60 mA at
ff_hot (1.11 times), and 6.13 mA at ss_cold (section 6). The tt budget is
therefore taken as the ff_hot current less the margin of specs/lna.spec
(0.3 mA), divided by 1.11.


4 Attempts at NF
================

The first split sizing that met the rows (split_base) gave NF of 8.65 dB
at ss_hot and 6.43 dB at tt. Five attempts with different means followed.
Each is a sizing file in specs/study/second, and its worst figures are
given below (``specs/study/run.sh specs/study/second``).

=============================  =======  =======  =====  =====  =====  =======  =======
Attempt (sizing file)          S11      Gain     NF     NF at  Idd    IIP3     Peaking
                               (dB)     (dB)     (dB)   tt     (mA)   (dBm)    (dB)
=============================  =======  =======  =====  =====  =====  =======  =======
split_base                     -13.62   15.96    8.65   6.43   7.17   -8.47    2.55
1 bias law spent hot           -13.69   16.40    8.48   6.42   7.96   -8.00    2.51
(nf_1_law)
2 half PMOS in B               -12.32   16.52    7.75   5.83   7.55   -8.38    3.06
(nf_2_half_b)
3 strong A, C path at (1)      -10.88   14.09    8.96   7.05   7.74   -7.31    2.40
(nf_3_strong_a)
4 B widened to the S11 margin  -11.96   16.70    7.68   5.78   7.01   -8.14    3.52
(nf_4_wide_b)
5 follower C path              -11.65   15.52    8.24   6.72   7.59   -8.28    1.01
(nf_5_follower)
chosen, from the solver        -11.51   16.12    7.91   6.03   7.60   -8.64    0.91
(specs/lna_sizes.spec)
=============================  =======  =======  =====  =====  =====  =======  =======

The attempts and what limited each are listed below.

1. A bias law that spends more current hot: the constant-gm share of the
   reference was raised (5 output fingers against 2 of the VGS/R core) and
   the sink cut, which lifts the hot corners' current. NF at ss_hot fell by
   0.17 dB. The current at ff_hot rose to 7.96 mA, so the 8 mA row stopped
   the law. A law that senses process through a threshold, as the
   architecture suggests, would add current at ss, but the reference's
   resistor is wcs at ss and takes back what the threshold gives.
2. Half the PMOS width in B at twice the density, from a second mirror
   diode (half_pmos b): B's capacitance at X falls, so B could be widened
   to 6.5 units within the S11 margin. NF at ss_hot fell by 0.9 dB. The
   capacitance of B's NMOS at X then set the match again.
3. A stronger A (6 units, RF 350 ohm, gmA RF nearer RF/RS) with the C path
   at condition (1) (C2 of 0.25 units): NF rose to 8.96 dB and S11 left its
   margin. At condition (1) the C path carries little signal, so more of
   the signal current must come from B through X, and the larger A added
   capacitance at X.
4. B widened to the edge of the S11 margin with A narrowed and RD raised:
   NF at ss_hot fell by 0.97 dB to 7.68 dB. The S11 margin stopped it, and
   the gain peaked by 3.5 dB above the band.
5. The non-inverting C path of the architecture, section 1.1: a
   complementary source follower from Y into S (cpath {inversions 0}), its
   gates coupled to Y and biased a VGS above and a VSG below a replica of
   the level of S, in place of C1, L and C2. A search under the solver's
   bounds (S11 1.5 dB inside, peaking 1 dB) gave 8.24 dB at ss_hot and
   6.72 dB at tt. The follower carries no voltage gain, so B must carry
   more of the signal, and its own noise enters S directly. The C1, L and
   C2 path is kept because its worst NF over the seven corners is lower.

Every attempt above peaks by 2.4 to 3.5 dB over 0.1 to 20 GHz, because the
band sits on the roll-off of the chain. The solver holds peaking to 1 dB,
the project's row, and writes the chosen design (section 6), whose NF is
7.91 dB at ss_hot and 6.03 dB at tt. NF of 4.5 dB is missed at every
corner; the nearest is ff_cold at 4.80 dB.


5 Floor of NF
=============

The chosen design's noise by source is given below, as shares of F - 1 at
ss_hot (``fanlnasizer probe``, and ``fanlnasizer solve`` from the tables in
brackets).

==========  ===============  ===============
Source      3 GHz            5 GHz
==========  ===============  ===============
B           2.58 (2.54)      2.98 (2.96)
D           0.30 (0.29)      0.66 (0.65)
RD          0.33 (0.32)      0.41 (0.40)
C2          0.35 (0.34)      0.41 (0.40)
RF          0.25 (0.24)      0.23 (0.23)
C1          0.21 (0.20)      0.22 (0.22)
L           0.16 (0.15)      0.17 (0.16)
A           0.02 (0.01)      0.07 (0.06)
total       4.22 (4.14)      5.17 (5.09)
==========  ===============  ===============

The floor is worked from the tables at ss_hot, the corner of the worst NF.
Stage B presents 228 fF at X with its Miller terms and gives 22.3 mS, so
its gm over its capacitance at X is 15.6 GHz. The channel noise factor of
the tables is 0.90 for the NMOS and 1.55 for the PMOS at the stage density,
1.21 for B weighted by gm, and T/T0 is 1.373. With a matched real part, S11
of -11.5 dB (the limit less the layout margin) allows 351 fF at X at 5 GHz.
If B took all of it, gmB would reach 34.4 mS.

The low-frequency terms of B and RF alone, (T/T0)(RS/RF + gamma
(1 + RS/RF)^2/(gmB RS)), then give F - 1 of 1.66, or 4.27 dB. At 5 GHz the
simulated share of B is 1.41 times its low-frequency term, because the
signal at S lags, so the share of B at 34.4 mS is 1.93 and with RF (0.23)
the floor of B and RF alone is 2.16, or 5.0 dB at ss_hot. Every other
source adds to it. At the chosen design's shares D, RD, the C path and A
add 1.96, which gives 7.1 dB at ss_hot with B at the whole capacitance
budget, against 7.91 dB simulated.

At tt (T/T0 of 1.035) B gives 27.6 mS for 258 fF at X (17.0 GHz), and the
same scaling gives 5.5 dB with B at the whole budget against 6.03 dB
simulated.

What this section shows is the floor at RF of 250 ohm with B at its
present PMOS-to-NMOS ratio (gamma 1.21, 15.6 GHz), together with the five
attempts of section 4, none of which reached 4.5 dB. It does not show NF
of 4.5 dB to be out of reach of the topology. The floor is not yet worked
over RF and over the share of B's gm that its NMOS carries: with B's
signal gm from its NMOS (gamma 0.90) the B and RF floor at RF of 250 ohm is
4.26 dB before the noise of the PMOS source is added (Design review,
DR29). That floor belongs to the extraction step, and until it stands the
question stays open.


6 Chosen design of the second study at every corner
====================================================

The design of this section was chosen on the plain schematic, without
the wiring of the layout and without the bottom plates of its cap_cmim.
Section 7 resizes it on the budgeted schematic, and that resized design
is now the one in specs/lna_sizes.spec. The figures below are kept as the
second study's result.

The sizing was written by ``fanlnasizer solve`` (A 3.25, B 3.75,
C1 1, L 0.75, C2 0.5 and D 3.25 units, two inversions, RF 250 ohm, RD
425 ohm, sink 25 and diode 2 fingers) from a template that carries the
gain step of section 8. Its figures at every corner are given below
(``specs/study/run.sh specs/lna_sizes.spec``). They are taken on the
netlist as the layout draws it (Assembly of the LNA around the RF core, layout): every
stage tile has a dummy finger at each end, and the NMOS of A and B are each
cut into two tiles for the common-centroid input array. The figures of the chosen design
in sections 4, 5, 8, 9 and 10 were taken on the netlist before the dummies and
the tiles, which gave S11 of -11.51 dB and gain of 16.12 dB at ss_hot. The
dummies on Y, S, Z and RFOUT (the right dummy of a tile of an odd finger
count has its drain on the tile's drain) cost 0.02 dB of S11 and 0.13 dB of
gain at ss_hot, so S11 now sits 1.49 dB inside its limit, 0.01 dB short of
the margin that the solver was given.

===============  =======  =======  =======  =======  =======  =======  =======
Figure           tt       tt_cold  tt_hot   ss_cold  ss_hot   ff_cold  ff_hot
===============  =======  =======  =======  =======  =======  =======  =======
s11_db           -12.57   -12.72   -11.92   -12.61   -11.49   -12.76   -12.24
gain_db          18.70    19.59    16.69    19.25    15.99    20.28    17.23
peaking_db       0.65     0.65     0.71     0.85     0.95     0.45     0.50
nf_db            6.06     5.01     7.72     5.09     7.95     4.82     7.53
iip3_dbm         -6.89    -7.13    -6.16    -8.61    -6.98    -6.12    -5.64
idd_ma           6.84     6.64     6.92     6.13     6.25     7.49     7.60
ibody_ua         0.0006   3e-07    0.44     2e-07    0.40     3e-07    0.49
src_margin_mv    253.9    262.7    237.2    227.2    201.7    293.7    272.4
istandby_ua      43.1     43.4     43.5     39.1     39.2     48.5     48.9
ipd_ua           0.003    0.0004   0.13     0.0001   0.023    0.002    0.52
vj_pd_mv         0.003    0        0.23     0        0.087    0        0.66
s11_low_db       -12.94   -13.35   -11.81   -12.78   -10.97   -13.84   -12.54
gain_low_db      7.68     8.05     5.64     7.89     5.05     8.90     6.45
peaking_low_db   5.12     5.44     4.54     5.73     4.98     4.69     3.80
nf_low_db        8.01     6.80     9.84     6.95     10.22    6.39     9.43
===============  =======  =======  =======  =======  =======  =======  =======

Rows s11, gain, idd, iip3, ibody, peaking, src_margin, gain_low and s11_low
are met at every corner on the schematic. NF is not. Peaking is the
closest, 0.95 dB against 1 dB at ss_hot. IIP3 is taken from two tones of
-40 and -35 dBm, where the third-order products rise 3.02 to 3.06 dB per
dB. The low step peaks by 3.8 to 5.7 dB because RG is coupled through
4 pF, so below about 0.5 GHz the low step returns toward the high gain.

With stage A cut to 1.75 units (the half_width fault), S11 is -7.5 to
-9.6 dB, outside the limit at every corner. With the C path of the wrong
sign, NF at tt is 15.1 dB against 6.0 dB (tests/lna.test).


7 Layout budget and the resized design
======================================

7.1 Budget
----------

The layout adds capacitance to every signal net, and the kit's cap_cmim
model leaves out the bottom plate, which the schematic therefore never
sees. Both are added to the schematic at once, as capacitors of the
budgeted schematic (sch/lna_budgeted.spice, ``fanlnasizer netlist -budget
1``), which holds the devices of the plain schematic and nothing else. The
plain schematic stays the netlist that LVS compares. The wiring of each
net is the budget of specs/lna.spec. The plate of every cap_cmim whose
lower plate lies on a signal net is computed from the kit's typical Metal5
values (7.136 aF/um2 and 27.527 aF/um, the values that Magic's extraction
uses at every corner) for the Metal5 that the PCell draws, 0.6 um beyond
the MIM on each side. For 10 pF in four squares this gives 68.9 fF, which
tests/budget.test holds against the same figure worked by hand. The solver
builds the same capacitors into its network, so CIN's size is weighed
against both its plate at RFIN and its reactance, which the solver holds
below 10 ohm at 3 GHz at every corner.

The budget chosen and the plates of the resized design are listed below.

========  ============  =============  ===========
Net       Wiring (fF)   Plates (fF)    Total (fF)
========  ============  =============  ===========
RFIN      15            48.3 (CIN)     63.3
X         35            0              35
Y         10            0              10
Z         10            0              10
S         15            0              15
RFOUT     10            0              10
PGA       5             13.6 (CCA)     18.6
PGB       5             11.3 (CCB)     16.3
PGC1      5             3.9            8.9
PGL       5             3.9            8.9
PGC2      5             3.0            8.0
PGD       5             12.8 (CCD)     17.8
NGA       0             11.3 (CGS)     11.3
NGC       0             11.3 (CGO)     11.3
X to Y    1             0              1
X to S    1             0              1
========  ============  =============  ===========

7.2 Budget against the rows
---------------------------

The rows hold the budget together. Until the layout exists, signoff
judges the rows of the LNA on the plain schematic, where the second
study's design met every row but NF, so the plain schematic must keep
peaking within 1 dB and the low step below 10 dB. The budgeted schematic
must hold S11, gain, the current and both rows of the low step. The solver
therefore evaluates each sizing on both: the budgeted schematic against
every bound, and the plain one against the peaking of the design targets
and the upper end of the low step. Its margins are 0.3 dB on S11 in both
steps and on the low step's window, 0.2 dB on gain, 0.05 dB on peaking and
0.3 mA on the current (specs/lna.spec). The capacitance at S, Y, Z and
RFOUT lowers the gain at 5 GHz and raises the gain below the band against
the band, so the gain that the budgeted schematic needs at ss_hot and the
peaking that the plain one may show pull RD in opposite ways.

Each budget below was tried by ``fanlnasizer solve`` with its eight
refinement runs on a copy of the targets under build/explore (the wiring
of X and RFIN, and of PGx where not given, as in 7.1). The figures are the
solver's, corrected by its runs, at the worst corner (ss_hot for gain,
peaking and NF, ff_hot for the current).

==================================  ==========  ==========  ========  ========  ========
Wiring of Y, Z, S, RFOUT, PGx (fF)  Gain,       Peaking,    Idd       S11       NF
                                    budgeted    plain       (mA)      (dB)      (dB)
                                    (dB)        (dB)
==================================  ==========  ==========  ========  ========  ========
20, 20, 25, 15, 10 and 5            13.76       0.94        7.80      -10.91    10.02
15, 15, 20, 10, 5                   14.22       1.07        7.57      -11.02    9.94
15, 15, 20, 10, 5, X 30, RFIN 10    14.14       1.11        7.57      -11.01    9.60
12, 12, 18, 12, 5                   14.22       1.01        7.57      -10.94    9.92
10, 10, 15, 10, 5, X 40, RFIN 20    14.28       0.94        7.72      -10.65    9.92
10, 10, 15, 10, 5 (chosen)          14.28       0.94        7.72      -10.87    9.91
bound                               14.2        0.95        7.7       -10.7
==================================  ==========  ==========  ========  ========  ========

Only the smallest budget of the inner nets holds both the gain of the
budgeted schematic and the peaking of the plain one, so it is the budget
chosen. Its current sits 0.02 mA past the solver's margin (7.72 mA
against 7.7 mA), 0.28 mA inside the row, and the run ended with its eight
runs spent rather than with every bound held. In earlier runs of the solver that held only the budgeted
schematic, with its peaking held to 3 dB, every bound of the budgeted
schematic held with Y and Z at 20 fF, S at 25 fF and RFOUT at 15 fF (gain
14.18 dB at ss_hot in simulation), but that design peaked by 1.93 dB on
the plain schematic and its low step reached 10.04 dB at ff_cold. In the
same runs the set of DR25 (Y and Z at 40 fF, S at 50 fF, RFOUT at 30 fF)
left the predicted gain at 13.9 dB at ss_hot and the current at 8.4 mA at
ff_hot. The budgets of the inner nets are therefore the tightest
constraint on the layout, and the input (X and RFIN) has slack: 40 fF at X
and 20 fF at RFIN still hold S11 at -10.65 dB.

The budgeted schematic holds the project's peaking row only with less
gain. Its peaking is held by the solver to 3 dB (the response entry of
specs/lna.spec), and it stands in signoff/pending with its figure.

7.3 Resized design at every corner
----------------------------------

specs/lna_sizes.spec now holds the design that ``fanlnasizer solve`` wrote
from the budget of 7.1 (A 3.75, B 3, C1 0.75, L 0.75, C2 0.5 and D 3.5
units, two inversions, RF 200 ohm, RD 550 ohm, CIN 6.5 pF, RG 30 ohm
coupled through 1.5 pF, sink 26 and diode 2 fingers), with the step
capacitors since reduced to 1.2 pF (section 12). Its figures with 1.5 pF
on the budgeted schematic at every corner are given below (``make
budgeted``, which CI runs, through ``fanlnasizer corners -schematic
sch/lna_budgeted.spice``).

===============  =======  =======  =======  =======  =======  =======  =======
Figure           tt       tt_cold  tt_hot   ss_cold  ss_hot   ff_cold  ff_hot
===============  =======  =======  =======  =======  =======  =======  =======
s11_db           -11.37   -11.38   -11.04   -11.56   -10.87   -11.03   -11.00
gain_db          17.31    18.21    15.27    17.65    14.28    19.12    16.08
peaking_db       0.85     0.82     0.97     1.14     1.36     0.51     0.64
nf_db            7.87     6.67     9.66     6.77     9.91     6.47     9.46
iip3_dbm         -5.37    -5.59    -4.60    -6.97    -5.21    -4.66    -4.27
idd_ma           6.93     6.73     7.03     6.21     6.35     7.59     7.72
ibody_ua         0.0006   3e-07    0.44     2e-07    0.39     3e-07    0.48
src_margin_mv    245.9    255.3    227.7    219.8    192.4    286.2    262.6
s11_low_db       -11.52   -11.65   -10.94   -11.62   -10.53   -11.46   -11.11
gain_low_db      5.81     8.07     4.99     5.83     4.32     9.07     5.85
===============  =======  =======  =======  =======  =======  =======  =======

Rows s11, gain, idd, iip3, ibody, gain_low, s11_low and src_margin hold at
every corner on the budgeted schematic. Peaking misses at ss_cold and
ss_hot (1.36 dB), and NF at every corner. The gain sits 0.28 dB inside
its row at ss_hot, the low step 0.32 dB inside at ss_hot, and S11 0.87 dB.

The same design on the plain schematic is given below (``fanlnasizer
corners``, the netlist that signoff judges until the layout exists).

===============  =======  =======  =======  =======  =======  =======  =======
Figure           tt       tt_cold  tt_hot   ss_cold  ss_hot   ff_cold  ff_hot
===============  =======  =======  =======  =======  =======  =======  =======
s11_db           -13.99   -13.81   -13.87   -14.28   -13.79   -13.02   -13.62
gain_db          18.56    19.41    16.65    19.01    15.88    20.13    17.25
peaking_db       0.61     0.59     0.69     0.84     0.98     0.36     0.44
nf_db            7.41     6.26     9.13     6.33     9.33     6.09     8.98
iip3_dbm         -5.68    -5.87    -5.04    -7.40    -5.84    -4.81    -4.56
s11_low_db       -14.71   -14.69   -14.15   -14.97   -13.66   -13.92   -14.17
gain_low_db      7.89     8.34     5.62     7.98     5.03     9.30     7.73
===============  =======  =======  =======  =======  =======  =======  =======

The dc figures are those of the budgeted table, since the budget adds no
DC path. Every row but NF holds at every corner, with peaking 0.02 dB
inside its row at ss_hot. With stage A cut to 2 units (the half_width
fault), S11 on the plain schematic is -9.28 dB at ss_hot and -9.86 dB at
tt_hot, so the fault is caught.

7.4 Cost in NF
--------------

The resizing cost NF at every corner. The second study's design gave
7.95 dB at ss_hot and 6.06 dB at tt on the plain schematic (section 6). On
the budgeted schematic of 7.1 it gives 8.65 dB at ss_hot, but misses S11
(-8.99 dB), gain (13.96 dB) and the low step's S11 (-8.30 dB) at ss_hot,
because CIN's 68.9 fF plate and the budget at X take the match. The
resized design gives 9.91 dB at ss_hot and 7.87 dB at tt on the budgeted
schematic, 1.96 and 1.81 dB above the second study's design, and 9.33 and
7.41 dB on the plain schematic. The resizing took B from 3.75 to 3 units
and RF from 250 to 200 ohm to give the match the capacitance that the
plate and the wiring take, and B, whose share of F - 1 at ss_hot and
5 GHz is 4.95 of 8.55 in the solver's split of the resized design, sets
the cost.


8 Gain step
===========

RG is coupled to S and RFOUT through 1.5 pF of cap_cmim on each side in
the resized design and switched by a 5 um NMOS whose terminals 20 kohm of
rppd holds at VSS, with 30 ohm of rppd (12 um wide) in series.
``fanlnasizer step`` measures on the plain schematic, at every corner, the
on-resistance of the switch (1/gds at the operating point), the loop gain
of D (through RD at S) and of A (through RF at X) by the double injection
of voltage and current at the break, and the step between the two gains
at 4 GHz. Its table for the resized design is given below (``make step``).
It was taken with 1.5 pF, which section 12 reduces to 1.2 pF.

=========  ======  ================  ================  ================  ======  =======
Corner     Switch  Loop of D, high   Loop of D, low    Loop of A, high   Step    Step by
           (ohm)   3, 4, 5 GHz       3, 4, 5 GHz       3, 4, 5 GHz       (dB)    hand (dB)
=========  ======  ================  ================  ================  ======  =======
tt         130.0   0.94 0.68 0.52    0.24 0.22 0.21    0.76 0.67 0.59    13.04   13.52
tt_cold    118.2   0.96 0.69 0.53    0.22 0.21 0.20    0.79 0.69 0.61    13.48   13.96
tt_hot     158.0   0.89 0.64 0.49    0.26 0.24 0.23    0.69 0.61 0.55    12.04   12.52
ss_cold    123.5   0.89 0.64 0.48    0.21 0.20 0.19    0.74 0.64 0.57    13.59   14.02
ss_hot     165.5   0.82 0.59 0.44    0.25 0.23 0.22    0.64 0.56 0.50    12.09   12.59
ff_cold    116.0   1.04 0.76 0.58    0.24 0.22 0.21    0.86 0.75 0.66    13.02   13.55
ff_hot     157.0   0.98 0.71 0.54    0.28 0.26 0.24    0.75 0.67 0.60    11.62   12.11
=========  ======  ================  ================  ================  ======  =======

Neither loop has a gain above 1 over the band but at ff_cold at 3 GHz:
the loop of D is near 1 at 3 GHz and falls to 0.44 to 0.58 at 5 GHz, and
the loop of A stays below 0.9. RG therefore does not set the step by the
ratio RD/(RD || RG) alone. The loop of D is still the larger, and
switching RF would detune condition (1), so RG stays across RD. Because
the step rests on the loop and on the switch, the switch is kept small:
its on-resistance rises by a third from cold to hot, which shrinks the
step by about 1.5 dB hot, where the high gain is lowest, and holds the low
step within 5.0 to 9.3 dB on the plain schematic and 4.3 to 9.1 dB on the
budgeted one over the seven corners (section 7). In the second study's
design (4 pF and 30 ohm) a 20 um switch with 300 ohm of RG gave a step of
4.6 dB, and RG of 130 ohm with the same switch spread the low step over
4.4 to 9.9 dB.

The step by hand is worked from the operating point alone: node S carries
the drain conductances and capacitances of B and C2 and the gate
capacitance of D (its PMOS through its coupling capacitor), node RFOUT the
drains of D and the 150 fF load, D the transconductance between them and
its gate-drain overlap across the feedback, and the feedback is RD or RD in
parallel with RG, the switch and both coupling capacitors. The
transimpedance -(gm - Yf)/(Ys Yo + Yf (Ys + Yo + gm)) then gives the step
within 0.50 dB at every corner. The ratio RD/(RD || (RG + Ron)) alone gives
0.4 to 0.6 dB less, and the same ratio times T/(1 + T) of the measured
loops gives 9 to 11 dB more, because with a loop gain below 1 the current
into S that crosses the feedback directly is not small. tests/step.test
checks the hand step against the simulated one at tt within 1 dB, and that
twice the switch resistance leaves that band; it also checks the loop gain
of a test cell of ideal transconductors against its value by hand.

The spread of both steps under mismatch at tt, from 400 samples, is given
in the report Mismatch spread and sensitivity of the LNA.


9 Prediction against simulation
===============================

``fanlnasizer solve`` predicts every stage from the tables at its current
and body bias (gm, output conductance, gate, overlap and junction
capacitances, gamma of each device, the coupling of the PMOS gate and the
footer), and a nodal analysis of each gain step gives S11, gain, NF,
peaking and idd. The low step closes the gain switch, whose on-resistance
is taken from the footer stack of the split table (half the stack's
resistance per um, 134 ohm for the 5 um switch at tt against 130 ohm
measured in section 8). With a budget in the targets the network carries
the capacitors of the budgeted schematic, and the plain network is
evaluated beside it for the two bounds of 7.2. The search moves the stage
units, RF, RD, CIN, RG, the step capacitors and the sink, with C2 from
condition (1) and the sign of the C path from the signed path gains, to
the least worst NF within the bounds. It then simulates the budgeted
schematic of the written sizing at its binding corners, one ngspice run a
corner, takes the errors as offsets and moves the stages of A, B and D,
the resistors, the sink and the step capacitors again, within at most
eight runs. For the resized design it used all eight, at ss_hot, ff_hot,
ff_cold, ss_cold and tt_hot. The table below gives its prediction from the
tables alone beside the budgeted schematic's simulation of 7.3.

=========  ===============  ===============  ==============  ==============  ===============
Corner     S11 (dB)         Gain (dB)        NF (dB)         Idd (mA)        S11, low (dB)
           predicted, sim   predicted, sim   predicted, sim  predicted, sim  predicted, sim
=========  ===============  ===============  ==============  ==============  ===============
tt         -11.22, -11.37   17.55, 17.31     7.79, 7.87      6.95, 6.93      -11.45, -11.52
tt_cold    -11.21, -11.38   18.45, 18.21     6.60, 6.67      6.76, 6.73      -11.55, -11.65
tt_hot     -10.94, -11.04   15.46, 15.27     9.60, 9.66      7.02, 7.03      -10.90, -10.94
ss_cold    -11.40, -11.56   17.94, 17.65     6.67, 6.77      6.23, 6.21      -11.56, -11.62
ss_hot     -10.79, -10.87   14.53, 14.28     9.80, 9.91      6.33, 6.35      -10.52, -10.53
ff_cold    -10.84, -11.03   19.32, 19.12     6.43, 6.47      7.62, 7.59      -11.33, -11.46
ff_hot     -10.89, -11.00   16.24, 16.08     9.43, 9.46      7.71, 7.72      -11.06, -11.11
=========  ===============  ===============  ==============  ==============  ===============

The prediction lies within 0.29 dB of the simulation in every figure at
every corner. It overstates the gain by 0.16 to 0.29 dB, more than on the
second study's design (0.09 to 0.17 dB before the budget), so the gain
margin of 0.2 dB is spent by the model, and the runs' offsets carry the
rest. The peaking at ss_hot is predicted at 1.30 dB on the budgeted and
0.94 dB on the plain schematic, against 1.36 and 0.98 dB simulated. The
search is local, so its result depends on the template that it starts
from. IIP3 is not predicted.

The solver's S11 with the plates alone (the budget of
tests/cases/lna_budget_plate.spec, every wire at zero) is held against a
schematic run with the same plate capacitors at ss_hot within 0.3 dB in
tests/budget.test.


10 Crossings
============

``tclsh benches/crossings.tcl lna`` ran the dc testbench and the sp deck
of the resized design once at the crossings that the ranges allow and the
seven corners leave out, on the plain schematic and, with
sch/lna_budgeted.spice as its netlist, on the budgeted one. The figures
are given below, the dc figures and the plain schematic's first.

==============  =====  =======  =======  ======  =======  =======  ========
Crossing        Idd    Ipd      Ibody    Margin  S11      Gain     Low step
                (mA)   (uA)     (uA)     (mV)    (dB)     (dB)     (dB)
==============  =====  =======  =======  ======  =======  =======  ========
ss_cold_1v0     3.77   0.00005  2e-08    93      -12.55   13.83    3.89
ff_hot_1v0      6.14   0.50     0.16     99      -12.87   14.48    5.15
ss_cold_bcs     7.14   0.0001   2e-07    182     -13.68   18.64    8.05
ss_hot_bcs      7.62   0.023    0.40     132     -13.55   15.57    5.06
ff_cold_wcs     6.33   0.002    4e-07    332     -13.84   20.00    8.70
ff_hot_wcs      6.32   0.52     0.47     323     -13.88   16.95    5.79
ff_hot_wcs_1v0  5.06   0.50     0.16     154     -12.80   14.30    4.71
sf_hot          7.33   0.079    0.44     183     -13.85   16.92    6.15
fs_hot          6.69   0.21     0.43     274     -13.85   16.33    5.17
==============  =====  =======  =======  ======  =======  =======  ========

The sp figures of the budgeted schematic at the same crossings are given
below.

==============  =======  =======  =========  ========
Crossing        S11      Gain     S11, low   Low step
                (dB)     (dB)     (dB)       (dB)
==============  =======  =======  =========  ========
ss_cold_1v0     -9.92    12.14    -9.48      3.11
ff_hot_1v0      -10.24   13.18    -10.10     4.51
ss_cold_bcs     -11.21   17.55    -11.49     5.93
ss_hot_bcs      -10.75   14.32    -10.71     4.47
ff_cold_wcs     -11.47   18.70    -11.68     8.42
ff_hot_wcs      -11.05   15.44    -10.81     5.11
ff_hot_wcs_1v0  -10.13   12.64    -9.70      3.95
sf_hot          -11.05   15.58    -10.99     5.53
fs_hot          -10.99   14.91    -10.85     4.52
==============  =======  =======  =========  ========

At 1.2 V every row that the seven corners meet is met at every crossing on
both schematics. The least gain at 1.2 V is 14.32 dB on the budgeted
schematic at ss_hot with bcs passives, and the largest current 7.62 mA at
the same crossing, where the lower resistance lifts the reference. At
1.0 V the plain schematic holds S11 but its gain falls to 13.8 dB and the
low step to 3.9 dB at ss_cold, and the budgeted one falls to 12.1 dB of
gain and -9.9 dB of S11 there. The 1.0 V rows of the specification
(s11_1v0, gain_1v0 and the others) are stretch rows, and the low step at
1.0 V is in no row, so these stand as listed results.


11 Not built yet
================

The items below are still to come, in the order of the plan.

- The assembly of the LNA from its stage cells (Stage cells of the LNA,
  layout), drawn to the budget of section 7, then extraction, which
  decides whether the rows of the budgeted schematic hold.
- The floor of NF over RF and B's NMOS share of gm (section 5).
- The register and its co-simulation testbench, and the hand-over views.

The same script ran once on Magic's extraction of the whole layout
(capacitance only, build/crossings/lna_extracted.spice, copied from
``signoff extract signoff/lna.toml lna``) as its netlist. The figures are
given below. The dc rows hold at every crossing; ibody reaches 0.70 uA
(fs_hot) against 1 uA, and the gain misses at every crossing, as it does
at the seven corners after extraction. That extraction is of the stage
cells' layout, which lna built around the RF core has replaced; the
crossings of the present extraction are in Assembly of the LNA around the
RF core, layout, section 10.

==============  =====  =======  =======  ======  =======  =======  =========  ========
Crossing        Idd    Ipd      Ibody    Margin  S11      Gain     S11, low   Low step
                (mA)   (uA)     (uA)     (mV)    (dB)     (dB)     (dB)       (dB)
==============  =====  =======  =======  ======  =======  =======  =========  ========
ss_cold_1v0     3.77   0.64     5e-08    93      -9.31    6.46     -8.83      0.59
ff_hot_1v0      6.18   0.50     0.17     96      -10.72   8.21     -10.28     2.39
ss_cold_bcs     7.14   0.0001   9e-07    182     -13.11   12.43    -12.67     3.92
ss_hot_bcs      7.73   0.023    0.68     121     -11.36   9.23     -10.89     2.48
ff_cold_wcs     6.33   0.002    2e-06    332     -13.13   12.90    -12.41     4.23
ff_hot_wcs      6.50   0.52     0.68     307     -11.10   9.81     -10.46     3.01
ff_hot_wcs_1v0  5.10   0.49     0.17     150     -9.66    7.01     -9.16      1.48
sf_hot          7.49   0.078    0.68     169     -11.67   10.23    -11.09     3.48
fs_hot          6.83   0.21     0.70     260     -11.23   9.41     -10.65     2.45
==============  =====  =======  =======  ======  =======  =======  =========  ========


12 Gain-step capacitors and the band's budget
=============================================

12.1 Budget of the routing band
-------------------------------

In the RF core the stage outputs run as Metal3 lines along a routing band,
about 2 um apart. That space gives about 19 aF/um of sidewall capacitance,
so each pair of signal nets that share the band (S and Y, S and Z, Y and
Z, S and RFOUT) carries a coupling budget of 1 fF, the figure of X to Y and
X to S, which covers about 50 um of side-by-side run. The bottom plates of
CGS and CGO lie on NGA and NGC, which follow S and RFOUT through the
capacitors, so the wiring of those nets loads S and RFOUT as the plates
do. NGA and NGC therefore carry wire budgets of their own. The budgeted
schematic holds them as CWNGA and CWNGC beside the plates CPNGA and CPNGC,
and ``fanlnasizer parasitics`` holds each of the two nets to its wiring and
its plate. A gain step through a transmission gate draws neither net, and
their budgets are then left out.

The entries added to the budget of 7.1 are listed below, with the plates of
the chosen capacitors of 12.3.

==========  ============  =============  ===========
Net         Wiring (fF)   Plates (fF)    Total (fF)
==========  ============  =============  ===========
NGA         5             9.5 (CGS)      14.5
NGC         5             9.5 (CGO)      14.5
S to Y      1             0              1
S to Z      1             0              1
Y to Z      1             0              1
S to RFOUT  1             0              1
==========  ============  =============  ===========

The cost of each entry in gain at ss_hot is given below. Each figure is
taken on a copy of the budgeted schematic of 12.3 without the six
entries, with one of them put back (``fanlnasizer corners -schematic FILE
-benches sp`` on the copies in build/study/step_caps/attribution, commit
2334b1d with uncommitted changes).

========================  ===========  ===========
Budgeted schematic        Gain (dB)    Cost (dB)
========================  ===========  ===========
without the six entries   14.35        0
S to Y                    14.34        0.01
Y to Z                    14.31        0.04
S to Z                    14.29        0.06
S to RFOUT                14.25        0.10
wiring of NGA and NGC     14.18        0.17
all six entries           13.98        0.37
========================  ===========  ===========

The pairs across an inverting stage (S to Z across C2, S to RFOUT across
D) and the wiring of NGA and NGC cost the most. The costs add up to
within 0.01 dB of the whole, and the gain of the budgeted schematic at
ss_hot falls below its row.

12.2 Sweep of the capacitors
----------------------------

CGS and CGO each take cap_pf of the gain step. A smaller capacitor couples
RG through a larger reactance, so both ends of the low step rise, and its
plate on NGA and NGC shrinks. The sweep below was run by
``specs/study/step_caps.sh`` on commit 2334b1d with uncommitted changes
(the budget of 12.1 in specs/lna.spec). For each value it writes a copy of
specs/lna_sizes.spec and runs the sp testbench at the seven corners on
both schematics of that copy (``fanlnasizer corners -benches sp``), with
its figures under build/study/step_caps. The low step's figure at a corner
is the end of its in-band gain farther from the middle of the row's window
(7 dB). Its least and largest figures over the corners, the worst S11 of
the low step and the worst gain on the budgeted schematic, and the worst
peaking and largest low step on the plain schematic are given below.

======  =============  ==============  ==============  =============  ============  ==============
cap_pf  Low step,      Low step,       S11, low        Gain,          Peaking,      Low step,
(pF)    least (dB)     largest (dB)    (dB)            budgeted       plain (dB)    plain,
                                                       (dB)                         largest (dB)
======  =============  ==============  ==============  =============  ============  ==============
0.3     11.05 ss_hot   16.05 ff_cold   -10.70 ss_hot   14.21 ss_hot   0.98 ss_hot   16.38 ff_cold
0.4     9.73 ss_hot    14.61 ff_cold   -10.66 ss_hot   14.18 ss_hot   0.98 ss_hot   14.93 ff_cold
0.5     8.79 ss_hot    13.46 ff_cold   -10.63 ss_hot   14.15 ss_hot   0.98 ss_hot   13.76 ff_cold
0.6     4.91 ss_hot    12.55 ff_cold   -10.61 ss_hot   14.12 ss_hot   0.98 ss_hot   12.83 ff_cold
0.7     4.71 ss_hot    11.80 ff_cold   -10.59 ss_hot   14.10 ss_hot   0.98 ss_hot   12.08 ff_cold
0.8     4.57 ss_hot    11.20 ff_cold   -10.58 ss_hot   14.07 ss_hot   0.98 ss_hot   11.47 ff_cold
0.9     4.47 ss_hot    10.71 ff_cold   -10.57 ss_hot   14.05 ss_hot   0.98 ss_hot   10.97 ff_cold
1.0     4.40 ss_hot    10.31 ff_cold   -10.56 ss_hot   14.03 ss_hot   0.98 ss_hot   10.55 ff_cold
1.1     4.35 ss_hot    9.97 ff_cold    -10.55 ss_hot   14.00 ss_hot   0.98 ss_hot   10.21 ff_cold
1.2     4.31 ss_hot    9.69 ff_cold    -10.55 ss_hot   13.98 ss_hot   0.98 ss_hot   9.92 ff_cold
1.3     4.28 ss_hot    9.45 ff_cold    -10.54 ss_hot   13.96 ss_hot   0.98 ss_hot   9.68 ff_cold
1.4     4.26 ss_hot    9.25 ff_cold    -10.54 ss_hot   13.94 ss_hot   0.98 ss_hot   9.48 ff_cold
1.5     4.24 ss_hot    9.08 ff_cold    -10.53 ss_hot   13.91 ss_hot   0.98 ss_hot   9.30 ff_cold
1.6     4.22 ss_hot    8.93 ff_cold    -10.53 ss_hot   13.89 ss_hot   0.98 ss_hot   9.16 ff_cold
1.7     4.21 ss_hot    8.81 ff_cold    -10.53 ss_hot   13.87 ss_hot   0.98 ss_hot   9.03 ff_cold
1.8     4.20 ss_hot    8.70 ff_cold    -10.53 ss_hot   13.85 ss_hot   0.98 ss_hot   8.91 ff_cold
1.9     4.19 ss_hot    8.60 ff_cold    -10.52 ss_hot   13.82 ss_hot   0.98 ss_hot   8.82 ff_cold
2.0     4.19 ss_hot    8.52 ff_cold    -10.52 ss_hot   13.80 ss_hot   0.98 ss_hot   8.73 ff_cold
======  =============  ==============  ==============  =============  ============  ==============

Below 0.6 pF every corner's figure is the upper end of the low step, so
even the least figure lies above the window.

12.3 Chosen capacitors
----------------------

With the margin of 0.3 dB of specs/lna.spec the low step must lie between
4.3 and 10 - 0.3 = 9.7 dB on the budgeted schematic. Its upper end at
ff_cold passes 9.7 dB below 1.2 pF, and its lower end at ss_hot falls
below 4.3 dB above 1.2 pF, so 1.2 pF is the least value on the 0.1 pF
grid that the low step allows, and the only one that holds its window
with the margin. At 1.1 pF the plain schematic's low step also leaves its
row (10.21 dB at ff_cold). S11 of the low step keeps 0.55 dB of margin at
ss_hot, and the plain schematic's peaking stays at 0.978 dB at ss_hot over
the whole sweep (0.97724 dB at 0.3 pF, 0.97819 dB at 1.2 pF and 0.97826 dB
at 1.5 pF). specs/lna_sizes.spec now holds 1.2 pF, each capacitor one
cap_cmim of 28.29 um square.

The gain of the budgeted schematic misses its row at every value from
1.2 pF up, by 0.02 dB at 1.2 pF and 0.09 dB at 1.5 pF. It holds 14 dB by
0.003 dB at 1.1 pF, and 14.2 dB (the row with its margin) only at 0.3 pF,
where the low step lies far above its window. The miss is the cost of the
budget of 12.1, which the capacitors cannot buy back within the window of
the low step.

12.4 Chosen design at every corner
----------------------------------

The figures of the chosen design on the budgeted schematic at every corner
are given below (``make budgeted`` on commit 2334b1d with uncommitted
changes).

===============  =======  =======  =======  =======  =======  =======  =======
Figure           tt       tt_cold  tt_hot   ss_cold  ss_hot   ff_cold  ff_hot
===============  =======  =======  =======  =======  =======  =======  =======
s11_db           -11.45   -11.47   -11.09   -11.64   -10.91   -11.11   -11.06
gain_db          17.05    17.96    15.00    17.37    13.98    18.91    15.84
peaking_db       0.93     0.89     1.06     1.23     1.47     0.57     0.70
nf_db            7.91     6.71     9.71     6.82     9.96     6.50     9.51
iip3_dbm         -5.24    -5.47    -4.46    -6.82    -5.04    -4.57    -4.15
idd_ma           6.93     6.73     7.03     6.21     6.35     7.59     7.72
ibody_ua         0.0006   3e-07    0.44     2e-07    0.39     3e-07    0.48
src_margin_mv    245.9    255.3    227.7    219.8    192.4    286.2    262.6
s11_low_db       -11.57   -11.71   -10.97   -11.66   -10.55   -11.52   -11.16
gain_low_db      8.10     8.61     5.03     8.13     4.31     9.69     5.93
===============  =======  =======  =======  =======  =======  =======  =======

Rows s11, idd, iip3, ibody, src_margin, gain_low and s11_low hold at every
corner on the budgeted schematic, and gain misses at ss_hot (13.98 dB).
Peaking misses its 1 dB row at tt_hot, ss_cold and ss_hot (1.47 dB), within
the 3 dB to which the solver holds the budgeted schematic, and NF misses at
every corner. The supply current sits 0.28 mA inside its row at ff_hot,
0.02 mA short of its margin, as in 7.3.

The same design on the plain schematic is given below (``fanlnasizer
corners`` on commit 2334b1d with uncommitted changes). The dc figures are
those of the budgeted table.

===============  =======  =======  =======  =======  =======  =======  =======
Figure           tt       tt_cold  tt_hot   ss_cold  ss_hot   ff_cold  ff_hot
===============  =======  =======  =======  =======  =======  =======  =======
s11_db           -13.99   -13.81   -13.87   -14.28   -13.79   -13.02   -13.62
gain_db          18.56    19.41    16.65    19.01    15.88    20.13    17.25
peaking_db       0.61     0.59     0.69     0.84     0.98     0.36     0.44
nf_db            7.41     6.26     9.13     6.33     9.33     6.09     8.98
iip3_dbm         -5.68    -5.86    -5.04    -7.39    -5.84    -4.79    -4.54
s11_low_db       -14.72   -14.69   -14.16   -14.98   -13.68   -13.92   -14.18
gain_low_db      8.37     8.87     5.72     8.42     5.09     9.92     8.15
===============  =======  =======  =======  =======  =======  =======  =======

Every row but NF holds at every corner on the plain schematic. Peaking
sits 0.02 dB inside its row at ss_hot and the low step 0.08 dB inside at
ff_cold, both nearer than their margins.
