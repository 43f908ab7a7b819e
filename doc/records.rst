Model records
=============

The Verilog-A model (model/pucbandgap.va) carries the sweeps that are too long for CI:
VREF against temperature at all 32 trim codes at each corner, and 1000 mismatch draws
with the trim searched for each draw. All figures on this page come from the model,
run by ``make records`` on commit ee1642a on 2026-12-25, except where a line says
that a figure comes from the transistors. ``make records`` on commit 433271f, with the
bounded start-up and all four blocks drawn, gave the same summary: every corner's best
code, VREF within 2 uV and every tempco within 0.01 ppm/C, because the fit reads the
core alone and the start-up is off once the loop runs.

``make records`` on commit c8bf5f1, with the power-down switches, the cut bias stack
and all five blocks drawn, moved the figures a little. ``make records`` on commit
323a57b, with the start-up cut to a fifth of its current, gave the summary below, and
the tempco histogram in the datasheet comes from that run. The tables below the
summary still come from commit ee1642a.

=================================  ===============  ===============
figure, 1000 draws at tt           best trim        single trim
=================================  ===============  ===============
worst tempco                       22.17 ppm/C      58.95 ppm/C
median tempco                      20.59 ppm/C      26.17 ppm/C
draws above 30 ppm/C               0                276
sigma of VREF at 27 C              5.83 mV          0.66 mV
codes                              14 to 24         8 to 28
=================================  ===============  ===============

The single trim sets each draw to the code whose VREF at 27 C is nearest 1.216116 V,
the model's VREF at the best code at tt. At the corners the best codes are 18 at tt
and 19 at ss_cold, ff_hot and ss_3v0_low, with 20.3 to 21.2 ppm/C.

``make records`` does the following, outside CI:

#. ``signoff sim signoff/pucbandgap.toml model_fit --corner CORNER --samples 0`` at
   tt, ss_cold, ff_hot and ss_3v0_low. Each run fits a model card from the block runs
   of the extracted core at that corner.
#. ``signoff sim signoff/pucbandgap.toml model_fit --corner tt --samples 30`` runs the
   same blocks with signoff's 30 fixed-seed mismatch samples, and
   ``scripts/records_sigmas.tcl`` reduces them to one sigma for each group of the model.
#. ``scripts/records.tcl -seed 1 -draws 1000`` compiles the model with OpenVAF, sweeps
   every corner's card at all 32 codes from -40 to 125 C, and runs 1000 draws of the
   groups on the tt card, each at all 32 codes. The draws use Tcl's generator with
   seed 1.

The results are written to build/records/ (vref_CORNER.txt, draws.txt, summary.txt).

Trim codes at the corners
-------------------------

The box tempco is taken over -40 to 125 C, and VREF at 27 C. A code step moves VREF
by about 2.2 mV at every corner.

=====  ======================  ======================  ======================  ======================
code   tt                      ss_cold                 ff_hot                  ss_3v0_low
=====  ======================  ======================  ======================  ======================
0      1.17608 V, 118.7        1.17741 V, 119.3        1.17534 V, 120.7        1.17733 V, 122.2
8      1.19389 V, 67.1         1.19521 V, 67.7         1.19321 V, 68.8         1.19508 V, 70.7
16     1.21186 V, 27.7         1.21318 V, 28.0         1.21119 V, 28.9         1.21306 V, 30.2
17     1.21395 V, 24.3         1.21526 V, 24.6         1.21332 V, 25.3         1.21509 V, 26.8
18     1.21619 V, 20.7 best    1.21750 V, 21.0 best    1.21557 V, 21.7         1.21733 V, 23.1
19     1.21828 V, 22.1         1.21958 V, 21.4         1.21770 V, 21.6 best    1.21936 V, 20.1 best
20     1.22068 V, 25.8         1.22199 V, 25.0         1.22006 V, 25.0         1.22182 V, 23.4
24     1.22966 V, 41.5         1.23097 V, 40.6         1.22905 V, 40.5         1.23081 V, 38.3
31     1.24491 V, 77.7         1.24619 V, 76.5         1.24443 V, 76.7         1.24587 V, 72.3
=====  ======================  ======================  ======================  ======================

