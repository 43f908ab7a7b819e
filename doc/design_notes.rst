Design notes
============

These notes keep each design failure met while building the circuit, with its cause
and fix. All figures come from ngspice on the schematic netlists through
``signoff sim signoff/pucbandgap.toml BENCH --corner CORNER``, unless a note says
otherwise. Notes that quote runs on a modified copy of a netlist say so; those runs
were made by hand in a scratch folder and are not part of CI.

Plain loop against the cascoded loop
------------------------------------

The loop was first built as the specification writes it, a plain PMOS mirror over the
NMOS pair, with MP1C, MP2C and MN1C shorted. One linereg and one psr run at tt gave:

============  ==========  ==========  ==========
figure        code 0      code 16     code 31
============  ==========  ==========  ==========
line reg.     23.5 mV/V   25.2 mV/V   26.8 mV/V
============  ==========  ==========  ==========

PSR at 1 kHz and 3.3 V was 32.7 dB. Both miss their limits (3 mV/V, 40 dB) by far.
The source-drain voltages at code 16 show the cause:

======  ========  ========
device  3.0 V     5.5 V
======  ========  ========
MP1     1.231 V   1.244 V
MP2     1.316 V   3.804 V
MN1     1.090 V   3.570 V
MN2     1.004 V   1.013 V
======  ========  ========

MP2 and MN1 take the whole supply change while MP1 and MN2 stay put, so the mirror
ratio and the pair offset move with the supply, and VREF multiplies the offset by about
16. The cascodes MP1C and MP2C on vpc and MN1C on vnc were added. They fit at ss_cold
and 3.0 V (function bench, code 16): MP2 keeps 0.271 V against a saturation voltage of
0.158 V, MP2C keeps 0.78 V, MN1 keeps 0.221 V against 0.043 V and MN1C 0.65 V against
0.098 V. MP3 keeps 0.273 V against 0.158 V there (0.403 V against 0.218 V at tt).

Impact ionisation in MN1C
-------------------------

With the cascodes in and MN1C at L = 10 um, line regulation at tt was 2.6 to 3.1 mV/V,
too close to the 3 mV/V limit. VREF stayed flat to about 4 V and then rose by 7 mV up
to 5.5 V. MN1C had about 3.4 V across it there, and the kit's substrate current model
added drain current in MN1C that the mirror copies. MN1C was lengthened to L = 20 um,
which gave 1.5 to 1.9 mV/V, and the later rise of vnc (see the start-up note) brought
this to 0.84 to 1.17 mV/V over the three corners at 27 C.

PTAT current low at ss_cold
---------------------------

With a resistor unit of L = 37 um, iptat read 0.946 uA at tt and 0.656 uA at ss_cold,
close to the 0.6 uA limit. The unit was shortened to L = 35 um, which gives 1.037 uA at
tt and 0.729 uA at ss_cold.

Slow, repeated start-up
-----------------------

With MN1C at W/L = 80/20 um the start-up took 41 to 67 us and relaxed several times.
The bias stack charged MN1C's large gate on vnc slowly, so MN1 was starved while vn
rose from MP2 copying the injector's current. The sense replica then released early and
the loop collapsed again. Three changes fixed it: a source follower MI3 from the sense
node lifts vnc during start-up, MN1C was shrunk to 20/20 um, and the vnc diode MND was
weakened to 0.5/12 um so that vnc sits higher (MN1 has 0.29 V instead of 0.15 V, which
also helps line regulation). The start-up now settles in 11.8 to 18.7 us over the three
corners at -40 and 125 C.

Trim switches read negative noise
---------------------------------

The noise bench runs at code 31 so that every bypass switch is off. Even there, the
first run failed its own check with nan terms from the five trim inverters' NMOS,
which hold their outputs low fully on. A one-device run showed that the kit gives a
W/L = 0.84/0.5 um nfet_g5v0d10v5 at zero drain voltage negative thermal noise from a
gate voltage of about 3 V, while L = 2 um and longer stay positive up to 5.5 V. The
inverters' NMOS were lengthened to L = 4 um. The noise check then passes at all three
corners, and a code-16 run at tt, with four bypass switches on, shows no negative term
either (29.97 uV/rtHz against 31.70 uV/rtHz at code 31). At ss_cold the off follower MI3
leaves a channel term of -1.5e-83 V^2/Hz. The check counts and prints a negative term
smaller than 1e-12 of the total power as rounding, and fails on any larger one.

Slow trim search
----------------

The first trim search took about 230 s a run under signoff against 21 s by hand. The
difference was signoff's ngspice setting ``ngbehavior=hsa``, under which every point of
a ``dc temp`` sweep started from scratch with gmin stepping. Node sets near the running
state bring a run to about 60 s and leave VREF within 25 uV of the unguided sweep. The
I1 check still runs at every point.

Leakage out of vp
-----------------

A dc temperature sweep at ff_hot and code 16 with and without the start-up's three
injector devices (ngspice on the schematic netlist, run by hand) gave VREF of
1.1996385 V and 1.1996280 V at 125 C, a difference of 10.5 uV against the 0.5 mV
budget.

Start-up release point
----------------------

On the first circuit the injector released when the sense replica sank the pull-up's
current, and the pull-up was a stack of twelve long PMOS with their gates at vss. An
operating point of the running circuit at each process corner (ngspice on the schematic
netlist, run by hand) put the pull-up's current at 6.0 to 66 % of I1, growing about
fourfold from 3.0 to 5.5 V. The bounded start-up below replaced that pull-up. Its
release point is measured in the next note.

Unbounded start-up injection
----------------------------

After a 10 us ramp to 5.5 V, VREF peaked at 2.28 V at ff_hot and 2.39 V at ss, 5.5 V,
-40 C, and the PTAT outputs reached up to 27 times their final current (startup deck
with vdd at 3.0 and 5.5 V, extracted core, ``signoff sim signoff/pucbandgap.toml
startup --corner CORNER --at vdd=3.0,5.5``). The injectors' gate node s followed the
pull-up to within a threshold of vdd, so at 5.5 V MI1 and MI2 each drew 32 to 68 uA
from vp and vpc with the loop off (a dc run of the start-up cell alone, vp and vpc
held at their running values). The filter across R2 then bled the excess with a time
constant of about 13 us, which set most of the 81 us start-up.

