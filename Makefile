PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= python3
export PYTHON_EXE

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/sw2r.toml", "rb"))["library"]["cells"])')
GUARDED := $(shell awk 'NF && $$1 !~ /^#/ { print $$1 }' layout/guards)
LIBRARY := $(wildcard lib/atisr/*.tcl)
DESIGN = designs/sw2r.tcl
SIZES = build/sw2r/sizes.tcl
LAYOUT = build/sw2r/layout.tcl
SCHEMATICS = $(CELLS:%=build/cells/%.spice) \
  $(shell python3 -c 'import tomllib; print(*("build/cells/%s.spice" % c["name"] for c in tomllib.load(open("signoff/sw2r.toml", "rb")).get("cell", [])))')
BENCHES := $(shell python3 -c 'import tomllib; print(*(b["deck"] for b in tomllib.load(open("signoff/sw2r.toml", "rb")).get("bench", []) if "deck" in b))')

.PHONY: all layout guards test check doc clean

all: layout

# SIZES
$(SIZES): $(DESIGN) tech/sky130.tcl $(LIBRARY)
	@mkdir -p build
	bin/atisr size $(DESIGN) -o $@ >build/sw2r.size.log 2>&1 \
	  || { cat build/sw2r.size.log; exit 1; }

# SCHEMATICS AND LAYOUT PARAMETERS
$(LAYOUT) $(SCHEMATICS) $(BENCHES) &: $(SIZES) $(LIBRARY)
	bin/atisr emit $(DESIGN)

# LAYOUT
layout: $(CELLS:%=build/gds/%.gds) $(SCHEMATICS) $(BENCHES)
	@test -n "$(CELLS)" || { echo "make: no cells read from signoff/sw2r.toml"; exit 1; }

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/build.tcl tech/sky130.tcl $(LAYOUT)
	@mkdir -p build
	ATISR_CELL=$* ATISR_LAYOUT=$(LAYOUT) $(MAGIC) layout/build.tcl </dev/null >build/$*.layout.log 2>&1 \
	  || { cat build/$*.layout.log; exit 1; }

# GUARD RINGS
guards: layout
	@test -n "$(GUARDED)" || { echo "make: no cells read from layout/guards"; exit 1; }
	@for cell in $(GUARDED); do \
	  $(PYTHON_EXE) layout/check_guards build/gds/$$cell.gds layout/guards $$cell || exit 1; \
	done

# TESTS
test:
	tclsh tests/all.tcl

# SIGN-OFF
# The tests run beside the sign-off, whose corners run side by side and
# keep most cores busy while the tests run a few decks at a time, and its
# output is shown once both have ended. tests/after compares the sizing with the figures
# that the sign-off measured, so it runs last.
check: layout guards
	@echo "---- signoff/pending"
	@cat signoff/pending
	@echo "----"
	@signoff run signoff/sw2r.toml >build/signoff.out 2>&1 & signoff=$$!; \
	  tclsh tests/all.tcl; tests=$$?; \
	  wait $$signoff; verdict=$$?; \
	  echo "---- signoff run signoff/sw2r.toml"; cat build/signoff.out; \
	  test $$tests -eq 0 && test $$verdict -eq 0
	tclsh tests/all.tcl tests/after

# DOCUMENTS
doc: build/doc/figure6.svg

build/doc/figure6.svg: doc/figure6.tcl lib/atisr/ramp.tcl
	tclsh doc/figure6.tcl $@

clean:
	rm -rf build
