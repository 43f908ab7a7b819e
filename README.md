# pucbandgap

pucbandgap is a trimmed 1.2 V bandgap reference with two 1 uA PTAT bias outputs for a
SKY130 power-management chip. It runs from 3.0 to 5.5 V over -40 to 125 C and is built
from the kit's 5 V MOS devices, pnp_05v5 bipolars and res_high_po resistors.

```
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
```

The core is a self-biased current-mirror bandgap with one pnp pair. Q2 carries the
CTAT branch and the output branch together, and R2 carries half of R1's current, so
VREF = VBE2 + (R2 / (2 R1)) VT ln 4 needs no third bipolar. Cascodes on the mirror and
on MN1 hold the supply dependence down, and a MIM filter across R2 with a 9 pF gate
capacitor from vp to vdd holds VREF through fast supply edges. A bias stack of
0.84 uA sets the cascode gates. The start-up senses the loop through a replica of MN2
over its own pnp array. While the loop is off, two injectors pull vp and vpc low, each
with five times the current of a 0.2 uA pull-up that a small self-biased reference
sets, so VREF stays below 1.30 V and the PTAT outputs below twice their final current
at power-up. Once the loop runs, the replica sinks the pull-up's current and the
injectors stop. The pull-up, its reference and the long kick chain on pd that starts
the reference from zero keep running (0.92 uA on the schematics). The en pin powers the IP down: vp and
vpc go to vdd, vn and vnc to vss, the start-up stops, and vref, node B, node A and
MN1's drain are pulled to vss. All five blocks are drawn in Magic, and every row runs
on the five extracted blocks with only the top level's wiring in SPICE, which carries
estimated wire loads.

The IP has no digital logic. The trim pins and en are levels, and the seven inverters
that drive the trim and power-down switches are transistors in every bench, so there
is no logic bench, reset test or OpenROAD flow. A Verilog-A model for OpenVAF
(model/pucbandgap.va), fitted at each corner from block runs of the extracted core,
carries the records that are too long for CI. doc/datasheet.rst is the user guide, and
doc/records.rst keeps the model's records.

## Results

The figures come from `bash .ci/run` on a clean clone of commit 5caaee9 with shared/
beside it, on 2026-12-25, simulated with ngspice. 59 tests passed, the listed miss
still misses, and all six configurations end in SIGNOFF PASS. The same run on commit
02d9d24, which since then changed only the model fit's Newton limit, documents, plots
and two layout scripts (the same GDS, the start-up's pnp column drawn through the
shared pnp_mesh), gave identical values.csv files in all six configurations and took
18 min 25 s on 8 cores. Only documents and the pending list's wording have changed
after it. In signoff/pucbandgap.toml every
block is the netlist that Magic extracted from its layout (capacitance only), and the top level adds its estimated wire loads. In a
block's own configuration that block is extracted, and the other blocks run as their
schematics without wire loads, because the deck includes them. The worst corner is the
one where the figure is closest to its limit. The corners are tt, ss_cold and ff_hot
of the specification and ss_3v0_low (ss, 3.0 V, -40 C, res and cap low), a crossing
kept as a corner.