The fix bounds the injection from both sides. s is clamped one VGS above ns by the
diode MC, and the injectors MI1 and MI2 are mirrors of MC at 0.9, so each carries at
most 0.9 of the pull-up's current, which is the replica's trip current. The pull-up
MPU is a copy of a self-biased reference (MNB, MNW, RW, MPM, MPR, about nVT ln 8 / RW),
so it rises only about 1.4 times from 3.0 to 5.5 V and follows I1 with temperature.
A 24-stack of long PMOS only lifts the reference out of its zero-current state. Four
attempts were recorded, each over tt, ss_cold and ff_hot at 3.0 and 5.5 V and at -40
and 125 C (the startup deck on a copy of the netlists with the candidate start-up
cell, extracted core, bias and trim as schematics, run by hand):

==========================================  ===========  ==========  ===========
start-up cell                               settle (us)  VREF peak   iptat peak
==========================================  ===========  ==========  ===========
first circuit                               54 to 81     2.53 V      27.0 x
1: clamp, injectors at 0.8, Widlar pull-up  90 to 168    1.211 V     1.00 x
2: injectors at 2, self-biased pull-up      27 to 80     1.235 V     1.62 x
3: injectors at 0.9, larger pull-up         never at     1.299 V     1.11 x
   (one pnp unit under the replica)         5.5 V
4: as 3, nine pnp units under the replica   37 to 77     1.236 V     1.63 x
==========================================  ===========  ==========  ===========

Attempt 1 kept every output flat but missed the 100 us start-up at 3.0 V. The 9 pF
capacitor from vp to vdd has to be discharged by about 1.5 V before the mirror
conducts, and 0.2 to 0.5 uA does that in 30 to 60 us. Attempt 2 met every row, but its
injectors drew twice the trip current with the loop off. In attempt 3 the pull-up was
raised instead, and at 5.5 V it outgrew what the replica over one pnp unit can sink once
the loop runs, so s never fell and the injectors stayed on. Nine pnp units under the
replica lower its source by about VT ln 9 and let it sink three times the pull-up, which
is attempt 4, the cell as built. With the loop off (a dc run of the final start-up cell
alone, vp and vpc held at their running values, at tt, ss and ff and at -40 and
125 C), MI1 draws 0.81 to 1.67 uA at 3.0 V and 1.28 to 2.37 uA at 5.5 V, 1.36 to 1.59
times more at the top of the supply, and at most 2.37 uA at ff, 5.5 V, 125 C against a
pull-up of 2.64 uA there. It raises the supply current at 5 V and 27 C from
5.77 to 8.21 uA, because the reference and the pull-up keep running.

Start-up release point, bounded injection
-----------------------------------------

