IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
NGSPICE   ?= ngspice

ENCODER  := rtl/locfa_encoder.sv
COSIM    := build/cosim
TB_BUILD := build/tb

PYTHON    ?= python3
SIGNOFF   ?= signoff
RAMP_RUN  := build/signoff/locfa.sim.ramp/spec/ramp/tt
RAMP_TABLE := $(RAMP_RUN)/ramp_codes.txt
CALIBRATION_RUN := build/signoff/locfa.calibration.sim.calibration/spec/calibration

.PHONY: all deps cosim tb tb-encoder tb-reset test ramp ramp-plot calibration signoff clean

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
	$(PYTHON) -m locfa.plot $(RAMP_TABLE) build/ramp_tt.png --title "ramp, schematic, tt"
	@echo "plot written to build/ramp_tt.png"

$(RAMP_TABLE):
	$(MAKE) ramp

# the committed plot, from the last ramp run
ramp-plot: $(RAMP_TABLE)
	$(PYTHON) -m locfa.plot $(RAMP_TABLE) doc/ramp_tt.png --title "ramp, schematic, tt" > /dev/null

# threshold estimator against dc bisections of both ripple seeds at tt, outside
# CI: about 280 CPU-minutes, 95 minutes on three cores
calibration: deps cosim
	$(PYTHON) -m locfa.watch --prefix calibration --log $(CALIBRATION_RUN)/tt_sample_1/command.log \
		--log $(CALIBRATION_RUN)/tt_sample_2/command.log \
		-- $(SIGNOFF) sim calibration/locfa.calibration.toml calibration --corner tt --samples 2

# every configuration, as CI runs it
signoff: cosim
	for config in $$(ls signoff/*.toml | grep -v limits); do $(SIGNOFF) run $$config || exit 1; done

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
	rm -rf $(COSIM) $(TB_BUILD)
