pucbandgap datasheet
====================

pucbandgap is a trimmed 1.2 V bandgap reference with two 1 uA PTAT bias outputs, for
a power-management chip on SKY130. It runs from 3.0 to 5.5 V over -40 to 125 C, draws
about 5.7 uA besides its PTAT outputs, and holds VREF within about 22 ppm/C after a
trim of R2 over five static pins. An en pin powers it down to under 1 nA with the trim
pins at vss or vdd. It is built from the kit's 5 V MOS devices, pnp_05v5 bipolars,
res_high_po resistors and MIM capacitors. Its five blocks are drawn in Magic and cover
25558 um2 in all, of which the core takes 19576 um2.

The IP has no digital logic. The trim pins and en are levels, and the seven inverters
that drive the trim and power-down switches are transistors in every testbench, so no
logic testbench, reset test or place-and-route flow applies to it.

Block diagram
-------------

::

                           vdd
                            |
  +-------------------------+---------------------------------+
  |  pucbandgap_bias         pucbandgap_core                  |
  |  vpc, vnc  -----------> PMOS mirror MP1 MP2 MP3 MPB1 MPB2 |--> iptat1
  |                         with cascodes on vpc              |--> iptat2
  |  pucbandgap_startup     NMOS pair MN1 (MN1C on vnc), MN2  |
  |  replica of MN2,        R1, Q1 (4 units), Q2 (1 unit)     |
  |  bounded injectors      MP3 -> vref -> R2 -> node B       |--> vref
  |  on vp, vpc, kick       7.2 pF MIM filter across R2       |
  |  chain on pd,           R2 trim segments, NMOS bypass     |
  |  power-down switches    pull-downs on vref, B, A, a1      |
  |  pucbandgap_trim                 ^                        |
  |  five inverters -----------------+ b4..b0                 |
  |  pucbandgap_enable               pd, pdb to the core      |
  |  two inverters ------------------+ and the start-up       |
  +--------^-----------------^--------------------------------+
           |                 |      |
     trim4..trim0           en     vss

