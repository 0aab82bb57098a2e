MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/sca_puf.toml
CELLS := sca_unit sca_footer sca_load sca_bias sca_ccpair sca_ccpair_half sca_ccpair_n sca_latchpair sca_latchpair_p sca_regen sca_tail sca_reset sca_inverter

# cells without devices, signed off inside the blocks that use them
WIRES := sca_ring sca_taprow

# arrays of the cells above, built from their GDS
BLOCKS := sca_unit_grid sca_twin_array sca_comparator

# the load that the array study recommends
LOAD_FINGERS := 64

# the kit's sections and devices that the tests load
KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
MODEL_SECTIONS := tt ss ff tt_mm ss_mm ff_mm
MODEL_DEVICES := sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8

.PHONY: all gds netlists models check test signoff study fit array-study tolerances rival-population bias-replica matching-study clean

all: gds netlists models

gds: $(CELLS:%=build/gds/%.gds) $(WIRES:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)

# Magic exits 0 after a script error, so the GDS itself is the proof of a run
define magic_gds
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< > build/gds/$*.out 2>&1 </dev/null
	@if [ ! -s $@ ] || grep -q '^Error' build/gds/$*.out; then cat build/gds/$*.out; exit 1; fi
endef

build/gds/%.gds: layout/primitives/%.tcl $(wildcard layout/lib/*.tcl)
	$(magic_gds)

build/gds/%.gds: layout/blocks/%.tcl $(wildcard layout/lib/*.tcl)
	$(magic_gds)

build/gds/sca_unit_grid.gds: build/gds/sca_unit.gds
build/gds/sca_twin_array.gds: build/gds/sca_unit.gds build/gds/sca_footer.gds build/gds/sca_load.gds
build/gds/sca_comparator.gds: build/gds/sca_ccpair.gds build/gds/sca_regen.gds build/gds/sca_tail.gds build/gds/sca_reset.gds build/gds/sca_inverter.gds

netlists: gds
	signoff extract $(CONFIG) $(CELLS) $(BLOCKS)

models: build/models/sky130.lib.spice

build/models/sky130.lib.spice: benches/models/generate $(KIT_LIBRARY) Makefile
	@mkdir -p build/models
	benches/models/generate $(KIT_LIBRARY) $@ "$(MODEL_SECTIONS)" "$(MODEL_DEVICES)"

check: test signoff

# one pytest worker a usable core (tests/cores.py); the tests of a costly
# module fixture keep to one worker by their xdist_group
test: all
	@started=$$(date +%s); status=0; \
	OPENBLAS_NUM_THREADS=1 python3 -m pytest -q -n auto --dist loadgroup --durations=5 tests || status=$$?; \
	awk -v seconds=$$(( $$(date +%s) - started )) 'BEGIN {printf "tests took %.1f min\n", seconds / 60}'; \
	exit $$status

signoff: all
	signoff run $(CONFIG)

# outside CI: the switch sizing study, about 7 minutes on 8 cores
study:
	benches/switch_study/run

# outside CI: device sweeps and the hand model's fit, under a minute
fit:
	benches/fit/run
	python3 -m scapuf.fit

# outside CI: the hand model's array study over load sizes, about 20 minutes on 8 cores
array-study:
	benches/array_study/study

# outside CI: the tolerance rule on the twin arrays with the chosen load, in
# both gate modes
tolerances:
	@mkdir -p build/array_study
	{ cat cells/sca_unit.spice; tclsh benches/array_study/twin.tcl $(LOAD_FINGERS) 6; } > build/array_study/twin_$(LOAD_FINGERS).spice
	python3 -m scapuf.tolerance build/array_study/twin_$(LOAD_FINGERS).spice > benches/tolerances.spice.new
	python3 -m scapuf.tolerance build/array_study/twin_$(LOAD_FINGERS).spice \
		$$(grep -v '^#' benches/rival_reference.txt) > benches/tolerances_rival.spice.new
	mv benches/tolerances.spice.new benches/tolerances.spice
	mv benches/tolerances_rival.spice.new benches/tolerances_rival.spice

# outside CI: the rival's ngspice population at three reference currents and
# its hand-model comparison, about 15 minutes on 8 cores
rival-population: all
	benches/array_study/rival_population 5
	{ echo "Written by make rival-population: benches/array_study/rival_population, then python3 -m scapuf.population rival."; echo; \
	  python3 -m scapuf.population rival build/array_study/rival_population/netlist.spice build/extracted/sca_bias.spice \
		benches/array_study/rival_population.txt benches/array_study/rival_population_delvto.txt; } > reports/array_study_rival_ngspice_table.md.new
	mv reports/array_study_rival_ngspice_table.md.new reports/array_study_rival_ngspice_table.md

# outside CI: the bias replica alone in ngspice against the hand model, about 5 minutes on 8 cores
bias-replica:
	studies/bias_replica/run 4

# outside CI: pfet pair matching over gate area at the offset corners
matching-study:
	studies/pfet_matching/run 4

clean:
	rm -rf build
