# manlo: layouts, netlists, tests and sign-off
export PDK = ihp-sg13g2
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
export PYTHON
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
SPICEINIT = $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit

CELLS = pass_array guard_ring_sub guard_ring_nwell follower_iso diff_pair_cc diff_pair_cc_small \
        cascode_mirror_n1 cascode_mirror_n4 cascode_mirror_p1 cascode_mirror_p4 \
        cmim_array cmim_array_small rppd_ladder rppd_ladder_small
GDS = $(CELLS:%=build/gds/%.gds)
PICTURES = $(CELLS:%=doc/pictures/%.png)
LAYOUT_SOURCES = layout/cells.tcl layout/make_cell.tcl layout/extblock.py $(wildcard layout/lib/*.tcl) \
                 $(wildcard layout/primitives/*.tcl)

.PHONY: all gds pictures sizing structure rules test check signoff mc crossings datasheet clean
.DELETE_ON_ERROR:

all: gds bench/.spiceinit sizing pictures

gds: $(GDS)

build/gds/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/gds build/magic/$*
	cd build/magic/$* && CELL=$* OUT=../../gds/$*.gds magic -dnull -noconsole \
	  -rcfile $(MAGICRC) ../../../layout/make_cell.tcl > make_cell.out 2>&1 \
	  || { tail -20 make_cell.out; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }
	$(PYTHON) layout/extblock.py $@

# layout pictures for the documents
pictures: $(PICTURES)

doc/pictures/%.png: build/gds/%.gds layout/picture.py
	@mkdir -p doc/pictures
	$(PYTHON) layout/picture.py $< $@

# the kit's ngspice start-up file beside the decks
bench/.spiceinit: $(SPICEINIT)
	cp $< $@

# loop, pass, load-step, budget and fault figures of the LDO; device data cached in build/sizing
sizing:
	tclsh sizing/sizing.tcl

# the same report at the cross corners of the sizing script; not run in CI
crossings:
	tclsh sizing/sizing.tcl -corners crossings

# own structure checks of every drawn cell
structure: gds
	tclsh checks/run_structure.tcl

# own rule scripts, LU.b and wide-line spacing, on every built cell
rules: gds
	tclsh checks/run_rules.tcl

test: all
	tclsh tests/run.tcl

check: test signoff

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/ldo.toml

mc datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build bench/.spiceinit