The mirror forces I1 through MN1, R1 and the four Q1 units, and half of it through MN2
into Q2. The pair holds node A (top of R1) at node B (Q2's emitter), so
I1 R1 = VT ln 4 and VREF = VBE2 + (R2 / (2 R1)) VT ln 4. MP3 drives the other half of
I1 through R2 into node B, so Q2 carries I1 and no third bipolar is needed. The trim
sets R2 and with it the PTAT share of VREF, while the PTAT outputs stay at I1.

Ports
-----

=========  ==========  =========================================================
port       direction   description
=========  ==========  =========================================================
vdd        supply      3.0 to 5.5 V
vss        ground      substrate and pnp collectors
vref       output      about 1.216 V after trim, gate loads only (see Load on vref)
iptat1     output      PTAT current of about 1.06 uA at 27 C, sourced from vdd
iptat2     output      a second copy of iptat1
trim4..0   input       R2 trim code, each pin at vss or vdd; a 1 puts its segment in
en         input       power-down when low, at vss or vdd; high for every figure below
=========  ==========  =========================================================

Operating conditions
--------------------

=============================  =====================================================
condition                      range
=============================  =====================================================
supply                         3.0 to 5.5 V
temperature                    -40 to 125 C
supply ramp at power-up        10 us or slower (benches), from 0 V
trim pins                      static, at vss or vdd
en                             within 0.5 V of vss or vdd, edges of 100 ns (benches)
iptat1, iptat2 voltage         0 V to vdd - 0.8 V
load on vref                   a MOS gate and up to 0.5 pF of wiring (benches)
=============================  =====================================================

Electrical characteristics
--------------------------

The figures come from ``bash .ci/run`` on a clean clone of commit 5caaee9 on
2026-12-25, which runs ``signoff run`` on each configuration in signoff/. Every row was
simulated with all five blocks extracted from their layouts (capacitance only) and the
top level's estimated wire loads, except the model rows, which compare the Verilog-A
model with that circuit. Min and max are taken over the corners tt (3.3 V), ss_cold
(ss, 3.0 V), ff_hot (ff, 5.5 V) and ss_3v0_low (ss, 3.0 V, low resistors and
capacitors), and typical is tt. Each bench sets its own temperature and supply as its
row says.

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 12 16

   * - parameter
     - conditions
     - min
     - typ
     - max
     - limit
     - source
   * - VREF, untrimmed
     - code 16, 27 C, after a 10 us ramp
     - 1.2055
     - 1.2119
     - 1.2119
     - 1.10 to 1.30 V
     - extracted
   * - VREF after best trim
     - best code, 27 C
     - 1.2162
     - 1.2162
     - 1.2195
     - none
     - extracted
   * - tempco after best trim
     - box, -40 to 125 C
     - 20.37
     - 20.99
     - 21.81
     - 60 ppm/C
     - extracted
   * - tempco, 30 mismatch samples
     - tt, each sample's best code
     - 18.56
     -
     - 24.51
     - 100 ppm/C
     - extracted
   * - sigma of untrimmed VREF
     - tt, code 16, 30 samples
     -
     - 8.37
     -
     - 15 mV
     - extracted
   * - line regulation
     - 3.0 to 5.5 V, 27 C, codes 0, 16, 31
     - 0.184
     -
     - 0.420
     - 3 mV/V
     - extracted
   * - PSR
     - 1 kHz, 3.3 V, code 16
     - 57.3
     - 57.9
     - 57.9
     - 40 dB
     - extracted
   * - supply current
     - 5 V, 27 C, without the PTAT outputs
     -
     - 3.87
     -
     - 10 uA
     - extracted
   * - supply current, en low
     - 5.5 V, outputs loaded, 27 C (typ) and 125 C (max)
     -
     - 0.21 nA
     - 0.81 nA
     - 1 nA at 27 C, 100 nA at 125 C
     - extracted
   * - PTAT output current
     - code 16, at the corner's temperature
     - 0.747
     - 1.057
     - 1.543
     - 0.6 to 1.7 uA
     - extracted
   * - start-up time
     - 10 us ramp, to 1 % of final, -40 and 125 C
     - 38.0
     -
     - 78.8
     - 100 us
     - extracted
   * - start-up from en
     - en rises with the supply up, 3.0 and 5.5 V, -40 and 125 C
     - 30.8
     -
     - 78.4
     - 100 us
     - extracted
   * - start-up from vp and vpc at vdd
     - -40 and 125 C
     - 30.5
     -
     - 68.6
     - 100 us
     - extracted
   * - VREF excursion on a supply edge
     - 3.0 to 5.5 V and back, 1 us edges
     - 18.3
     -
     - 27.6
     - 30 mV
     - extracted
   * - settling after a supply edge
     - to 1 % of final
     - 15.7
     -
     - 25.9
     - 100 us
     - extracted
   * - VREF peak at start-up
     - 10 us ramp to 3.0 and 5.5 V, -40 and 125 C, and after en rises
     - 1.2050
     -
     - 1.2381
     - 1.30 V
     - extracted
   * - PTAT output peak at start-up
     - over the final current, same runs
     - 1.00
     -
     - 1.58
     - 2
     - extracted
   * - VREF peak through a supply dip
     - dips to 0.8 and 2.0 V, 2 and 20 us, 1 us edges, from 3.0 and 5.5 V
     - 1.2050
     -
     - 1.2172
     - 1.30 V
     - extracted
   * - recovery after a supply dip
     - from the supply's return to 1 % of final
     - 8.0
     -
     - 64.4
     - 100 us
     - extracted
   * - MP2 and MP3 source-drain voltage
     - code 16, -40 C
     - 0.508
     -
     - 0.602
     - at least 0.42 V
     - extracted
   * - MN1 drain-source voltage
     - code 16, -40 and 125 C
     - 0.361
     -
     - 0.695
     - at least 0.08 V
     - extracted
   * - loop gain
     - return ratio of the self-biased loop
     - 0.640
     - 0.644
     - 0.646
     - 0.8
     - extracted
   * - noise at 10 Hz
     - vref, .noise, code 31
     - 24.8
     - 27.36
     - 28.1
     - 10 uV/rtHz (stretch, missed)
     - extracted
   * - model agreement
     - best code, -40 to 125 C
     - 0.153
     - 0.171
     - 0.191
     - 2 mV
     - model against extracted circuit
   * - Q1 to Q2 density ratio
     - fitted dVBE at equal currents, 27 C
     - 4.064
     - 4.066
     - 4.068
     - 3.8 to 4.2
     - model fit, extracted core

Each drawn block is also signed off alone (``signoff run
signoff/pucbandgap_BLOCK.toml`` on the same commit), with that block extracted and the
other blocks as schematics without wire loads. Every block passes DRC, LVS and
extraction:

==================  =========  ====================================================
block               area       row on the extracted block
==================  =========  ====================================================
pucbandgap_core     19576 um2  VREF at code 16, 1.2055 to 1.2119 V
pucbandgap_bias     1721 um2   line regulation at 27 C, 0.181 to 0.300 mV/V
pucbandgap_startup  3384 um2   start-up at -40 and 125 C, 36.1 to 76.0 us
pucbandgap_trim     194 um2    VREF at codes 0 and 31, 1.1579 to 1.2503 V
pucbandgap_enable   84 um2     VREF at code 16 after en rises, 1.2059 to 1.2120 V
==================  =========  ====================================================

Trim
----

VREF rises by about 2.2 mV for each step of the trim code (1.6 to 2.8 mV a step over
all 32 codes and the corners, with each bit within 7 % of its binary weight, from the
trim configuration), and the code also sets the temperature slope: codes below the best one leave VREF falling with temperature, codes
above it rising. Code 16 is the untrimmed default.

You can trim in one of two ways:

#. Best trim. Measure VREF at each code over temperature and keep the code with the
   smallest box tempco. This is what the benches do. It gives 20.4 to 21.8 ppm/C at
   the corners, with code 18 at tt and ss_cold and code 19 at ff_hot and ss_3v0_low.
#. Single trim at 27 C. Measure VREF at 27 C and set the code whose VREF is nearest
   1.2161 V, the model's VREF at the best code at tt (the circuit reads 1.2162 V
   there). Over 1000 model draws at tt this gives a median of 26.2 ppm/C (``make
   records`` on commit 323a57b) and VREF within a sigma of 0.66 mV, and 28 % of the
   draws exceed 30 ppm/C (doc/records.rst). On the transistors, a mismatch sample at tt
   exceeded 60 ppm/C after a single trim: the model draws understate the spread of
   VREF after trim that the transistors show, so their single-trim tail is too short.
   Use the best trim.

