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
  |  sense replica of MN2   R1, Q1 (4 units), Q2 (1 unit)     |
  |  injectors on vp, vpc   MP3 -> vref -> R2 -> node B       |--> vref
  |                         7.2 pF MIM filter across R2       |
  |                         R2 trim segments, NMOS bypass     |
  |  pucbandgap_trim                 ^                        |
  |  five inverters -----------------+ b4..b0                 |
  +--------^--------------------------------------------------+
           |                        |
     trim4..trim0                  vss
```

The core is a self-biased current-mirror bandgap with one pnp pair. Q2 carries the
CTAT branch and the output branch together, and R2 carries half of R1's current, so
VREF = VBE2 + (R2 / (2 R1)) VT ln 4 needs no third bipolar. Cascodes on the mirror and
on MN1 hold the supply dependence down, and a MIM filter across R2 with a 9 pF gate
capacitor from vp to vdd holds VREF through fast supply edges. The start-up senses the
loop through a replica of MN2 over its own pnp unit and pulls vp and vpc low until the
loop runs. The core is drawn in Magic and extracted for sign-off, and the bias, start-up
and trim blocks are simulated as schematics.

The IP has no digital logic. The trim pins are static levels and the five inverters
that drive the trim switches are transistors in every bench, so there is no logic
bench, reset test or OpenROAD flow. A Verilog-A model for OpenVAF
(model/pucbandgap.va), fitted at each corner from block runs of the extracted core,
carries the records that are too long for CI. doc/datasheet.rst is the user guide, and
doc/records.rst keeps the model's records.

## Results

The figures come from `signoff run signoff/pucbandgap.toml` and `signoff run
signoff/pucbandgap_core.toml` in CI (`bash .ci/run` on a clean clone) of commit
ee1642a on 2026-12-25, simulated with ngspice. Both configurations end in SIGNOFF
PASS. CI on commits 0a1ffff and 0f6589d, which only share code between the scripts,
gave the same values.csv. In both runs the core is the netlist that Magic extracted from its layout
(capacitance only), and the bias, start-up and trim blocks are their schematic
netlists. signoff's own table marks the rows of the whole circuit as schematic (see
`signoff/pending`). The worst corner is the one where the figure is closest to its
limit. The corners are tt, ss_cold and ff_hot of the specification and ss_3v0_low
(ss, 3.0 V, -40 C, res and cap low), a crossing kept as a corner.

| row | figure | worst at | limit | status | netlist |
|---|---|---|---|---|---|
| vref_untrimmed | 1.2120 V | tt | 1.10 to 1.30 V | met | extracted core |
| tempco | 21.39 ppm/C | ff_hot | 60 ppm/C | met | extracted core |
| tempco_mismatch | 22.96 ppm/C | tt, sample 5 of 30 | 100 ppm/C | met | extracted core |
| tempco_stretch | 21.39 ppm/C | ff_hot | 30 ppm/C (stretch) | met | extracted core |
| line_regulation | 0.445 mV/V | ss_3v0_low, 27 C | 3 mV/V | met | extracted core |
| psr_1khz | 55.9 dB | ff_hot, 3.3 V | 40 dB | met | extracted core |
| supply_current | 5.77 uA | tt, 5 V, 27 C | 10 uA | met | extracted core |
| startup | 81.3 us | ss_cold, 125 C | 100 us | met | extracted core |
| model_agreement | 0.191 mV | ss_cold | 2 mV | met | model/pucbandgap.va against the extracted core |
| function_typical | 1.057 uA | tt | 0.9 to 1.1 uA | met | extracted core |
| function_corners | 0.747 uA | ss_cold | 0.6 to 1.7 uA | met | extracted core |
| loop_gain | 0.646 | ss_cold | 0.8 | met | extracted core |
| noise_10hz | 28.1 uV/rtHz | ss_cold | 10 uV/rtHz (stretch) | missed, pending | extracted core |
| startup_vpc_high (own) | 74.1 us | ss_cold, 125 C | 100 us | met | extracted core |
| supply_step (own) | 29.6 us | ss_cold, 125 C | 100 us | met | extracted core |
| supply_edge (own) | 29.3 mV | ss_3v0_low, 125 C | 30 mV | met | extracted core |
| vref_spread (own) | 7.3 mV sigma | tt, 30 samples | 15 mV | met | extracted core |
| pnp_ratio (own) | 4.068 | ss_cold | 3.8 to 4.2 | met | model fit of the extracted core |
| core_vref | 1.2056 V | ff_hot | 1.10 to 1.30 V | met | extracted core |
| core area | 19576 um2 | | 20000 um2 (plan's budget) | met | layout |

The core configuration also passes DRC (KLayout and Magic), LVS and extraction, and its
planted layout fault fails LVS. Of the two circuit faults, the start-up fault leaves no
settle time, and the model fault (a dummy pnp drawn into Q1) reads pnp_ratio 5.09 to
5.10 at every corner. The trim search picks code 18 at tt, ss_cold and ff_hot and 19
at ss_3v0_low, and the model's own search agrees except at ff_hot (19), where the two
codes lie 0.3 ppm/C apart. doc/datasheet.rst gives every figure with its conditions,
and doc/records.rst the model's sweeps over all codes and 1000 mismatch draws.

Everything that is not met yet is listed in `signoff/pending`, which CI prints: the
noise stretch figure, the start-up release point, the table's netlist label and the
dVBE band of design review finding R6, whose test stays as a listed miss.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 3.0 to 5.5 V |
| vss | ground | substrate and pnp collectors |
| vref | output | 1.2 V, about 1.1 MOhm source impedance, for gate loads only |
| iptat1, iptat2 | output | 1 uA PTAT currents at 27 C, sourced into 0 V to vdd - 0.8 V |
| trim4 to trim0 | input | R2 trim code at 0 V or vdd; a 1 puts its segment in series |

Code 16 is the untrimmed default. A higher code gives a larger R2, a higher VREF and a
more positive temperature slope.

## Running it

You need the EDA tools of this machine on PATH (ngspice, xschem, magic, netgen,
klayout, openvaf), the SKY130 kit under `$PDK_ROOT/sky130A`, Tcl with tcltest, GNU
make, and `signoff`. `signoff` is the project's sign-off tool and is required: only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

From the project's root, the main job builds the netlists and the core layout, and
prints the sign-off tables of the whole circuit and of the drawn core:

    make signoff

and the tests of the trim search, the noise check, the model's fit and the model's
runs, then the listed misses, run with:

    make test

Outside CI, `make records` fits the model at each corner and from 30 mismatch samples
and runs its records into build/records/ (about 10 minutes), and `make plots` draws the
datasheet's plots into doc/ from the last whole sign-off run and those records. `make
plots` installs gnuplot when it is missing.

`bash .ci/run` installs the missing system packages, runs both with an empty home
folder and prints `signoff/pending`. On a clean clone with 8 cores it took 14 min 44 s (commit 0f6589d),
most of it in the whole-circuit sign-off. While you work on one bench,
`signoff sim signoff/pucbandgap.toml BENCH --corner tt` runs it alone.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the leaf cells; pucbandgap_core.sch is written by pucbandgap_core.tcl |
| layout/ | the Magic Tcl script that draws the core (`make layout` writes build/layout/) |
| spice/ | the hand-written top level |
| benches/ | ngspice decks, one per bench |
| model/ | the Verilog-A model for OpenVAF |
| scripts/ | the trim search, the noise check, the model's fit, bench and records, and the plots, in Tcl |
| tests/ | tcltest tests, their cases, the listed misses (tests/misses/) and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | a configuration with the crossing corners, for runs by hand outside CI |
| doc/ | the datasheet with its plots, the model's records, design notes and the design review table |
