pucbandgap datasheet
====================

pucbandgap is a trimmed 1.2 V bandgap reference with two 1 uA PTAT bias outputs, for
a power-management chip on SKY130. It runs from 3.0 to 5.5 V over -40 to 125 C, draws
about 8.5 uA besides its PTAT outputs, and holds VREF within about 22 ppm/C after a
trim of R2 over five static pins. It is built from the kit's 5 V MOS devices, pnp_05v5
bipolars, res_high_po resistors and MIM capacitors. Its four blocks are drawn in Magic
and cover 24824 um2 in all, of which the core takes 19576 um2.

The IP has no digital logic. The five trim pins are static levels, and the five
inverters that drive the trim switches are transistors in every testbench, so no logic
testbench, reset test or place-and-route flow applies to it.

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
  |  replica of MN2, clamp, R1, Q1 (4 units), Q2 (1 unit)     |
  |  bounded injectors      MP3 -> vref -> R2 -> node B       |--> vref
  |  on vp, vpc             7.2 pF MIM filter across R2       |
  |                         R2 trim segments, NMOS bypass     |
  |  pucbandgap_trim                 ^                        |
  |  five inverters -----------------+ b4..b0                 |
  +--------^--------------------------------------------------+
           |                        |
     trim4..trim0                  vss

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
=========  ==========  =========================================================

Operating conditions
--------------------

=============================  =====================================================
condition                      range
=============================  =====================================================
supply                         3.0 to 5.5 V
temperature                    -40 to 125 C
supply ramp at power-up        10 us or slower (benches), from 0 V
trim pins                      static, within 0.5 V of vss or vdd
iptat1, iptat2 voltage         0 V to vdd - 0.6 V
load on vref                   a MOS gate and up to 0.5 pF of wiring (benches)
=============================  =====================================================

Electrical characteristics
--------------------------

The figures come from ``signoff run signoff/pucbandgap.toml`` on commit f2d9c49 on
2026-12-25. Every row was simulated with all four blocks extracted from their layouts
(capacitance only) and the top level's estimated wire loads, except the model rows,
which compare the Verilog-A model with that circuit. Min and max are taken over the
corners tt (3.3 V), ss_cold (ss, 3.0 V), ff_hot (ff, 5.5 V) and ss_3v0_low (ss, 3.0 V,
low resistors and capacitors), and typical is tt. Each bench sets its own temperature
and supply as its row says.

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
     - 1.2056
     - 1.2120
     - 1.2120
     - 1.10 to 1.30 V
     - extracted
   * - VREF after best trim
     - best code, 27 C
     - 1.2157
     - 1.2163
     - 1.2195
     - none
     - extracted
   * - tempco after best trim
     - box, -40 to 125 C
     - 20.50
     - 20.50
     - 21.39
     - 60 ppm/C
     - extracted
   * - tempco, 30 mismatch samples
     - tt, each sample's best code
     - 19.14
     -
     - 23.10
     - 100 ppm/C
     - extracted
   * - sigma of untrimmed VREF
     - tt, code 16, 30 samples
     -
     - 7.27
     -
     - 15 mV
     - extracted
   * - line regulation
     - 3.0 to 5.5 V, 27 C, codes 0, 16, 31
     - 0.195
     -
     - 0.445
     - 3 mV/V
     - extracted
   * - PSR
     - 1 kHz, 3.3 V, code 16
     - 56.8
     - 57.4
     - 57.4
     - 40 dB
     - extracted
   * - supply current
     - 5 V, 27 C, without the PTAT outputs
     -
     - 8.49
     -
     - 10 uA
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
     - 30.9
     -
     - 79.6
     - 100 us
     - extracted
   * - start-up from vp and vpc at vdd
     - -40 and 125 C
     - 23.6
     -
     - 69.5
     - 100 us
     - extracted
   * - VREF excursion on a supply edge
     - 3.0 to 5.5 V and back, 1 us edges
     - 18.9
     -
     - 28.4
     - 30 mV
     - extracted
   * - settling after a supply edge
     - to 1 % of final
     - 17.4
     -
     - 28.1
     - 100 us
     - extracted
   * - VREF peak at start-up
     - 10 us ramp to 3.0 and 5.5 V, -40 and 125 C
     - 1.2051
     -
     - 1.2825
     - 1.30 V
     - extracted
   * - PTAT output peak at start-up
     - over the final current, same runs
     - 1.00
     -
     - 1.77
     - 2
     - extracted
   * - VREF peak through a supply dip
     - dips to 0.8 and 2.0 V, 2 and 20 us, 1 us edges, from 3.0 and 5.5 V
     - 1.2051
     -
     - 1.2110
     - 1.30 V
     - extracted
   * - recovery after a supply dip
     - from the supply's return to 1 % of final
     - 10.0
     -
     - 66.5
     - 100 us
     - extracted
   * - loop gain
     - return ratio of the self-biased loop
     - 0.639
     -
     - 0.646
     - 0.8
     - extracted
   * - noise at 10 Hz
     - vref, .noise, code 31
     - 24.8
     - 27.4
     - 28.1
     - 10 uV/rtHz (stretch, missed)
     - extracted
   * - model agreement
     - best code, -40 to 125 C
     - 0.153
     - 0.173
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
pucbandgap_core     19576 um2  VREF at code 16, 1.2056 to 1.2120 V
pucbandgap_bias     1148 um2   line regulation at 27 C, 0.179 to 0.324 mV/V
pucbandgap_startup  3906 um2   start-up at -40 and 125 C, 28.9 to 77.1 us
pucbandgap_trim     194 um2    VREF at codes 0 and 31, 1.1580 to 1.2504 V
==================  =========  ====================================================

Trim
----

