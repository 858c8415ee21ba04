MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON = $(or $(PYTHON_EXE),python3)
CONFIG = signoff/fothar.toml

# Cells drawn so far: each has mag/CELL.tcl and the mag/CELL.mag it draws.
CELLS = $(patsubst mag/%.tcl,%,$(wildcard mag/fothar_*.tcl))
GDS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)

.PHONY: all views layouts release-views check test clean
.DELETE_ON_ERROR:

all: views

views: $(GDS) build/lef/fothar.lef $(EXTRACTED)

# LAYOUT
# Redraws the committed layouts from their scripts; `make` never does.
layouts:
	cd mag && for cell in $(CELLS); do $(MAGIC) < $$cell.tcl > /dev/null || exit 1; done

build/gds/%.gds: mag/%.mag tcl/gds.tcl klayout/extblock.py
	@mkdir -p build/gds
	cd mag && echo "set cells $*; source ../tcl/gds.tcl" | $(MAGIC) > ../build/gds/$*.log 2>&1
	@test -s $@
	$(PYTHON) klayout/extblock.py $@

build/lef/%.lef: mag/%.mag tcl/lef.tcl
	@mkdir -p build/lef
	cd mag && echo "set cells $*; source ../tcl/lef.tcl" | $(MAGIC) > ../build/lef/$*.log 2>&1
	@test -s $@

build/lef/fothar.lef: $(CELLS:%=build/lef/%.lef) tcl/merge_lef.tcl
	tclsh tcl/merge_lef.tcl $@ $(CELLS:%=build/lef/%.lef)

# EXTRACTION
build/extracted/%.spice: build/gds/%.gds spice/%.spice $(CONFIG)
	signoff extract $(CONFIG) $*
	@test -s $@

# COMMITTED VIEWS
release-views: build/lef/fothar.lef
	cp build/lef/fothar.lef lef/fothar.lef

# CHECKS
test:
	tclsh tests/all.tcl

check: views test
	signoff run $(CONFIG)

clean:
	rm -rf build
