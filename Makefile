# pucbandgap build

CELLS := pucbandgap_core pucbandgap_bias pucbandgap_startup pucbandgap_trim pucbandgap_enable
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout test signoff records plots supply-table clean

all: netlists

netlists: $(NETLISTS)

# regenerate the written schematics from their writers
xschem/pucbandgap_core.sch xschem/pucbandgap_startup.sch: xschem/%.sch: xschem/%.tcl xschem/schematic.tcl
	tclsh $<

# netlist one leaf cell; xschem wants its folder under HOME
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# draw every block with Magic; each script writes build/layout/BLOCK.gds
layout: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no layout for $*"; exit 1; }

# run the tests, then check that each listed miss still runs and still misses
test:
	tclsh tests/all.tcl
	tclsh tests/all.tcl misses

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# sign off every configuration, the whole circuit first; run all before failing
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# fit the model at each corner and from 30 mismatch samples, then run its records
# outside CI; the results go to build/records/
RECORD_CORNERS := tt ss_cold ff_hot ss_3v0_low
FIT_RUNS := build/signoff/pucbandgap.sim.model_fit/spec/model_fit
records: netlists layout
	@mkdir -p build/records/fits
	for corner in $(RECORD_CORNERS); do \
	    signoff sim signoff/pucbandgap.toml model_fit --corner $$corner --samples 0 || exit 1; \
	    cp $(FIT_RUNS)/$$corner/pucbandgap_fit.mod build/records/fits/$$corner.mod || exit 1; \
	done
	signoff sim signoff/pucbandgap.toml model_fit --corner tt --samples 30
	tclsh scripts/records_sigmas.tcl $(FIT_RUNS) build/records/sigmas.tcl
	tclsh scripts/records.tcl -seed 1 -draws 1000 build/records/sigmas.tcl build/records \
	    $(foreach corner,$(RECORD_CORNERS),$(corner)=build/records/fits/$(corner).mod)

# draw the datasheet plots from the last whole signoff run and the model's draws
# CI never runs this target, so it installs gnuplot itself.
DRAWS ?= build/records/draws.txt
plots:
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	tclsh scripts/plots.tcl $(DRAWS)

# split the supply current by block on the schematics, at tt and 5 V and at ff_hot
# (5.5 V, 125 C), for the datasheet; the runs go to build/supply_table/
supply-table: netlists
	signoff sim signoff/pucbandgap.toml supply_blocks --schematic --corner tt --at vdd=5.0 \
	    --out build/supply_table/tt
	signoff sim signoff/pucbandgap.toml supply_blocks --schematic --corner ff_hot \
	    --out build/supply_table/ff_hot

clean:
	rm -rf build