VREF after best trim spreads with the pair offset, which the trim can't remove. Over
200 mismatch samples at tt on the extracted core (``signoff sim signoff/pucbandgap.toml
tempco --corner tt --samples 200`` on commit ee1642a, outside CI) it lay within 1.1927
to 1.2449 V with a sigma of 9.24 mV, at best codes 12 to 25, and the tempco after trim
within 18.6 to 24.8 ppm/C. The model's 1000 draws gave a sigma of only 4.78 mV on that
commit (5.83 mV on commit 323a57b), and the records page explains the gap.

Supply edges and start-up
-------------------------

A 2.5 V supply edge of 1 us in either direction moves VREF by at most 27.6 mV (at ss,
3.0 V, low resistors and capacitors, 125 C), and VREF is back within 1 % in at most
26 us. The 7.2 pF MIM filter across R2 and a 9 pF gate capacitor from vp to vdd hold
the loop through the edge.

The start-up circuit pulls current out of vp and vpc until a replica of MN2 senses the
loop running, then stops injecting. Each injector carries five times a 0.2 uA pull-up
current that a small self-biased reference sets, so the injection hardly changes with
the supply, and the injectors fire exactly once on every start. After a 10 us supply
ramp from 0 V, VREF settles within 1 % in at most 78.8 us (ss_cold, 125 C). On the way
VREF stays at or below 1.238 V and the PTAT outputs at or below 1.57 times their final
current. The injectors turn off only once the loop carries most of its final current
(67 to 135 % of I1), so do not take VREF as valid until the start-up time has passed.
The start-up's reference, pull-up and kick chain keep running with the loop, which
costs 0.92 uA at tt and 5 V (see Supply current by block).

