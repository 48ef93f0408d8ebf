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
XSCHEMRC = schematic/xschemrc
SCHEMATICS = error_amp ldo
NETLISTS = $(SCHEMATICS:%=build/schematic/%.spice)
XSCHEM_SOURCES = $(XSCHEMRC) $(wildcard schematic/*.sym) $(SCHEMATICS:%=schematic/%.sch) \
                 $(foreach cell,pass_array follower_iso cmim_array rppd_ladder,schematic/$(cell).spice)

.PHONY: all gds netlists pictures sizing structure rules test check signoff mc crossings datasheet clean
.DELETE_ON_ERROR:

all: gds netlists bench/.spiceinit sizing pictures

gds: $(GDS)

build/gds/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/gds build/magic/$*
	cd build/magic/$* && CELL=$* OUT=../../gds/$*.gds magic -dnull -noconsole \
	  -rcfile $(MAGICRC) ../../../layout/make_cell.tcl > make_cell.out 2>&1 \
	  || { tail -20 make_cell.out; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }
	$(PYTHON) layout/extblock.py $@

# schematic netlists, each a .subckt holding every subcircuit it uses
# xschem exits 0 after a missing symbol or an unreadable subcircuit file, so we look for the
# marks it leaves in its log and netlist. Its comment lines name files by absolute path, which
# we cut to paths in the checkout.
netlists: $(NETLISTS)

build/schematic/%.spice: schematic/%.sch $(XSCHEM_SOURCES)
	@rm -rf $@ build/xschem/$* && mkdir -p build/schematic build/xschem/$*/.xschem
	HOME=$(CURDIR)/build/xschem/$* xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
	  -o build/schematic -N $*.spice $< > build/xschem/$*.out 2>&1 || { cat build/xschem/$*.out; exit 1; }
	@test -s $@ || { cat build/xschem/$*.out; echo "no netlist written for $*"; exit 1; }
	@! grep -E 'not found|IS MISSING|do not match|no matching|^\?$$' build/xschem/$*.out $@ \
	  || { echo "xschem could not netlist every part of $<"; exit 1; }
	sed -i 's|$(CURDIR)/||' $@

# schematic pictures for the documents, not yet in all
# xschem draws a PNG only on an X display, so it gets a virtual one.
doc/pictures/%_sch.png: schematic/%.sch $(XSCHEM_SOURCES)
	@rm -rf $@ build/xschem/$*_picture && mkdir -p doc/pictures build/xschem/$*_picture/.xschem
	HOME=$(CURDIR)/build/xschem/$*_picture xvfb-run -a xschem -q -r --rcfile $(XSCHEMRC) \
	  --tcl 'set dark_colorscheme 0; set initial_geometry 2400x1500' --png --plotfile $@ $< \
	  > build/xschem/$*_picture.out 2>&1 || { cat build/xschem/$*_picture.out; exit 1; }
	@test -s $@ || { cat build/xschem/$*_picture.out; echo "no picture written for $*"; exit 1; }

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
