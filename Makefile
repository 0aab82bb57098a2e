MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/sca_puf.toml
CELLS := sca_unit

.PHONY: all gds netlists check test signoff study clean

all: gds netlists

gds: $(CELLS:%=build/gds/%.gds)

# Magic exits 0 after a script error, so the GDS itself is the proof of a run
build/gds/%.gds: layout/primitives/%.tcl $(wildcard layout/lib/*.tcl)
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< > build/gds/$*.out 2>&1 </dev/null
	@if [ ! -s $@ ] || grep -q '^Error' build/gds/$*.out; then cat build/gds/$*.out; exit 1; fi

netlists: gds
	signoff extract $(CONFIG) $(CELLS)

check: test signoff

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# outside CI: the switch sizing study, about 7 minutes on 8 cores
study:
	benches/switch_study/run

clean:
	rm -rf build