Tempco in ppm/C. The transistors' own trim search (tempco bench, ``signoff run
signoff/pucbandgap.toml``) picks code 18 at tt, ss_cold and ff_hot and code 19 at
ss_3v0_low. The model picks 19 at ff_hot, where codes 18 and 19 lie 0.3 ppm/C apart in
the circuit.

Mismatch groups
---------------

Every group is read within one deck and one core of each sample, because each deck of a
sample draws its own mismatch (the devices come in another order). The mirror groups
are scaled from the ratio of the two PTAT copies, each of two units.

========  ==============================================================  ===========
group     read from                                                       sigma
========  ==============================================================  ===========
mm_vos    V(na) - V(nb) of the running core at code 0, 27 C                0.308 mV
mm_k3     ln(iptat1 / iptat2), times sqrt(3/2) for one unit against two    0.559 %
mm_ratio  the same, times 1 for I2 + I3 against I1                         0.457 %
mm_kp1/2  the same, times 1 for a PTAT copy against I1                     0.457 %
mm_is     Q1 to Q2 density ratio at equal currents, pnp block, 27 C        0.312 %
mm_rho    R2 / R1 at code 16, string block, 27 C                           0.344 %
========  ==============================================================  ===========

The model draws each group independently.

1000 draws at tt
----------------

Single trim means the code whose VREF at 27 C is nearest 1.216188 V, the tt card's VREF
at its own best code.

==============================  ================  ================
figure                          best trim         single trim
==============================  ================  ================
yield at 60 ppm/C               100.0 %           100.0 %
yield at 100 ppm/C              100.0 %           100.0 %
worst tempco                    22.34 ppm/C       54.20 ppm/C
median tempco                   20.79 ppm/C       25.01 ppm/C
90th percentile tempco                            32.80 ppm/C
mean VREF at 27 C               1.216604 V        1.216159 V
sigma of VREF at 27 C           4.78 mV           0.66 mV
codes                           13 to 25          9 to 28
draws at code 0 or 31           0                 0
==============================  ================  ================

With a single trim at 27 C, 190 of the 1000 draws exceed the 30 ppm/C of the stretch
row. The untrimmed VREF at code 16 has a sigma of 6.22 mV over the draws.

Model against transistors
-------------------------

Two transistor runs are compared, both of the tempco bench at tt with signoff's
fixed-seed samples, outside CI: the 200-sample run on the schematic netlists made before
the model was built (see the design notes), and a 200-sample run on the extracted core
made for this comparison (``signoff sim signoff/pucbandgap.toml tempco --corner tt
--samples 200`` on commit ee1642a). The schematic and the extracted core draw other
random numbers for the same sample, because their devices come in another order.

=========================================  ===============  ===============  ===============
figure                                     model, 1000      extracted, 200   schematic, 200
=========================================  ===============  ===============  ===============
tempco after best trim (ppm/C)             19.9 to 22.3     18.6 to 24.8     17.5 to 23.1
best codes                                 13 to 25         12 to 25         11 to 24
sigma of VREF after best trim              4.78 mV          9.24 mV          9.66 mV
sigma of untrimmed VREF at code 16, 27 C   6.22 mV          7.97 mV
=========================================  ===============  ===============  ===============

The model gets the tempco after trim and the spread of codes about right, but gives
four fifths of the untrimmed spread and half the spread of VREF after trim. After a trim
to the flattest code, a constant pair offset moves VREF by K times itself (K = 14.8),
while the mirror, resistor and pnp groups are mostly trimmed out, so the model's
4.78 mV is almost all mm_vos. Both transistor runs agree on about 9.3 to 9.7 mV, so the
gap is not the schematic's draws. It must come from terms that the model leaves out,
such as the offset's own drift with temperature in each sample and the correlation
between groups (an MP2 mismatch moves both I2 and the pair offset). Neither was
measured separately. Use the transistor figures for VREF after trim, and the model for
the tempco after best trim and the code spread; its single-trim yields above do not
hold for the transistors.

Failures
--------

The first records run drew the groups from figures that mixed two decks of a sample:
I3 / I1 took R2 / R1 from the string block and the voltages from the running core. The
groups then correlated by 0.8 to 0.97, their sigmas came out 2 to 3 times too large, and
the draws reached codes 8 to 31, two of them at the end of the trim range. Reading each
group within one deck, as above, gave the results on this page.