The replica reaches the pull-up's current late, because vn carries the gates of the
pair and the replica, about 6 pF, charged by MP2's share of the injection. On the
schematic (the four-attempt set above, attempt 4, with MI1's drain current probed) the
injector current fell below half of its peak only when I1 had reached 96 to 155 % of
its final value, and below a tenth at 92 to 144 %. The startup bench prints the release
as I1 when the injectors' gate drive v(s) - v(ns) falls below half its peak, which reads
the same band. This misses the 20 to 50 % asked for. An earlier release needs a pull-up
of 0.2 to 0.5 I1, and then the injection can't discharge vp within the 100 us start-up
(attempt 1). The outputs stay within 1.65 times their final current, and a supply dip
re-fires the start-up without lifting VREF (brownout bench), so the late release costs
no row. It stays open in signoff/pending with the measured band.

Supply ramps of 1 us and 1 ms
-----------------------------

The startup deck was run by hand with its 10 us ramp replaced by 1 us and by 1 ms, at
the three corners and at -40 and 125 C (ngspice on the schematic netlist). With 1 us the
settle time from the start of the ramp is 6.1 to 12.0 us. With 1 ms it is 369 to
778 us, which is the time the ramp takes to reach the supply at which VREF is within
1 % of its final value (about 2.3 V at ss_cold and -40 C). In every run I1 and VREF
were in range at the end.

Supply edges
------------

The supply_step bench now ramps to 3.0 V, rises to 5.5 V in 1 us at 100 us and falls
back to 3.0 V in 1 us at 250 us, and prints the largest excursion of VREF from its
settled value after each edge (``edge_mv``, own row supply_edge, at most 30 mV). On the
first circuit both edges moved VREF by 166 to 282 mV at every corner and at -40 and
125 C.

Three causes were found by rerunning the deck with inner nodes saved and with nodes
held stiff by large ideal capacitors (scratch copies of the deck):

* The four bypass switches that are on at code 16 (W/L = 17/1 um) have their gates at
  vdd. Their channel charge, about 0.2 pF, is driven into the node-B end of R2 by a
  supply edge. At code 31, where every switch gate sits at 0 V, the fall moved VREF by
  7 mV against 50 mV at code 16. The switches were redrawn at W/L = 8.5/0.5 um, the same
  on-resistance with a quarter of the gate area.
* VREF had no filter. With the small switches and no filter, the fall still moved VREF
  by 77 mV at tt. A filter of four cap_mim_m3_1 units of 29 x 29 um (6.7 pF) across R2,
  from vref to node B, brought it to 17 mV.
* vp lags a fall, because its capacitance to vss must be discharged by MP1's
  transconductance, and the current deficit is integrated on the filter. A PMOS
  capacitor MCP from vp to vdd holds vp to vdd through the edge. At W/L = 100/10 um
  (about 3 pF) the worst edge read 20.0 mV on the schematic but 27.5 mV on the
  extracted core (ff_hot, 125 C), where vref has 7.9 fF and vn 3.1 fF of wiring to vdd.
  Copies of the extracted deck (by hand) gave 24.0 mV with MCP doubled, 23.0 mV with
  six filter units and 20.3 mV with both; the worst start-up rose from 62.4 to 71.9 us
  with MCP doubled. Six filter units do not fit over the passive block, so MCP went
  to 200/10 um, and then to 300/10 um for the crossing described under Crossings. A capacitor from vpc to vdd made no difference (tried up to 100/10 um), so
  none was added. The estimated wire loads of the core, which tied vp and vpc to vss,
  are gone now that the core is extracted.

The filter size was chosen from these runs of the final circuit on the schematic
netlists (modified copies of the netlist; supply_step at ss_cold and, except for no filter, ff_hot; startup at
ss_cold; four units at all three corners):

=============  ===============  ===================
filter         edge_mv worst    startup worst
=============  ===============  ===================
none           43.0 mV          not run
1 unit         32.7 mV          not run
2 units        26.3 mV          54.4 us
4 units        20.0 mV          61.2 us
8 units        not run          65.1 us
12 units       not run          113.7 us
=============  ===============  ===================

Four units leave margin on both rows. The units were later drawn at 30 x 30 um
(7.2 pF in all), see Crossings. Against the first circuit the filter and MCP cost start-up time (worst 18.7 us before,
81.3 us on the final extracted core at ss_cold and 125 C, in ``signoff run
signoff/pucbandgap.toml``) and gain supply rejection above the loop's bandwidth. An ac
sweep of the psr deck from 1 kHz to 10 MHz (by hand, final extracted core) gives PSR at
100 kHz and 3.3 V of 47.3 to 50.1 dB over the three corners, against 20.4 to 21.4 dB on
the first circuit, while the 1 kHz figure is 55.9 to 56.6 dB. The lowest PSR of the
sweep is 26.8 dB at 10 MHz.

Filter to vss
-------------

The plan put the filter across R2, because a filter to vss takes Q2's current while
vref is low. On the final circuit (modified copies of the netlist, ss_cold), four units
to vss started in 31.5 to 53.8 us and moved VREF by at most 18.0 mV on the supply edges,
no worse than across R2. Six units (10 pF) to vss needed 81.1 us at 125 C against
48.6 us across R2, which is the slowing that the plan foresaw. The filter stays across
R2, where the start-up keeps its margin as the filter grows.

The smallest and the largest filter that the rows allow (two and eight units across
R2) were also run through both start-up benches at ss_cold:

==============  ==================  ==================
filter          startup             startup_vpc_high
==============  ==================  ==================
2 units         49.6 us, 54.4 us    42.0 us, 47.1 us
8 units         65.1 us, 64.3 us    57.5 us, 56.9 us
==============  ==================  ==================

Each cell gives -40 C, then 125 C.

Mismatch of VREF
----------------

Over 30 fixed-seed samples at tt, untrimmed VREF of the first circuit had a sigma of
38.2 mV (1.108 to 1.288 V). The groups were separated by switching off the mismatch of
all devices but one group (``mult = 1e12`` on an instance silences its mismatch term in
the kit's models, and with every device silenced the spread was zero), and checked
against the sensitivities of VREF to each device's threshold, which gave 37.3 mV in
total:

=====================================  ==============  ========
group                                  sigma of VREF   share
=====================================  ==============  ========
PMOS mirror MP1, MP2, MP3              37.3 mV         83.6 %
NMOS pair MN1, MN2                     16.4 mV         16.1 %
resistors, R1 against R2               1.9 mV          0.2 %
pnp Q1, Q2                             1.0 mV          0.06 %
cascodes, bias, start-up, trim         0.4 mV          0.01 %
=====================================  ==============  ========

The mirror's ratio error in strong inversion falls only with L (gm/ID times sigma Vt
goes as 1/L at a given current), and the kit's pfet bins end at L = 20 um. The mirror
units went from 3/6 um to 5/20 um, which gave a sigma of 11.6 mV, and then to two
5/20 um devices in series each, which halves the mirror's share again. The pair went
from 20/3 um to 60/7.5 um (sigma Vt 0.39 mV, gm/ID still near 20), and the start-up's
replica MSa, MSb with it. The row vref_spread now reads 7.3 mV at tt in ``signoff run signoff/pucbandgap.toml``
on the extracted core, and read 10.3 mV in ``signoff sim`` on the schematic, whose
devices draw other random numbers (at most 15 mV).

The tempco bench was run once with 200 samples on the final circuit, outside CI
(``signoff sim signoff/pucbandgap.toml tempco --corner tt --samples 200``, on the
schematic netlists, which give the same DC figures as the extracted core because the
extraction adds capacitance only). The tempco after trim lies within 17.46 to
23.10 ppm/C (mean 20.18 ppm/C), at best codes 11 to 24. VREF after that trim lies within
1.1916 to 1.2427 V with a sigma of 9.66 mV, against 35 mV on the first circuit. The
same run on the extracted core (commit ee1642a), whose devices draw other random
numbers, gave 18.55 to 24.76 ppm/C at best codes 12 to 25, and VREF after trim within
1.1927 to 1.2449 V with a sigma of 9.24 mV.

With the stacked mirror, the split of headroom between the mirror and its cascodes
moved with the bias feed MPS and MPN. At 3/6 um they fed about four unit currents into
the vpc diode, and MP2C and MN1C kept only 0.20 and 0.12 V at ss_cold. As stacks like
the mirror's they fed one, and the mirror kept only 0.28 V. As single 5/20 um devices
they feed about two, and every device keeps at least 0.17 V above its saturation
voltage at ss_cold. A schematic run with device probes (function bench, by hand) gave:

======  ===================  ===================
device  tt: VDS, VDSsat      ss_cold: VDS, VDSsat
======  ===================  ===================
MP3     0.593 V, 0.310 V     0.411 V, 0.223 V
MP2C    0.901 V, 0.215 V     0.556 V, 0.154 V
MN1     0.496 V, 0.056 V     0.374 V, 0.042 V
MN1C    0.591 V, 0.143 V     0.276 V, 0.100 V
======  ===================  ===================

MP3 here is the drain-side device of its stack. The source-side device MP3S works in
its linear region (0.09 V at ss_cold), as the upper part of one long channel should.

The CI benches print these voltages from net voltages, because the extracted core has
no device probes. Their mp3_vsd is that of the whole stack.

Loop gain by voltage injection
------------------------------

With the larger pair, the loop bench read a peak of 0.95 at ss_cold near 3 MHz, over
the 0.8 limit, while its value at 1 Hz was 0.65. The bench injected a voltage in
series between vn and MN1's gate and took v(vn) / v(vng). That ratio is the loop gain
only while MN1's gate impedance is far above vn's, and at 3 MHz the 2.7 pF of MN1's
gates is about 20 kOhm against several MOhm at vn. Loading vn with copies of MN1's
gates in a scratch copy of the deck removed the peak (0.646 at every frequency). The
bench now injects a voltage and then a current at the same point and combines them
(Middlebrook's double injection), which gives 0.643 to 0.646 at the three corners and
agrees with the loaded copy. It still prints the voltage-injection peak in its log.

Noise at 10 Hz
--------------

With the larger pair and mirror the noise bench reads 25.8 to 28.1 uV/rtHz at code 31
(31.8 before). Flicker noise of Q2 and the Q1 units gives 97 % of the power at
ss_cold, so the stretch figure stays open.

Drawing the core
----------------

The core is drawn by layout/pucbandgap_core.tcl with Magic's sky130 device procedures.
These failures were met on the way to a clean ``signoff run
signoff/pucbandgap_core.toml``:

* Neighbouring NMOS guard rings that shared one bar put the 5 V n+ implants of two
  devices 0.66 um apart, against 0.7 um (hvntm.2). The rings are now set 50 nm apart.
* Rings of unequal height left two offset contact rows on a shared bar (licon.2). Every
  device after the first in a row is drawn without its left ring contacts.
* Ring vias on neighbouring devices left metal1 0.05 um and contacts 0.17 um apart at
  the shared corners (m1.2, mcon.2). Only the dummies carry ring vias, and the bodies
  reach vdd or vss through the procedures' local-interconnect rings. On the resistor
  array's own ring the side vias cover 90 % of their edge for the same reason.
* The kit's via procedures read the box in internal units, so the script switches
  units around each call.
* A GDS written after Magic's ``drc style drc(full)`` lost the RPM layer, and every
  resistor was extracted as res_generic_po. The GDS is written before the full-rule
  check.
* The nb bar on metal3 came too close to the MIM top plates (capm.11). It sits 1.2 um
  above the plates' metal3.
* In one variant the vp and vn straps over the pair shorted, which LVS reported as
  the ports vn and vng shorted. The vp jog is kept lowest in that channel.
* MCP was first drawn as eight fingers of 12 um (96 um against 100 um), which LVS
  reported as a size mismatch after merging the fingers.
* MCP's gate contacts first faced the NMOS side, near the n-well edge, where they
  added capacitance from vp to the substrate (6.1 fF). They face the mirror now, and
  the extracted vp has 4.2 fF to vss and 171 fF of wiring to vdd.
* Each stacked mirror unit is one two-finger device whose outer diffusions go to vdd
  and to the drain, so the shared middle diffusion is the unit's internal node and LVS
  sees two W/L = 5/20 um devices in series.
* With MCP widened to 200 um, the via2 that joins the vp drop to the mirror's gate
  line was silently left out, and LVS found MCP, MN1C and MP1C on a net of their own
  (core_vref then read 2.7 to 4.8 V). The via's centre lay off the 5 nm grid, its two
  edges were rounded apart to a box of 0.275 um, and the kit's via procedure draws
  nothing under 0.28 um. The script snaps every via centre to the grid first.

Crossings
---------

The function, startup, linereg and supply_step benches, which every block takes part
in, were run at the four crossings of the specification's ranges on the final circuit
with the extracted core (``signoff sim crossings/pucbandgap_crossings.toml BENCH
--corner CORNER --samples 0``, by hand; the crossing ss_3v0_low is a corner of
signoff/pucbandgap.toml and its figures come from ``signoff run
signoff/pucbandgap.toml``). startup and supply_step run at -40 and 125 C, linereg at
27 C, function at the crossing's temperature. Each cell gives the worst value.

======================  ========  =========  =========  ==========  ============  =========
crossing                vref      iptat      startup    line reg.   supply_step   edge_mv
======================  ========  =========  =========  ==========  ============  =========
ss, 3.0 V, -40 C, low   1.2105 V  0.998 uA   66.0 us    0.44 mV/V   25.7 us       29.3 mV
ff, 3.0 V, 125 C, low   1.2051 V  1.541 uA   65.2 us    0.34 mV/V   22.4 us       23.0 mV
ff, 5.5 V, 125 C, high  1.2060 V  1.156 uA   81.6 us    0.46 mV/V   27.5 us       22.3 mV
ss, 5.5 V, -40 C, high  1.2110 V  0.749 uA   80.8 us    0.33 mV/V   29.6 us       23.6 mV
======================  ========  =========  =========  ==========  ============  =========

The supply-edge row missed at the first crossing at 125 C. With MCP at 200/10 um it
read 32.2 mV. Three attempts were run on copies of that crossing's extracted deck or
on the drawn core: a filter of six units gave 29.3 mV but does not fit over the passive
block; MCP at 300/10 um gave 30.02 mV in the whole run; MCP at 300/10 um, drawn in two
rows against LU.3, with the four MIM units at the kit's largest 30 x 30 um gives
29.3 mV. At that crossing the rising edge lifts the loop current by 8 % and the
positive-feedback loop (gain 0.65) lets it decay over more than 10 us, so the filter
integrates a long error. Holding vpc or adding 0.5 to 2 pF on vnc changed nothing.
This crossing is kept as the corner ss_3v0_low of signoff/pucbandgap.toml, where every
row is held in CI. Its margin of 0.7 mV is the smallest of any row, and the start-up,
at 81.6 us worst over the crossings, has paid for the larger MCP.

With the bounded start-up and all four blocks drawn, the startup, supply_step and
brownout benches were run again at the three crossings that are not corners
(``signoff sim crossings/pucbandgap_crossings.toml BENCH --corner CORNER`` on commit
433271f, every block extracted, by hand). Every row held:

======================  ========  =========  ==========  =========  =========  ========
crossing                startup   VREF peak  iptat peak  edge_mv    dip peak   recovery
======================  ========  =========  ==========  =========  =========  ========
ff, 3.0 V, 125 C, low   66.0 us   1.255 V    1.66        23.1 mV    1.208 V    52.6 us
ff, 5.5 V, 125 C, high  54.3 us   1.217 V    1.62        21.5 mV    1.212 V    73.7 us
ss, 5.5 V, -40 C, high  55.5 us   1.237 V    1.73        22.2 mV    1.211 V    66.5 us
======================  ========  =========  ==========  =========  =========  ========

Loop check of the linereg bench
-------------------------------

The linereg bench checked the loop with ``let running = vecmin(i(vsense1)) > 0.5e-6``.
In an ngspice control line a bare ``>`` redirects the output, so the line wrote a file
named ``0.5e-6`` into each run folder and ``running`` only tested that the current was
not zero. It was found while the bench gained its data output for the datasheet, and the
comparison is now written ``gt``. No linereg figure changed at any corner
(``signoff run signoff/pucbandgap.toml``, compared row by row in spec/values.csv).

Model fit
---------

The model's parameters come from three block runs of the extracted core at each
corner (scripts/model_fit_lib.tcl), and the model bench compares the model with the
whole circuit at the circuit's best code. The failures met while building it:

* Solver tolerance. With the project's reltol of 1e-4, the bare-core sweeps, which
  start each temperature from the last, left VBE up to 70 uV off. That is about 1 mV at
  VREF, because K = 14.8 multiplies any dVBE error. The block decks set reltol=1e-6.
  The running core and the trim search solve each point from scratch and were not
  affected.
* Leakage near 125 C. The held-off devices of the bare core leak enough to bend a
  single-current reading of R2 / R1 by about 0.05 %. R2 / R1 is read from the
  difference of two cores at 1 and 2 times the current, and the pnp block reads its
  emitter currents back across R1 and R2.
* I3 / I1 above 100 C. The ratio rises faster than a quadratic can follow, most likely
  from leakage out of the vp branch. Every temperature fit is reweighted toward its
  largest residual (minimax), which halves the worst residual against plain least
  squares. The largest remaining residual is 0.10 to 0.14 mV of VREF, from I3 / I1.
* Line regulation read from node B. The supply slope was first read one column off,
  from V(nb) rather than VREF, and gave 0.015 mV/V at tt against the linereg bench's
  0.2 mV/V. The fit's line-regulation term now reads VREF, and a test with known
  supply steps in both orders guards it. The slope enters only away from the corner's
  supply, so model_agreement did not see it.
* Design review finding R6 expects dVBE at equal currents to exceed VT ln 4 by 0.4 to
  0.6 % at -40 C. The kit gives 1.11 % at tt. On bare devices, switching the kit's
  parameters off one at a time gave 0.41 % from the recombination current (ISE, NE),
  about 0.6 % from the reverse Early voltage (VAR 4.3 V) and 0.1 % each from IKF and
  NF. The fit takes dVBE from the block at the core's own currents, so the model is
  unaffected. The review's band stays as a listed miss (tests/misses/r6_band.test).

Drawing the bias, start-up and trim blocks
------------------------------------------

Each block is drawn by its own script in layout/, with the procedures that the core
used moved into layout/draw.tcl. The failures met while drawing them (``make layout``,
then ``signoff run signoff/pucbandgap_BLOCK.toml --only drc,lvs,pex``):

* Contacts at shared ring corners. Where neighbouring devices share a ring side, ring
  contacts of both met at the corner and broke mcon.2: six errors in the bias block's
  mirror row and eight in the trim block's PMOS row. The bias block now puts ring vias
  under every other device, and the trim block and the start-up's row-end dummy stop
  their ring vias short of the corners.
* P+ implant spacing. KLayout's deck found psdm.1 between the start-up's pnp array and
  the replica row's top ring at a gap of 0.6 um. The gap is now 0.7 um.
* Start-up area. With a kick chain of 24 long PMOS the start-up block covered 4434 um2
  against its budget of 4000 um2, and the devices alone took about 4000. Twelve units
  with their gates on nb, the chain's own end, carry about as little once the reference
  runs, and the block now covers 3906 um2. A run of the twelve-unit chain with its gates
  at vss gave PTAT outputs up to 1.92 times their final current at ss, 5.5 V, -40 C
  (run by hand as in the start-up attempts above), so the gates were not put on vss.

Supply edge with the start-up extracted
---------------------------------------

The first whole run with all four blocks extracted (``signoff run
signoff/pucbandgap.toml``) missed supply_edge: a 5.5 to 3.0 V edge moved VREF by
36.6 mV at ss_3v0_low and 125 C against the 30 mV row, where the start-up's schematic
gave 28.2 mV. Removing capacitors one group at a time from a copy of the extracted
start-up (run by hand) pointed at 70 fF from nb to vdd, the kick chain's gates over
its n-well. On a falling edge that pulled the reference's diode node down, the
reference collapsed and re-fired the injectors. The chain's gates moved to ns, which
the nine pnp units hold, and the edge reads 28.4 mV on the extracted block. The
top-level wire loads account for about 4 mV of the rise from 24.4 mV with every block
as a schematic. The start-up rows moved little: settle at most 79.6 us, VREF peak at
most 1.283 V and the PTAT outputs at most 1.77 times final at the four corners.
Injectors at 0.8 of the clamp instead of 0.9 would take the VREF peak at ss_3v0_low,
5.5 V, -40 C from 1.283 to 1.249 V, but the start-up at ss_cold and -40 C from 79.6 to
87.7 us (runs by hand on a copy of the extracted netlists), so they stay at 0.9.

Start-up fault on the drawn block
---------------------------------

The start-up fault used to tie MI1's and MI2's gates to ns in the schematic. Once the
block is drawn, every row simulates its extracted layout, so a schematic-only patch no
longer changes what runs. The fault now wires the start-up's vp and vpc ports to nets
of their own in the top level, which no extraction covers. Under it the startup bench
also met a second failure of its own: the release search found no time when the loop
never ran, and that failed measure voided the run. The search now runs only for a
running loop, and the fault leaves the startup rows without a settle time.


Supply current by block, before the power-down work
---------------------------------------------------

The bounded start-up drew 8.49 uA at tt, 5 V and 27 C (extracted, the supply row of
the last whole run). Two thirds of it was overhead: the bias stack took 3.3 uA (MPS,
MPN and the vpc diode MPD at 1.1 uA each), and the start-up took 3.0 uA, because its
pull-up MPU, the self-biased reference behind it and the kick chain kept running once
the loop did, and the replica sank MPU's current into its pnp array for good.

Start-up that turns itself off
------------------------------

The first cut moved the replica's second unit MSb from s to the reference's diode
node nb, so that once vn stood where MN1 carries the loop, MSb pulled nb below MNB's
threshold and the reference, the pull-up and the injectors stopped together. When the
loop stopped, vn fell, the replica let go and the kick chain started the reference
again. The kick chain's gates moved from ns to pd, the enable buffer's driven output,
which turns it off in power-down and keeps its gate-to-well capacitance off every
high-impedance node.

A chain of long PMOS with its gates at 0 V carries a current that hardly depends on
the supply or the corner. An operating point of the chain alone into a diode (ngspice
on a scratch deck, by hand) gave:

=====  =========  =========  ==========
units  tt, 5 V    ss_cold    ff_hot
=====  =========  =========  ==========
12     0.339 uA   0.109 uA   0.358 uA
24     0.169 uA   0.054 uA   0.178 uA
48     0.084 uA   0.027 uA   0.089 uA
=====  =========  =========  ==========

With 36 units, about 0.1 uA, the start-up block drew 0.155 uA at tt, 5 V and 27 C
(supply_blocks deck on the schematics), and the startup row read 96.0 us at ss_cold and
125 C on the schematic, 4 us from its limit. The chain is a distributed RC line of
about 75 MOhm of channel against 0.9 pF of gate, and on its own it reached half its
final current 8 us after the end of a 10 us ramp at ss and 3.0 V (transient of the
chain alone, by hand), so the reference started late. With 24 units the reference
starts about 10 us sooner, the startup row read 84.9 us there, and the start-up block
drew 0.22 uA, with 3.17 uA for the whole IP at tt and 5 V. Every start-up and enable run
fired the injectors exactly once.

That start-up could not be kept, because its running state has the reference at the
edge of conduction, with nb held on the replica's source. ngspice then found no
operating point at many points of a dc sweep, and its fall-back (a 10 us transient)
stopped part way through the start-up, in no state of the circuit. The trim search
read the loop as off at four of the 32 codes, or at every code on the extracted
blocks, line regulation and PSR lost their figures at tt and ss_cold, and the model
fit stopped on a loop it read as off. Starting guesses for the new nodes, more
Newton iterations, a 1e13 Ohm shunt on every node and setting the trim bits without a
reset did not help. A 200 us fall-back transient found the running state in an
operating point, but in a dc sweep the points after it rang by 5 mV around their
values, which read line regulation as 4.5 mV/V at ss_cold. A transient from the state
that the failed points gave (I1 at 0.30 uA, vpc at 1.68 V) returned to the running
state within 50 us, so the circuit itself has no second state. It is the dc analysis
that fails. With MSb's drain back on s the reference keeps running, every dc point
converges at the first try, and the trim search takes about 50 s at each corner
again. That start-up drew 2.78 uA at tt and 5 V (1.7 uA of it in the pull-up, which
the replica sinks), and the IP 5.74 uA, against the 4.5 uA of the own row
idle_current. A pull-up of half the width (MPU at 1/4 um, the startup and enable decks
and the supply_blocks deck on a scratch copy of the schematic netlists, by hand) cut
the start-up to 2.08 uA and the IP to 5.03 uA, still over 4.5 uA, and slowed the
start-up at ss_cold and -40 C to 109.0 us, against the 100 us row.

The drawn start-up first gave VREF a peak of 1.301 V and the PTAT outputs 2.01 times
their final current at ff, 5.5 V and -40 C, where the schematic gave 1.225 V and 1.55.
The layout drew the pull-up MPU as four 0.5 um fingers of a device shared with MPM and
MPR. LVS merged them into the schematic's 2 um, but in the kit's binned models four
narrow fingers carry more current than one wide device, so the pull-up was stronger,
the replica tripped later (release at 170 % of I1) and the injection lasted longer. A
schematic with four 0.5 um devices gave the same figures, and three gave 1.23 V but
91.7 us of start-up at ss_cold and 125 C. MPU is drawn as a device of its own with one
finger.

Start-up current cut to a fifth
-------------------------------

The start-up that ships keeps its reference running but at a fifth of the current.
RW has 30 units (about 540 kOhm), so each reference branch carries about 0.22 uA, and
the pull-up MPU is one branch (0.5/4 um) instead of four. The injectors are five times
MC (2.31/4.4 um), so that each still pulls about 1 uA out of vp and vpc, and the
replica is two 10/7.5 um units over two pnp units, sized to trip on the 0.2 uA
pull-up. The start-up block draws 0.92 uA at tt, 5 V and 27 C, and the IP 3.87 uA
(``make supply-table`` on commit a6076d7, schematics). The kick chain (0.17 uA) and the two reference
branches keep running, so the start-up stays over the 0.3 uA that the plan asked for,
which stays open in signoff/pending.

The cut came after five attempts that were dropped. Each ran on scratch copies of the
schematic netlists, by hand. The startup deck covered every corner at 3.0 and 5.5 V
and at -40 and 125 C, the supply_blocks deck tt at 5 V, line regulation tt and
ss_cold, and the model fit's core deck tt at codes 0 and 31:

=========================================  =============================================
start-up                                   result
=========================================  =============================================
kick chain as the only pull-up (no         start-up 52 to 132 us, VREF peak 1.437 V, PTAT
reference), injectors ten times MC,        peak 4.24 times final, release at 23 to 401 %
replica 60/7.5 um on one pnp unit          of I1
long-channel reference (MNB 0.42/20 um,    the chain's 0.17 uA into nb set it in a state
MNW 3.36/20 um) to run it at tens of nA    of 16.1 uA for the block at tt, 5 V
MSb's drain on nb again, 30 RW units       line regulation read 115.8 to 137.2 mV/V at tt
                                           and ss_cold, from failed dc points
Widlar source (MPR left out), MSb's drain  block 0.22 uA at tt, 5 V, start-up 112.6 us at
on nb                                      ss_cold and 125 C, model fit read the loop off
                                           at codes 0 and 31
MPU cut by a PMOS switch from an inverter  the model fit's lowest I1 of a sweep read
on a second replica drain                  0.09 to 0.38 uA in four sizings
=========================================  =============================================

With the chain as the only pull-up, both the injection and the replica's trip current
follow the chain's current, which grows with the supply. The injectors' gate stood
1.38 V above ns at ss, 5.5 V and -40 C and 0.93 V above it at ss, 3.0 V and 125 C, so
the start-up overshot at one end and was slow at the other. A source that hardly
depends on the supply needs a regenerative reference, and the two attempts that
stopped the start-up's source with the loop (MSb on nb, with and without MPR) failed
in the dc decks.

The dc analysis sets a second limit. These runs used the model fit's core deck at tt
on scratch copies of the schematic netlists, by hand. With a pull-up below about
1.5 uA (MPU at 1/4 um with 15 RW units, or 2/4 um with 20 or 30 units, injectors at
0.9), the core deck, which solves each temperature from scratch, needed gmin or source stepping
at many points, and with MPU at 1/4 um its transient fall-back read the loop off at
code 0. The bounded start-up with its 1.7 uA pull-up converged at every point of the
same deck, with or without starting guesses for the start-up's nodes. The first cut of
the shipped start-up (replica of two 15/7.5 um units over three pnp units) read I1 at
0.155 uA at code 31 and -15 C at tt. With the replica of two 10/7.5 um units over two
pnp units every dc deck (function, tempco with its 30 mismatch samples, line
regulation, PSR, loop, noise, model fit and model) gave its figure at every corner on
the schematics (``signoff sim`` on a scratch copy, by hand). With the first cut's replica, injectors at 5.5 times MC lifted the
PTAT outputs to 1.8 times final at ss_cold, 5.5 V and -40 C, and injectors at 3.6
times slowed the start-up to 96 us at ss_cold, 3.0 V and 125 C.

The first whole run of the drawn start-up (``bash .ci/run`` on commit a6076d7) met
every row, but the model fault lost its figure. Under the fault the model fit read the
loop as off at code 31 and -5 C at tt (I1 5 nA), so pnp_ratio gave no value and the
fault did not count as caught. A single operating point at that code and temperature
converged to the running state (I1 1.11 uA). It was the dc temp sweep that ran out of
Newton iterations, whose limit for each sweep point (itl2) is 50 in ngspice, and its
transient fall-back left the loop off. With itl2 at 500 the same core deck under the
fault converged at every point without a fall-back. Setting itl1 and itl2 to 500 in
every configuration made every configuration pass (``bash .ci/run`` on commit
8c6cfbf), but CI took 33 min. The tempco bench at tt took 311 s with itl2 at 500
against 160 s without, so only the model fit's decks raise itl2. ``make records`` on
commit 5caaee9 then lost one of its 30 mismatch samples at tt the same way (loop off
at code 31 and -15 C), and that sample's core deck converged at every point with itl2
at 2000 but not at 500, so the model fit's decks set 2000.

The injectors release when I1 has reached 67 to 135 % of its final value (startup
bench, all five blocks extracted, the four corners at 3.0 and 5.5 V and at -40 and
125 C, ``bash .ci/run`` on commit 5caaee9), against the 88 to 136 % of the 1.7 uA
pull-up. The release point stays open in signoff/pending.

The start-up's layout was drawn twice for the cut. With the replica at two 10/7.5 um
units, its row stood about 2.5 um lower than with 15 um units, and Magic found six DRC
errors (commit 71efacb). The ns wire, placed from the NMOS column, landed on the
replica's gate bar and over the vn wire, which would short ns to vn (read from the
placed coordinates, as no LVS ran on that layout), and the rw via below the resistor
came 0.12 um from the vn wire to MXN. The ns wire now runs between
MXB and MXS, the s riser from MPU crosses it on metal3, and the rw turn sits above the
resistor's first strip. The block then passed drc, lvs and pex (3384 um2).

Bias stack at its budget
------------------------

Each copy of the mirror in the bias stack (MPS, MPN) became three 4/20 um devices in
series, a quarter of the current of one 5/20 um device. Their cascodes and the NMOS
mirror were cut to a quarter of their W/L, and each diode was lengthened four times
(MPD as four 0.5/9.5 um devices, MND as four 0.5/12 um), so that every device keeps its
current density and vpc and vnc move by at most 20 mV at every corner and temperature.
The same rows before and after the cut, with every block extracted (``signoff sim``
with the old and the new bias GDS, the bounded start-up, run by hand):

=====================================  ===============  ===============
figure, worst corner                   before           after
=====================================  ===============  ===============
MP2 and MP3 stacks, -40 C (V)          0.500 to 0.595   0.508 to 0.602
MP2 and MP3 stacks, 125 C (V)          0.999 to 1.131   0.985 to 1.127
MN1 drain-source, -40 C (V)            0.355 to 0.412   0.361 to 0.417
line_regulation (mV/V)                 0.195 to 0.445   0.184 to 0.420
bias_line_regulation (mV/V)            0.179 to 0.324   0.181 to 0.300
supply_edge (mV)                       18.9 to 28.42    18.5 to 28.65
supply current, tt, 5 V (uA)           8.49             6.01
bias stack, tt, 5 V (uA)               3.31             0.84
tempco at ss_cold (ppm/C)              20.69            21.07
=====================================  ===============  ===============

The headroom rows mirror_headroom and mirror_headroom_hot take the MP2 stack's
saturation voltage plus 0.1 V from a schematic run at ss_cold before the cut, with
device probes (0.315 V at -40 C and 0.563 V at 125 C). Three failures were met on the
way. A single 1.2/20 um copy fell in another model bin than the core's 5/20 um units
and lost 14 % of its ratio to I1 from -40 to 125 C, where the 4/20 um stack moves
2.6 %. A vpc diode of two 0.5/18 um devices left vpc 26 to 80 mV off, and four of
0.5/10 um a flat 30 mV, which L = 9.5 um takes back from the body effect of the lower
three. In the layout, turned NMOS rings 50 nm apart with contacts on both facing bars
broke Magic's rule against overlapping subcells, so every NMOS after the first leaves
out its shared bar's contacts, and a long via stack on MPD1's gate bar shorted vpc to
the vdd jog below QN.

Drawing the power-down switches and the enable buffer
-----------------------------------------------------

The four pull-downs of the core sit in an empty corner under the filter, left of the
pnp array, and the core kept its outline. Magic's minimum area rule for metal3 (met3.6)
failed on the small landing under the via stack from MDR's drain to the filter's top
plate, which a 0.6 um square pad fixed. The start-up's kick chain grew to 24 units, and
drawn the old way, in rows on shared ring bars, the chain and the seven switches alone
came to about 4150 um2 against the block's 4000 um2. The chain's rows are now drawn
without rings of their own, 0.72 um apart inside one n-tap ring, and the block came to
3984 um2 once the ns switch and the one-device pull-up were added. Two metal3 width
errors (met3.1) came from the vp and vpc stubs, which stopped at the centre of their
risers, and the stubs now run to the riser's far edge. The enable buffer reuses the
trim block's inverter columns and passed DRC and LVS at its first run.

Power-down and the nodes below ground
-------------------------------------

With en low the start-up pulls vp and vpc to vdd and vn, vnc, nb, s and ns to vss, and
the core pulls vref, node B, node A and MN1's drain a1 to vss, each through a long
switch on pd or pdb. The first cut held only vref and node B in the core. After en
fell, node A, a1, e1 and the replica's source ns sat at -0.44 to -0.46 V (enable deck
at tt, 5.5 V and -40 C with every node saved, run by hand), and the supply current was
still 1 nA 150 us later, falling slowly. vn and vnc fall within about 0.2 us, after Q1
has stopped conducting, so the gate charge of the pair and of MN1C is pushed into those
nodes, and MN1C then conducted from vp into a1 (0.54 nA of the tail). Holding node A
(MDA) and ns (MXNS) took the tail away and left node A at -0.12 V after the last fall,
but a1 stayed at -0.44 V, and when en rose after a 2 us toggle MN1 pulled node A down
toward a1, to -0.365 V at -40 C against the -0.3 V of the own row node_a_min. Slower
pulls on vn and vnc (0.42/20 um, and two, three or six in series) left node A at -0.29
to -0.36 V and a1 at -0.31 to -0.45 V, and holding a1 alone left node A at -0.46 V
(scratch copies of the ss_3v0_low, 5.5 V, -40 C run). Holding both node A and a1 (MDA
and MDC, 0.42/8 um) gives -0.124 V at worst over the corners (schematic).

