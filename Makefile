MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON = $(or $(PYTHON_EXE),python3)
CONFIG = signoff/fothar.toml

# Cells drawn so far: each has mag/CELL.tcl and the mag/CELL.mag it draws.
CELLS = $(patsubst mag/%.tcl,%,$(wildcard mag/fothar_*.tcl))
GDS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
# One Liberty file for each corner of the specification, named as it names them.
LIBERTY = $(patsubst lib/%,build/lib/%,$(shell sed -n 's/^lib = \["\(.*\)"\]$$/\1/p' signoff/fothar.limits.toml))
ifneq ($(words $(LIBERTY)),$(shell grep -c '^lib *=' signoff/fothar.limits.toml))
$(error signoff/fothar.limits.toml has a corner's lib in a form this Makefile does not read: lib = ["lib/NAME.lib"])
endif
CHARACTERISER = $(addprefix tcl/,characterise.tcl cells.tcl corners.tcl files.tcl measures.tcl pool.tcl liberty.tcl flop.tcl)

.PHONY: all views layouts release-views check test chain block pairs clean
.DELETE_ON_ERROR:

all: views

views: $(GDS) build/lef/fothar.lef $(EXTRACTED) $(LIBERTY) build/verilog/fothar.v block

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

# CHARACTERISATION
$(LIBERTY) &: $(EXTRACTED) build/lef/fothar.lef $(CHARACTERISER) benches/reference.inc signoff/fothar.limits.toml
	tclsh tcl/characterise.tcl build/lib

build/verilog/fothar.v: build/lib/fothar_typ_1p20V_25C.lib tcl/verilog.tcl tcl/files.tcl tcl/liberty.tcl tcl/cells.tcl
	tclsh tcl/verilog.tcl $< $@

# BLOCK
KIT = $(PDK_ROOT)/ihp-sg13g2
BLOCK = build/block/fothar_accumulator4

block: $(BLOCK).gds

$(BLOCK).v: block/accumulator.tcl block/adder.tcl
	tclsh block/accumulator.tcl $@

$(BLOCK).odb: $(BLOCK).v block/flow.tcl build/lef/fothar.lef
	openroad -no_init -exit block/flow.tcl > build/block/flow.log 2>&1 || { tail -20 build/block/flow.log; exit 1; }
	@test -s $@

pairs: $(BLOCK).odb
	tclsh block/pairs.tcl $(BLOCK).def

$(BLOCK).gds: $(BLOCK).odb klayout/block_gds.py $(GDS)
	$(PYTHON) klayout/block_gds.py $(BLOCK).def $(KIT)/libs.tech/klayout/tech/sg13g2.map $@ \
		$(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef build/lef/fothar.lef -- $(GDS)

# COMMITTED VIEWS
release-views: build/lef/fothar.lef $(LIBERTY) build/verilog/fothar.v
	cp build/lef/fothar.lef lef/fothar.lef
	mkdir -p lib
	cp $(LIBERTY) lib/
	cp build/verilog/fothar.v verilog/fothar.v

# CHECKS
test:
	tclsh tests/all.tcl

# Stands in for signoff's arcs on the current-mode cells.
chain: $(EXTRACTED)
	tclsh tcl/chain.tcl

check: views test chain
	signoff run $(CONFIG)

clean:
	rm -rf build
