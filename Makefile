# tekne-column build

PDK_ROOT ?= /opt/pdk
PYTHON ?= build/venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := pixel bias_core mirror_bank sample_hold ota_follower level_shifter
NETLISTS := $(CELLS:%=build/xschem/%.spice)

LAYOUTS := bias_core mirror_bank pixel pixel_strip sample_hold ota_follower level_shifter column_stack column_pair
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.DELETE_ON_ERROR:

.PHONY: all netlists rtl model seq flow layouts pictures plots venv test column review crossings clean

all: venv netlists rtl model layouts

netlists: $(NETLISTS)

# xschem needs a writable HOME with .xschem, and runs started together need undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o $(abspath build/xschem) $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e '/^\.subckt/{:more' -e 'n;s/^\*+/+/;t more' -e '}' \
	  -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

layouts: $(LAYOUTS:%=build/layout/%.gds)

# Magic runs in build/layout, where the GDS is written. It leaves rppd without EXTBlock, which
# layout/extblock.py adds.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && MAGTYPE=mag magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no GDS for $*"; exit 1; }
	klayout -b -r layout/extblock.py -rd path=$@

# the strip is made of the pixel's GDS and the port places that its script writes
build/layout/pixel_strip.gds: build/layout/pixel.gds

# the stack places the drawn leaves and writes its LEF; the pair reads the stack's port places
build/layout/column_stack.gds: build/layout/pixel_strip.gds build/layout/mirror_bank.gds build/layout/sample_hold.gds build/layout/ota_follower.gds
build/layout/column_pair.gds: build/layout/column_stack.gds

pictures: layouts
	klayout -zz -r layout/render.py

# datasheet plots, from the runs that signoff leaves in build/signoff
plots: venv pictures
	$(PYTHON) doc/plots.py

rtl: build/rtl/readout_seq_cosim

build/rtl/readout_seq_cosim: rtl/readout_seq.sv benches/cosim/readout_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# sequencer benches, built as their command benches build them
seq: build/seq/seq_bench.obj/seq_bench build/seq/seq_reset.vvp

build/seq/seq_bench.obj/seq_bench: rtl/readout_seq.sv model/pixel_model.sv benches/seq/seq_bench.sv
	@mkdir -p build/seq
	verilator --binary --timing -Wno-ZERODLY -j 2 --top-module seq_bench \
	  -Mdir build/seq/seq_bench.obj -o seq_bench $^ > build/seq/seq_bench.build.log 2>&1 \
	  || { tail -30 build/seq/seq_bench.build.log; exit 1; }

build/seq/seq_reset.vvp: rtl/readout_seq.sv benches/seq/seq_reset.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $^

# the sequencer through the stock OpenROAD flow, in build/flow
flow:
	python3 flow/seq_flow.py

test: all
	$(PYTHON) -m pytest -q tests

# short whole-column run at the typical corner, with each pixel's resets and each row's read
column: all
	signoff sim signoff/column.toml column --corner typical
	@cat build/signoff/column.sim.column/spec/column/typical/command.log

# runs for the design review's own targets, which no row of the specification gates
# (each bench has its own run folder, so make -j runs them side by side)
REVIEW := pixel_leak/fast pixel_slope/typical trip_noise/typical hold_track/typical bias/typical,slow,fast
review: $(addprefix review/,$(REVIEW))

review/%: all
	signoff sim signoff/column.toml $(firstword $(subst /, ,$*)) --corner $(lastword $(subst /, ,$*))

# crossings of the corners, run outside CI; each run is a target, so make -k runs them all
# and make stops on the first run that crashes or misses a row
CROSSING_CORNERS := slow_high fast_low fast_wcs slow_bcs
CROSSING_BENCHES := pixel_1n pixel_10n bias bias_startup ota_loop hold_track
CROSSINGS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=build/crossings/%.$(corner).log))

crossings: $(CROSSINGS)

build/crossings/%.log: all
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) > $@.part 2>&1 || { tail -5 $@.part; exit 1; }
	mv $@.part $@

# real-number pixel model, its bench top and the noise generator's top, under Verilator
MODEL_TOPS := pixel_model_tb pixel_noise_tb
VERILATOR_FLAGS := --binary --timing -Wno-fatal -Wno-lint -Wno-style

model: $(MODEL_TOPS:%=build/model/%)

build/model/%: model/pixel_model.sv model/%.sv
	@mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --top-module $* --Mdir build/model/$*.obj -o $(abspath $@) $^ > build/model/$*.log 2>&1 || { tail -20 build/model/$*.log; exit 1; }

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