A dc sweep at ff_hot (ff, 5.5 V, resistors and capacitors low) from 25 to 125 C with and
without the eleven power-down switches (schematic netlists of commit c8bf5f1, by hand)
gave VREF of 1.205904 and 1.205916 V at 125 C, 12 uV apart (4 uV at 25 C). The
switches' channel currents at 125 C were 0.04 pA into vref, vp and vpc each, 0.23 pA
into vn, 0.24 pA into vnc, 0.23 pA into node A and into a1, and 14 pA into node B,
against the budget of 0.1 nA into vref and 0.4 nA in all.

The trapezoidal rule made the supply current ring by about 10 nA from one time step to
the next with the IP off, on an average of 1 nA. The averages were right, but the off
deck integrates with Gear, which gives a smooth current. The off current was first read
in the enable deck. Under the planted fault that swaps pd and pdb at the start-up, that
deck printed its running figures as failed, and signoff set aside the whole run, the
off current included. The off current now comes from a deck of its own, a supply ramp
with en held low.

Noise at 10 Hz against the stretch figure
-----------------------------------------

The kit gives each pnp_05v5_W3p40L3p40 unit af = 1.3018 and kf = 4.9435e-11 (the pnp
model card in libs.tech/combined/continuous/models_bjt.spice). A unit's base current
noise kf Ib^af / f reaches its emitter divided by gm, and units in parallel average
their sources, so an array of m units carrying I has a VBE noise power of about
kf VT^2 beta^-af I^(af-2) m^(1-af) / f, which falls only as I^-0.70 and m^-0.30. The loop
holds VBE2 - VBE1 across R1, so Q2's noise reaches VREF with a gain near 1 + K and Q1's
with a gain near K, where K = R2 / (2 R1) is 15.7 at code 31. The 4:1 ratio of the
specification fixes K.