.. figure:: startup.png

   Start-up at tt at -40 C with 3.0 and 5.5 V, and the run with the highest VREF
   (all blocks extracted, ``bash .ci/run`` on commit 5caaee9).

Brown-out
---------

A supply dip re-fires the start-up. After dips to 0.8 V and to 2.0 V, 2 us and 20 us
long with 1 us edges, from 3.0 V and from 5.5 V, VREF stays at or below 1.217 V and is
back within 1 % of its final value within 64.4 us of the supply's return (ss_cold,
3.0 V, 125 C). During a dip to 0.8 V the loop stops, and VREF falls with the supply.

.. figure:: brownout.png

   The four dips in the run with the slowest recovery (all blocks extracted, same run).

Power-down
----------

Drive en low to power the IP down. The enable buffer turns en into pd and its
complement pdb. With pd high the start-up pulls vp and vpc to vdd and vn and vnc to
vss, so the mirror, its cascodes, the pair and the bias stack carry no current and
iptat1 and iptat2 deliver none, and the kick chain and the start-up's reference stop
with the injectors held off. The core pulls vref to vss through a long NMOS, and node
B, node A and MN1's drain with it, so that the charge on the filter and on the pair's
gates cannot push those nodes below ground. Every switch is long, and at ff, 5.5 V and
125 C their leakage moves VREF by 12 uV while the IP runs.

The en-low figures below hold with the trim pins at vss or vdd. The trim inverters run
from vdd and en does not gate them, so a trim pin held 0.5 V inside its rail leaves
0.5 V of gate drive on the inverter transistor that should be off, which then conducts
against the other. That current takes the en-low supply current above 1 nA at 27 C and
above 100 nA at 125 C, and it adds to the supply current while the IP runs too.

======================================  ============================  ==========  ===============
figure                                  conditions                    value       limit
======================================  ============================  ==========  ===============
supply current, en low                  tt, 5.5 V, 27 C               0.21 nA     1 nA
supply current, en low                  5.5 V, 125 C, every corner    0.81 nA     100 nA
VREF after a ramp with en low           every corner and end          0.078 V     0.1 V
supply current after that ramp          above the level after en      0.25 nA     1 nA
                                        falls
lowest node B while en falls            every corner and end          -0.105 V    at least -0.3 V
lowest node A while en falls            every corner and end          -0.169 V    at least -0.3 V
======================================  ============================  ==========  ===============

When en rises with the supply up, the loop starts as it does from a supply ramp, and
the injectors fire once:

======================================  ============================  ==========  ===============
figure                                  conditions                    value       limit
======================================  ============================  ==========  ===============
VREF within 1 % after en rises          every corner and end          78.4 us     100 us
VREF peak after en rises                                              1.238 V     1.30 V
PTAT output peak after en rises         over the final current        1.58        2
VREF within 1 % after a toggle          en low for 2 us and 20 us     78.0 us     100 us
VREF peak after a toggle                                              1.238 V     1.30 V
======================================  ============================  ==========  ===============

The figures come from the enable and off benches in ``bash .ci/run`` on commit
5caaee9, with every block extracted, at tt, ss_cold, ff_hot and ss_3v0_low, at 3.0 and
5.5 V and at -40 and 125 C.

.. figure:: enable.png

   The enable run with the slowest start from en: a ramp with en low, en high at
   150 us, low for 2 us at 350 us and for 20 us at 550 us, and low again at 770 us (all
   blocks extracted, ``bash .ci/run`` on commit 5caaee9).

Supply current by block
-----------------------

The supply current splits by block as below. Each block was fed through a sense source
of its own (``make supply-table``, the supply_blocks deck on the schematics, run on
commit a6076d7). The PTAT outputs are left out of the core's share.

=========================  ==================  =====================
block                      tt, 5 V, 27 C       ff, 5.5 V, 125 C
=========================  ==================  =====================
loop and output (core)     2.11 uA             3.09 uA
bias stack                 0.84 uA             1.21 uA
start-up                   0.92 uA             1.38 uA
enable buffer              0.01 nA             0.12 nA
trim inverters             0.03 nA             0.16 nA
total                      3.87 uA             5.68 uA
=========================  ==================  =====================