VREF rises by about 2.2 mV for each step of the trim code (1.6 to 2.8 mV a step over
all 32 codes and the corners, with each bit within 7 % of its binary weight, from the
trim configuration), and the code also sets the temperature slope: codes below the best one leave VREF falling with temperature, codes
above it rising. Code 16 is the untrimmed default.

You can trim in one of two ways:

#. Best trim. Measure VREF at each code over temperature and keep the code with the
   smallest box tempco. This is what the benches do. It gives 20.5 to 21.4 ppm/C at
   the corners, with code 18 at tt, ss_cold and ff_hot and code 19 at ss_3v0_low.
#. Single trim at 27 C. Measure VREF at 27 C and set the code whose VREF is nearest
   1.2162 V, the model's VREF at the best code at tt (the circuit reads 1.2163 V
   there). Over 1000 model draws at tt this keeps every part under 60 ppm/C (worst
   54.2, median 25.0 ppm/C) and VREF within a sigma of 0.66 mV, but 19 % of the parts
   exceed 30 ppm/C (doc/records.rst).

VREF after best trim spreads with the pair offset, which the trim can't remove. Over
200 mismatch samples at tt on the extracted core (``signoff sim signoff/pucbandgap.toml
tempco --corner tt --samples 200`` on commit ee1642a, outside CI) it lay within 1.1927
to 1.2449 V with a sigma of 9.24 mV, at best codes 12 to 25, and the tempco after trim
within 18.6 to 24.8 ppm/C. The model's 1000 draws give a sigma of only 4.78 mV, and the
records page explains the gap.

Supply edges and start-up
-------------------------

A 2.5 V supply edge of 1 us in either direction moves VREF by at most 28.4 mV (at ss,
3.0 V, low resistors and capacitors, 125 C), and VREF is back within 1 % in at most
28 us. The 7.2 pF MIM filter across R2 and a 9 pF gate capacitor from vp to vdd hold
the loop through the edge.

The start-up circuit pulls current out of vp and vpc until a replica of MN2 senses the
loop running, then turns itself off. Each injector carries at most 0.9 of a pull-up
current that a small self-biased reference sets, so the injection hardly changes with
the supply. After a 10 us supply ramp from 0 V, VREF settles within 1 % in at most
79.6 us (ss_cold, -40 C). On the way VREF stays at or below 1.283 V and the PTAT
outputs at or below 1.77 times their final current, both at ss, low resistors and
capacitors, with a 5.5 V supply and at -40 C. The injectors turn off only once the
loop carries about its final current, so do not take VREF as valid until the start-up
time has passed.

.. figure:: startup.png

   Start-up at tt at -40 C with 3.0 and 5.5 V, and the run with the highest VREF
   (all blocks extracted, ``signoff run signoff/pucbandgap.toml`` on commit f2d9c49).

Brown-out
---------

A supply dip re-fires the start-up. After dips to 0.8 V and to 2.0 V, 2 us and 20 us
long with 1 us edges, from 3.0 V and from 5.5 V, VREF stays at or below 1.211 V and is
back within 1 % of its final value within 66.5 us of the supply's return (ss_cold,
3.0 V, 125 C). During a dip to 0.8 V the loop stops, and VREF falls with the supply.

.. figure:: brownout.png

   The four dips in the run with the slowest recovery (all blocks extracted, same run).

Load on vref
------------

vref is the top of R2, driven by a cascoded current of about 0.5 uA, so its source
impedance is about R2, near 1 MOhm. A DC load of 2 nA moves VREF by about 2 mV. Connect
vref to MOS gates only, and buffer it for anything else. The benches load it with the
gate of a 20/2 um nfet and 0.5 pF. The filter capacitor and R2 set a pole near 20 kHz,
and a larger capacitance on vref lowers it further and lengthens the start-up.

PTAT outputs
------------

iptat1 and iptat2 are cascoded copies of I1. They are about 1.06 uA at 27 C at tt and
rise with absolute temperature. They need about 0.6 V between vdd and the pin to stay
within 0.5 % of their current. The benches load each with a diode-connected 2/4 um
nfet.

Model
-----

model/pucbandgap.va is a behavioural model for OpenVAF with the IP's own ports. Its
VREF is VBE2(T) + k3 (R2 / R1)(dVBE(T) + Vos(T)), with R2 / R1 taken from the trim pins,
and its PTAT outputs are I1(T) times their mirror ratios. The supply enters VREF only
through a fitted line-regulation term, so the model does not show start-up, dropout or
supply edges. ``scripts/model_fit.tcl`` fits a card at a corner from block runs of the
extracted core (``signoff sim signoff/pucbandgap.toml model_fit --corner CORNER`` leaves
pucbandgap_fit.mod in its run folder). To use the model:

::

    openvaf model/pucbandgap.va -o pucbandgap.osdi

    .include pucbandgap_fit.mod
    Nref vdd 0 vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0 pucbandgap_fit
    .control
    pre_osdi /full/path/pucbandgap.osdi
    ...

The path after pre_osdi must be unquoted and free of spaces.

Plots
-----

Each plot names in its caption the command that made it. ``make plots`` draws them
from the last ``signoff run signoff/pucbandgap.toml``, the draws of ``make records``
and the four layouts that ``make layout`` writes. The plots below come from the run on
commit f2d9c49 and from ``make records`` on the same commit.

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
five inverters sit in one row, inputs on the bottom edge and outputs on the top.

.. figure:: core_layout.png

   pucbandgap_core as drawn.

.. figure:: bias_layout.png

   pucbandgap_bias as drawn.

.. figure:: startup_layout.png

   pucbandgap_startup as drawn.

.. figure:: trim_layout.png

   pucbandgap_trim as drawn.