At ss_cold the noise bench reads 28.07 uV/rtHz on the schematic. Q2 gives 59 % of the
power, the four Q1 units 38 %, and everything else 25 uV^2/Hz. For 10 uV/rtHz the pnp
power must fall from 763 to 75 uV^2/Hz, a factor of 10.1, so with the 4:1 ratio kept,
Q2's unit count m and an I1 factor n must satisfy m^0.30 n^0.70 >= 10.1. The table
takes 6.44 um of pitch per unit without dummies, and the supply row at tt, 5 V and
27 C as 3.2 uA plus 5.0 times I1, the slope measured when I1 was doubled.

=========  =============  ========  ========  ==============  ===============
I1 factor  I1 at tt (uA)  Q2 units  Q1 units  pnp area (mm2)  supply row (uA)
=========  =============  ========  ========  ==============  ===============
1          1.06           2140      8570      0.44            8.5
2          2.1            430       1730      0.090           13.8
4          4.2            87        350       0.018           24
8          8.5            18        70        0.0036          46
16         16.9           4         14        0.0008          88
28         29.6           1         4         0.0004          152
=========  =============  ========  ========  ==============  ===============

The simulated steps fall less with the unit count (m^-0.23, because beta drops with
current density) and more with the current (I1^-0.80) than these exponents, so the
unit counts are lower bounds, and I1 alone would need about 18 times its value. No row
fits the core's 0.02 mm2 and the 4.5 uA of the idle_current row together. Three
attempts were run with the noise bench at ss_cold on the schematic (``signoff sim
signoff/pucbandgap.toml noise --corner ss_cold --schematic`` on scratch copies of the
core writer, with the bounded start-up and the uncut bias stack):

