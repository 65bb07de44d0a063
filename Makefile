IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
NGSPICE   ?= ngspice

ENCODER  := rtl/locfa_encoder.sv
COSIM    := build/cosim
TB_BUILD := build/tb

PYTHON    ?= python3
SIGNOFF   ?= signoff
MAGIC     ?= magic
# a python with the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT    := build/layout
RAMP_RUN  := build/signoff/locfa.sim.ramp/spec/ramp/tt
RAMP_TABLE := $(RAMP_RUN)/ramp_codes.txt
CALIBRATION_RUN := build/signoff/locfa.calibration.sim.calibration/spec/calibration
MODEL_RUN := build/model/spec/model/tt

.PHONY: all deps cosim tb tb-encoder tb-reset test ramp ramp-plot calibration signoff layout layout-gds layout-png crossings model model-record sine wakeup-plot doc-plots clean

all: cosim tb

# python packages of the measurement code and the model
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy scipy matplotlib pytest

# measurement code and logic benches
test: deps cosim tb
	$(PYTHON) -m pytest -q tests

# the ramp at the typical corner, 12 to 16 minutes of one core, with its progress,
# its judged codes and a plot under build/
ramp: deps cosim
	@echo "ramp at tt: 152 cycles of the whole converter, 12 to 16 minutes of one core"
	$(PYTHON) -m locfa.watch --log $(RAMP_RUN)/run.log -- $(SIGNOFF) sim signoff/locfa.toml ramp --corner tt
	$(PYTHON) -m locfa.plot $(RAMP_TABLE) build/ramp_tt.png --title "ramp, extracted slice, tt"
	@echo "plot written to build/ramp_tt.png"

$(RAMP_TABLE):
	$(MAKE) ramp

# the committed plot, from the last ramp run
ramp-plot: $(RAMP_TABLE)
	$(PYTHON) -m locfa.plot $(RAMP_TABLE) doc/ramp_tt.png --title "ramp, extracted slice, tt" > /dev/null

# the model bench at tt: block runs, the transistor ramp and the model's figures,
# about 10 CPU-minutes on three cores
model: deps cosim layout
	$(SIGNOFF) sim signoff/locfa.toml model --corner tt --out build/model

# long records of the model from the last model run: 200 offset draws of the
# linearity and a 65536-point near-Nyquist spectrum, with their plot under build/
model-record: $(MODEL_RUN)/parameters.json
	$(PYTHON) -m locfa.model_record $< --plot build/model_record.png

$(MODEL_RUN)/parameters.json:
	$(MAKE) model

# the extracted converter on a coherent near-Nyquist sine at tt against the model,
# outside CI, about 20 CPU-minutes
sine: deps cosim layout $(MODEL_RUN)/parameters.json
	$(SIGNOFF) sim signoff/locfa.toml sine --corner tt --out build/sine
	$(PYTHON) -m locfa.sine build/sine/spec/sine/tt/sine.txt --parameters $(MODEL_RUN)/parameters.json

# the wake-up sequence at tt from a signoff run's record
wakeup-plot:
	$(PYTHON) -m locfa.plot_wakeup build/signoff/locfa/spec/wakeup/tt/wakeup.txt build/wakeup_tt.png \
		--title "wake-up, extracted slice, tt"

# the committed plots of the model's records and of the wake-up sequence
doc-plots: $(MODEL_RUN)/parameters.json
	$(PYTHON) -m locfa.model_record $< --plot doc/model_tt.png --draws 1 > /dev/null
	$(PYTHON) -m locfa.plot_wakeup build/signoff/locfa/spec/wakeup/tt/wakeup.txt doc/wakeup_tt.png \
		--title "wake-up, extracted slice, tt"

# threshold estimator against dc bisections of seven comparators of both ripple
# seeds at tt, ss_cold and ff_hot, outside CI: about 240 CPU-minutes, 50 minutes
# with five runs at once
calibration: deps cosim layout
	$(PYTHON) -m locfa.watch --prefix calibration --log $(CALIBRATION_RUN)/tt_sample_1/command.log \
		--log $(CALIBRATION_RUN)/ff_hot_sample_1/command.log \
		-- $(SIGNOFF) sim calibration/locfa.calibration.toml calibration --corner tt,ss_cold,ff_hot \
		--samples 2 -j 6

