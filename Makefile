# pucbandgap build

CELLS := pucbandgap_core pucbandgap_bias pucbandgap_startup pucbandgap_trim
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout test signoff clean

all: netlists

netlists: $(NETLISTS)

# regenerate the core schematic from its writer
xschem/pucbandgap_core.sch: xschem/pucbandgap_core.tcl
	tclsh $<

# netlist one leaf cell; xschem wants its folder under HOME
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# draw the core with Magic; the script writes build/layout/pucbandgap_core.gds
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pucbandgap_core.tcl
	@test -s build/layout/pucbandgap_core.gds || { echo "magic wrote no core layout"; exit 1; }

test:
	tclsh tests/all.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# sign off every configuration, the whole circuit first; run all before failing
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