| row | figure | worst at | limit | status | netlist |
|---|---|---|---|---|---|
| vref_untrimmed | 1.2119 V | tt | 1.10 to 1.30 V | met | all five blocks extracted |
| tempco | 21.81 ppm/C | ff_hot | 60 ppm/C | met | all five blocks extracted |
| tempco_mismatch | 24.51 ppm/C | tt, sample 19 of 30 | 100 ppm/C | met | all five blocks extracted |
| tempco_stretch | 21.81 ppm/C | ff_hot | 30 ppm/C (stretch) | met | all five blocks extracted |
| line_regulation | 0.420 mV/V | ss_3v0_low, 27 C | 3 mV/V | met | all five blocks extracted |
| psr_1khz | 57.3 dB | ss_3v0_low, 3.3 V | 40 dB | met | all five blocks extracted |
| supply_current | 3.87 uA | tt, 5 V, 27 C | 10 uA | met | all five blocks extracted |
| startup | 78.8 us | ss_cold, 125 C | 100 us | met | all five blocks extracted |
| model_agreement | 0.191 mV | ss_cold | 2 mV | met | model/pucbandgap.va against all five blocks extracted |
| function_typical | 1.057 uA | tt | 0.9 to 1.1 uA | met | all five blocks extracted |
| function_corners | 0.747 uA | ss_cold | 0.6 to 1.7 uA | met | all five blocks extracted |
| loop_gain | 0.646 | ss_cold | 0.8 | met | all five blocks extracted |
| noise_10hz | 28.1 uV/rtHz | ss_cold | 10 uV/rtHz (stretch) | missed, pending | all five blocks extracted |
| startup_vpc_high (own) | 68.6 us | ss_cold, 125 C | 100 us | met | all five blocks extracted |
| supply_step (own) | 25.9 us | ss_cold, 125 C | 100 us | met | all five blocks extracted |
| supply_edge (own) | 27.6 mV | ss_3v0_low, 125 C | 30 mV | met | all five blocks extracted |
| vref_spread (own) | 8.4 mV sigma | tt, 30 samples | 15 mV | met | all five blocks extracted |
| pnp_ratio (own) | 4.068 | ss_cold | 3.8 to 4.2 | met | model fit of the extracted core |
| startup_vref_peak (own) | 1.238 V | ss_3v0_low, 5.5 V, -40 C | 1.30 V | met | all five blocks extracted |
| startup_iptat_peak (own) | 1.57 times final | ss_cold, 5.5 V, -40 C | 2 | met | all five blocks extracted |
| startup_fires (own) | 1 | every corner and end | 1 | met | all five blocks extracted |
| brownout_vref_peak (own) | 1.217 V | ss_3v0_low, 5.5 V, -40 C | 1.30 V | met | all five blocks extracted |
| brownout_recovery (own) | 64.4 us | ss_cold, 3.0 V, 125 C | 100 us | met | all five blocks extracted |
| idle_current (own) | 3.87 uA | tt, 5 V, 27 C | 4.5 uA | met | all five blocks extracted |
| mirror_headroom (own) | 0.508 V | ss_cold, -40 C | at least 0.42 V | met | all five blocks extracted |
| mirror_headroom_hot (own) | 0.985 V | ss_cold, 125 C | at least 0.67 V | met | all five blocks extracted |
| mn1_headroom (own) | 0.361 V | ff_hot, -40 C | at least 0.08 V | met | all five blocks extracted |
| off_current (own) | 0.211 nA | tt, 5.5 V, 27 C | 1 nA | met | all five blocks extracted |
| off_current_hot (own) | 0.810 nA | ff_hot, 5.5 V, 125 C | 100 nA | met | all five blocks extracted |
| enable_settle (own) | 78.4 us | ss_cold, 3.0 V, 125 C | 100 us | met | all five blocks extracted |
| enable_vref_peak (own) | 1.238 V | ss_3v0_low, 5.5 V, -40 C | 1.30 V | met | all five blocks extracted |
| enable_iptat_peak (own) | 1.58 times final | ss_cold, 5.5 V, -40 C | 2 | met | all five blocks extracted |
| enable_fires (own) | 1 | every corner and end | 1 | met | all five blocks extracted |
| enable_toggle_recovery (own) | 78.0 us | ss_cold, 3.0 V, 125 C | 100 us | met | all five blocks extracted |
| enable_toggle_peak (own) | 1.238 V | ss_3v0_low, 5.5 V, -40 C | 1.30 V | met | all five blocks extracted |
| ramp_disabled (own) | 0.078 V | ss_3v0_low, 5.5 V, -40 C | 0.1 V | met | all five blocks extracted |
| ramp_disabled_current (own) | 0.25 nA | ff_hot, 5.5 V, -40 C | 1 nA | met | all five blocks extracted |
| node_b_min (own) | -0.105 V | ss_cold, 5.5 V, 125 C | at least -0.3 V | met | all five blocks extracted |
| node_a_min (own) | -0.169 V | ss_3v0_low, 5.5 V, -40 C | at least -0.3 V | met | all five blocks extracted |
| core_vref | 1.2055 V | ff_hot | 1.10 to 1.30 V | met | core extracted, others schematic |
| bias_line_regulation | 0.300 mV/V | ff_hot, 27 C | 3 mV/V | met | bias extracted, others schematic |
| startup_settle | 76.0 us | ss_cold, 125 C | 100 us | met | start-up extracted, others schematic |
| trim_vref | 1.1579 to 1.2503 V | ff_hot, code 31 | 1.10 to 1.30 V | met | trim extracted, others schematic |
| trim_monotonic (own) | 1.61 mV | ss_cold | at least 0.5 mV | met | trim extracted, others schematic |
| trim_bit_weight (own) | 0.939 to 1.008 | tt | 0.75 to 1.25 | met | trim extracted, others schematic |
| enable_vref | 1.2059 V | ff_hot | 1.10 to 1.30 V | met | enable buffer extracted, others schematic |

| block | area | plan's budget | DRC, LVS, extraction |
|---|---|---|---|
| pucbandgap_core | 19576 um2 | 20000 um2 | pass |
| pucbandgap_bias | 1721 um2 | 2000 um2 | pass |
| pucbandgap_startup | 3384 um2 | 4000 um2 | pass |
| pucbandgap_trim | 194 um2 | 2000 um2 | pass |
| pucbandgap_enable | 84 um2 | none (goal 500 um2) | pass |
| whole IP, blocks only | 24959 um2 | 30000 um2 | the top level is not drawn |

