PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS = res_seg mim_unit

.PHONY: all layout test check clean

all: layout

# LAYOUT
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/build.tcl
	@mkdir -p build
	ATISR_CELL=$* $(MAGIC) layout/build.tcl </dev/null >build/$*.layout.log 2>&1 \
	  || { cat build/$*.layout.log; exit 1; }

# TESTS
test:
	tclsh tests/all.tcl

# SIGN-OFF
check: layout test
	@echo "---- signoff/pending"
	@cat signoff/pending
	@echo "----"
	signoff run signoff/sw2r.toml

clean:
	rm -rf build