# every configuration, as CI runs it
signoff: cosim layout
	for config in $$(ls signoff/*.toml | grep -v limits); do $(SIGNOFF) run $$config || exit 1; done

# the slice's layout, drawn by Magic in batch; Magic leaves EXTBlock off its
# rppd resistors, so the GDS is mended before signoff reads it
layout: layout-gds $(LAYOUT)/locfa_slice.sim.spice

# the drawn slice and its stack alone, without the extraction, which refuses
# a layout that fails LVS (the build of the slice's planted fault)
layout-gds: $(LAYOUT)/locfa_slice.gds $(LAYOUT)/locfa_slice_stack.gds

$(LAYOUT)/locfa_slice.gds: layout/slice.tcl layout/fix_gds.py
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/locfa_slice.magic.gds $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl > $(LAYOUT)/magic.log 2>&1 \
		|| { tail -20 $(LAYOUT)/magic.log; exit 1; }
	grep -q "^locfa_slice: width" $(LAYOUT)/magic.log || { grep -i error $(LAYOUT)/magic.log; exit 1; }
	$(LAYOUT_PYTHON) layout/fix_gds.py $(LAYOUT)/locfa_slice.magic.gds $@

# three slices on top of each other, for the checks across their edges
$(LAYOUT)/locfa_slice_stack.gds: $(LAYOUT)/locfa_slice.gds layout/stack.py
	$(LAYOUT_PYTHON) layout/stack.py $< $@

# the netlist that the converter benches simulate: Magic's extraction with its
# fingers joined and couplings under 0.1 fF dropped
$(LAYOUT)/locfa_slice.sim.spice: $(LAYOUT)/locfa_slice.gds layout/reduce.py ip/locfa_slice.sp
	$(SIGNOFF) extract signoff/slice.toml locfa_slice
	$(PYTHON) layout/reduce.py build/extracted/locfa_slice.spice $@

# the plot of the slice in doc/
layout-png: layout
	$(LAYOUT_PYTHON) layout/plot.py $(LAYOUT)/locfa_slice.gds doc/slice_layout.png

# each block's bench at the crossings of the specification's ranges, outside CI.
# The decision bench runs Magic's whole extraction, as signoff/slice.toml does,
# and the slice bench the schematic, because it probes device operating points.
crossings: cosim layout
	$(SIGNOFF) sim benches/crossings.toml decision bias_block clock pd_block -j 4 --out build/crossings
	$(SIGNOFF) sim benches/crossings.toml slice --schematic -j 4 --out build/crossings_slice

# encoder library for d_cosim
cosim: $(COSIM)/locfa_encoder_cosim.so $(COSIM)/locfa_encoder_cosim.inc

# vlnggen names the library after its first argument that ends in .v, so the
# wrapper is linked in under that name
$(COSIM)/locfa_encoder_cosim.so: rtl/locfa_encoder_cosim.sv $(ENCODER)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	ln -s ../../rtl/locfa_encoder_cosim.sv $(COSIM)/locfa_encoder_cosim.v
	cd $(COSIM) && $(NGSPICE) vlnggen -- -Wall --top-module locfa_encoder_cosim \
		locfa_encoder_cosim.v ../../$(ENCODER) < /dev/null
	test -f $@

# d_cosim passes the path to dlopen as it stands, so decks include this card
# through $ROOT instead of naming the library themselves
$(COSIM)/locfa_encoder_cosim.inc: $(COSIM)/locfa_encoder_cosim.so
	echo '.model locfa_encoder_cosim d_cosim simulation="$(abspath $<)" delay=10p' > $@

# logic benches
tb: tb-encoder tb-reset

tb-encoder:
	mkdir -p $(TB_BUILD)
	$(IVERILOG) -g2012 -o $(TB_BUILD)/locfa_encoder_tb.vvp tb/locfa_encoder_tb.sv $(ENCODER)
	$(VVP) -n $(TB_BUILD)/locfa_encoder_tb.vvp
	$(VERILATOR) --binary --timing --sched-zero-delay --top-module locfa_encoder_tb \
		-Mdir $(TB_BUILD)/verilator -o locfa_encoder_tb tb/locfa_encoder_tb.sv $(ENCODER)
	$(TB_BUILD)/verilator/locfa_encoder_tb +verilator+quiet

tb-reset:
	mkdir -p $(TB_BUILD)
	$(IVERILOG) -g2012 -o $(TB_BUILD)/locfa_encoder_reset_tb.vvp tb/locfa_encoder_reset_tb.sv \
		$(ENCODER)
	$(VVP) -n $(TB_BUILD)/locfa_encoder_reset_tb.vvp

clean:
	rm -rf $(COSIM) $(TB_BUILD) $(LAYOUT)