Each block's area is a goal of its configuration, and DRC runs both KLayout's deck and
Magic's full rules. The planted faults were read in their logs from the same run. The
layout fault (one Q1 emitter left off its net) fails the core's LVS on an unmatched pnp
emitter. The model fault (a dummy pnp drawn into Q1) reads pnp_ratio 5.09 to 5.10. The
start-up fault (the start-up's vp and vpc ports on nets of their own) leaves VREF at
0.22 V and I1 at 10 pA at 400 us (tt, -40 C). The trim fault (b1 and b2 swapped in
the top level) reads bit weights of 0.49 to 1.99. The power-down fault (pd and pdb swapped at the
start-up in the top level) lets the start-up run with en low, which lifts the off
current to 122.1 uA and VREF to 2.07 V. The trim search picks code 18 at tt and
ss_cold and 19 at ff_hot and ss_3v0_low. The start-up releases its injectors when I1
has reached 67 to 135 % of its final value, later than the 20 to 50 % that was
planned (see doc/design_notes.rst).

The supply current is 3.87 uA at tt and 5 V, down from 8.49 uA, because the bias stack
was cut to 0.84 uA and the start-up's reference and pull-up to a fifth of their
current. The plan asked for a start-up that turns its own reference off once the loop
runs and then draws at most 0.3 uA. The five versions tried that stopped the
reference, replaced it or ran it at tens of nA failed in ngspice's dc analysis, missed
a start-up row or settled at the wrong current, so the reference keeps running and the
start-up draws 0.92 uA (`make supply-table` on commit a6076d7, schematics, in
doc/design_notes.rst).
doc/datasheet.rst gives every figure with its conditions, and doc/records.rst the
model's sweeps over all codes and mismatch draws.

Everything that is not met yet is listed in `signoff/pending`, which CI prints: the
start-up's current once the loop runs, the noise stretch figure, the start-up release
point and the dVBE band of design review finding R6, whose test stays as a listed
miss.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 3.0 to 5.5 V |
| vss | ground | substrate and pnp collectors |
| vref | output | 1.2 V, above 1 MOhm source impedance, for gate loads only |
| iptat1, iptat2 | output | 1 uA PTAT currents at 27 C, sourced into 0 V to vdd - 0.8 V |
| trim4 to trim0 | input | R2 trim code at 0 V or vdd; a 1 puts its segment in series |
| en | input | 0 V powers the IP down, vdd runs it; held at vdd through 10 kOhm in every bench of the specification |

Code 16 is the untrimmed default. A higher code gives a larger R2, a higher VREF and a
more positive temperature slope.

## Running it

You need the EDA tools of this machine on PATH (ngspice, xschem, magic, netgen,
klayout, openvaf), the SKY130 kit under `$PDK_ROOT/sky130A`, Tcl with tcltest, GNU
make, and `signoff`. `signoff` is the project's sign-off tool and is required: only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

From the project's root, the main job builds the netlists and the five layouts, and
prints the sign-off tables of the whole circuit and of each drawn block:

    make signoff

and the tests of the trim search, the noise check, the model's fit and the model's
runs, then the listed misses, run with:

    make test

Outside CI, `make records` fits the model at each corner and from 30 mismatch samples
and runs its records into build/records/ (about 10 minutes), and `make plots` draws the
datasheet's plots into doc/ from the last whole sign-off run and those records. `make
plots` installs gnuplot when it is missing. `make supply-table` splits the supply
current by block on the schematics, for the datasheet's table.

`bash .ci/run` installs the missing system packages, builds the netlists and the five
layouts, runs both with an empty home folder and prints `signoff/pending`. On a clean
clone with 8 cores it took 11 min 0 s (commit 6cc57e7), most of it in the
whole-circuit sign-off. While you work on one bench,
`signoff sim signoff/pucbandgap.toml BENCH --corner tt` runs it alone.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the leaf cells; pucbandgap_core.sch and pucbandgap_startup.sch are written by the .tcl scripts beside them |
| layout/ | one Magic Tcl script a block and their shared drawing procedures (`make layout` writes build/layout/) |
| spice/ | the hand-written top level |
| benches/ | ngspice decks, one per bench |
| model/ | the Verilog-A model for OpenVAF |
| scripts/ | the trim search, the noise check, the model's fit, bench and records, and the plots, in Tcl |
| tests/ | tcltest tests, their cases, the listed misses (tests/misses/) and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | a configuration with the crossing corners, for runs by hand outside CI |
| doc/ | the datasheet with its plots, the model's records, design notes and the design review table |