Load on vref
------------

vref is the top of R2, driven by a cascoded current of about 0.5 uA. Its source
impedance is R2 plus a share from the loop, because a load current at vref also moves
node B and, through MN2 and the mirror, I1. So it is above 1 MOhm, and a DC load of
2 nA moves VREF by more than 2 mV. Connect
vref to MOS gates only, and buffer it for anything else. The benches load it with the
gate of a 20/2 um nfet and 0.5 pF. The filter capacitor and R2 set a pole near 20 kHz,
and a larger capacitance on vref lowers it further and lengthens the start-up.

PTAT outputs
------------

iptat1 and iptat2 are cascoded copies of I1. They are about 1.06 uA at 27 C at tt and
rise with absolute temperature. They need about 0.8 V between vdd and the pin to stay
within 0.5 % of their current. With the pin at vdd - 0.6 V the current falls by more
than 0.5 % at 125 C, because the output cascodes MPB1C and MPB2C leave saturation
there. The benches load each with a diode-connected 2/4 um nfet and do not move the
pins.

Model
-----

model/pucbandgap.va is a behavioural model for OpenVAF with the IP's own ports. Its
outputs and bias current follow a smooth step in v(en), with no timer or event, so
with en low VREF goes to vss and the PTAT outputs to zero. Its
VREF is VBE2(T) + k3 (R2 / R1)(dVBE(T) + Vos(T)), with R2 / R1 taken from the trim pins,
and its PTAT outputs are I1(T) times their mirror ratios. The supply enters VREF only
through a fitted line-regulation term, so the model does not show start-up, dropout or
supply edges. ``scripts/model_fit.tcl`` fits a card at a corner from block runs of the
extracted core (``signoff sim signoff/pucbandgap.toml model_fit --corner CORNER`` leaves
pucbandgap_fit.mod in its run folder). To use the model:

::

    openvaf model/pucbandgap.va -o pucbandgap.osdi

    .include pucbandgap_fit.mod
    Nref vdd 0 vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0 en pucbandgap_fit
    .control
    pre_osdi /full/path/pucbandgap.osdi
    ...

The path after pre_osdi must be unquoted and free of spaces.

Plots
-----

Each plot names in its caption the command that made it. ``make plots`` draws them
from the last ``signoff run signoff/pucbandgap.toml``, the draws of ``make records``
and the five layouts that ``make layout`` writes. The plots below come from the run on
commit 5caaee9 (``bash .ci/run`` on a clean clone) and from ``make records`` on commit
323a57b, which changes only the model fit's Newton limit.

.. figure:: vref_temperature.png

   VREF against temperature at the best code at each corner (extracted).

.. figure:: vref_supply.png

   Change of VREF against supply at 27 C, codes 0, 16 and 31 (extracted).

.. figure:: psr_frequency.png

   Supply rejection against frequency at 3.3 V, code 16 (extracted).

.. figure:: vref_code.png

   VREF at 27 C against trim code at each corner (extracted).

.. figure:: tempco_histogram.png

   Tempco after best trim over 1000 mismatch draws at tt (model).

Layout
------

Each block is drawn by its own Magic Tcl script in layout/. The core's PMOS mirror row
is common-centroid with dummies, its NMOS pair row and pnp array (Q2 in the centre of a
3 by 3 array) likewise, and R1, R2 and the trim segments share one strip array under the
MIM filter. The bias block's mirror units sit side by side between dummies under their
cascodes. The start-up's replica row matches the core's pair row, with its pnp array in
its own guard ring and the injectors on the edge that faces the core. The trim block's
five inverters sit in one row, inputs on the bottom edge and outputs on the top, and
the enable buffer's two inverters likewise, en in on the bottom edge and pd and pdb
out on the top.

.. figure:: core_layout.png

   pucbandgap_core as drawn.

.. figure:: bias_layout.png

   pucbandgap_bias as drawn.

.. figure:: startup_layout.png

   pucbandgap_startup as drawn.

.. figure:: trim_layout.png

   pucbandgap_trim as drawn.

.. figure:: enable_layout.png

   pucbandgap_enable as drawn.
