Design notes
============

These notes keep each design failure met while building the circuit, with its cause
and fix. All figures come from ngspice on the schematic netlists through
``signoff sim signoff/pucbandgap.toml BENCH --corner CORNER``, unless a note says
otherwise.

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

The injector releases when the sense replica sinks the pull-up's current. The replica
(MSa and MSb, twice MN2, over its own pnp unit) carries f I1 when the loop runs at a
fraction f of its current, so the release comes at f = I_pullup / I1. An operating point
of the running circuit at each process corner, at -40, 27 and 125 C and at 3.0 and 5.5 V
(ngspice on the schematic netlist, run by hand) gave the pull-up's current against I1:

=======  ======  ======  ======
supply   -40 C   27 C    125 C
=======  ======  ======  ======
3.0 V    15 %    9.4 %   6.0 %
5.5 V    66 %    40 %    24 %
=======  ======  ======  ======

The three process corners agree within 3 points of each other. This misses the 20 to
50 % asked for. The pull-up is a stack of twelve long PMOS with their gates at vss, so
its current grows about fourfold from 3.0 to 5.5 V, and it falls with temperature
while I1 rises. A pull-up that tracks I1 needs a bias that exists before the loop runs,
which this cell does not have yet. The start-up still settles within 19 us at every
corner, because the loop's gain above one at low current regrows it from 6 % quickly.
The release point stays open in signoff/pending.

Supply ramps of 1 us and 1 ms
-----------------------------

The startup deck was run by hand with its 10 us ramp replaced by 1 us and by 1 ms, at
the three corners and at -40 and 125 C (ngspice on the schematic netlist). With 1 us the
settle time from the start of the ramp is 6.1 to 12.0 us. With 1 ms it is 369 to
778 us, which is the time the ramp takes to reach the supply at which VREF is within
1 % of its final value (about 2.3 V at ss_cold and -40 C). In every run I1 and VREF
were in range at the end.
