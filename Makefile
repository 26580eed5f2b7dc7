# Jarlin build and checks
CONFIG := signoff/jarlin.toml
CORNERS := tt ss_cold ff_hot

LAYOUT_CELLS := jarlin_ref jarlin_amp jarlin_rnet jarlin_clk jarlin
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/corners.toml)
# configuration and bench of each crossing run, the headroom bench on the schematic since it names devices
CROSSING_RUNS := jarlin.transfer jarlin.startup jarlin.loop jarlin.hd3 jarlin.headroom jarlin_ref.ref jarlin_amp.amp jarlin_rnet.rnet

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# loads on OUT of the load sweep, outside CI
CLOADS := 10p,22p,33p,47p,68p,100p,150p,220p

.PHONY: all transfer test signoff macro-rows headroom rnet layout crossings cload plots plot-chop clean FORCE

all: transfer

transfer: layout
	signoff sim $(CONFIG) transfer --corner tt

test:
	python3 -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

# The whole circuit's rows on the drawn macro extracted with resistance, outside CI, since its
# resistor network makes the transients several times slower than on the leaves
macro-rows: layout
	signoff run macro/jarlin.toml --only spec

# datasheet plots from the run folders of the last make signoff, which must include the model bench
plots:
	python3 scripts/plot_datasheet.py

# The chopper plot from one mismatch sample with CHOP low and high at tt. signoff sim exits non-zero
# because the CHOP-low run misses the chopped rows, as it must, so the plot script checks the runs.
plot-chop: layout
	-signoff sim $(CONFIG) chop_mismatch --corner tt --samples 2 --at chop=0,1 -j 4 --out build/signoff/plot_chop
	python3 scripts/plot_datasheet.py build/signoff/plot_chop --only chop

headroom:
	@for corner in $(CORNERS); do signoff sim $(CONFIG) headroom --corner $$corner --schematic || exit 1; done

# The loop bench over the loads at each corner, and the largest load at 45 degrees. signoff sim exits
# non-zero when a load misses the pm rows, which the sweep expects, so the script reads every load's line.
cload: layout
	@mkdir -p build/cload
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) loop --corner $$corner --at cload=$(CLOADS) -j 2 --out build/cload/$$corner >build/cload/$$corner.txt 2>&1; \
	    echo "exit $$? of signoff sim $(CONFIG) loop --corner $$corner --at cload=$(CLOADS)" >>build/cload/$$corner.txt; \
	done
	python3 scripts/largest_load.py --loads $(CLOADS) $(CORNERS:%=build/cload/%.txt)

rnet: spice/jarlin_rnet.spice

spice/jarlin_rnet.spice: scripts/make_rnet.py layout/jarlin_rnet.table
	python3 scripts/make_rnet.py

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic prints its errors and goes on, so the driver exits non-zero and we check for the GDS and LEF.
# The LEF takes its pins from the netlist's port line.
build/layout/%.gds: layout/%.tcl layout/build.tcl spice/%.spice
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.lef
	CELL=$* $(MAGIC) layout/build.tcl </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	test -s $@
	test -s build/layout/$*.lef

build/layout/jarlin_rnet.gds: layout/jarlin_rnet.table

build/layout/jarlin_amp.gds: layout/geometry.tcl

build/layout/jarlin_clk.gds: layout/geometry.tcl

# the macro reads the leaves' GDS
build/layout/jarlin.gds: build/layout/jarlin_ref.gds build/layout/jarlin_amp.gds build/layout/jarlin_rnet.gds build/layout/jarlin_clk.gds layout/geometry.tcl

# Each bench runs its crossings in turn, since its run folder is shared, and the benches may run in
# parallel (make -j6 crossings). Every run is kept, failures too.
crossings: $(CROSSING_RUNS:%=build/crossings/%.txt)
	@cat $^ >build/crossings/figures.txt
	@cat build/crossings/figures.txt

build/crossings/%.txt: layout FORCE
	@mkdir -p build/crossings
	@rm -f $@
	@config=$(basename $*); bench=$(subst .,,$(suffix $*)); \
	view=$$(test $$bench = headroom && echo " --schematic"); \
	for corner in $(CROSSINGS); do \
	    log=build/crossings/$*.$$corner.log; \
	    signoff sim crossings/$$config.toml $$bench --corner $$corner$$view >$$log 2>&1; \
	    echo "exit $$? of signoff sim crossings/$$config.toml $$bench --corner $$corner$$view" >>$$log; \
	    grep -E "^$$bench $$corner:|^row |^exit |FAIL|rror" $$log >>$@; \
	done

FORCE:

clean:
	rm -rf build