==================================  ==========  ===========  =========  ==========
core                                vn 10 Hz    VREF at      pnp units  supply row
                                    (uV/rtHz)   code 16 (V)  (active)   at tt (uA)
==================================  ==========  ===========  =========  ==========
as built (Q1 4, Q2 1, R1 2 units)   28.07       1.2104       5          8.48
a: Q1 8, Q2 2                       25.96       1.1971       10         8.48
b: Q1 16, Q2 4                      24.18       1.1841       20         9.40
c: R1 1 unit, R2 and trim halved    21.42       1.2256       5          13.84
==================================  ==========  ===========  =========  ==========

Attempts a and b lower VBE2 by VT ln 2 and VT ln 4, so VREF falls by 13 and 26 mV, and
restoring zero slope takes K up by 0.5 and 1, which gives back part of the gain. In
attempt b at tt, 5 V and 27 C the injectors stayed on (69 nA each into vp and vpc),
because vn sits 35 mV lower than the replica expects, and I1 read 1.23 uA instead of
1.06 uA, so the replica's pnp array would have to grow with Q2. Attempt c doubles I1 and
both PTAT outputs, which then miss function_typical, and at ss_cold and 3.0 V it leaves
MN1C 66 mV and MP2C 0.26 V. The best, c, is 2.1 times over the stretch figure, and it
costs 5.4 uA of supply current. The circuit keeps the as-built core, and the stretch
row stays open with its best figure.
