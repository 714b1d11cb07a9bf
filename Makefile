# ---------------------------------------------------------------------------
# Makefile   netlists, tests and sign-off of abi_rzsigmadelta
# ---------------------------------------------------------------------------

PDK       := ihp-sg13g2
XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS     := bias_gm bias_ref integrator integrator2 rz_dac1 rz_dac2 comparator clock_phases level_up level_down
NETLISTS  := $(CELLS:%=build/cells/%.spice)
CONFIG    := signoff/modulator.toml
CONFIGS   := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
CROSSINGS := benches/crossings.toml

.PHONY: all netlists modulator test unit signoff integrator-ac-0pf dac-residual-200 \
        crossings crossings-schematic modulator-mismatch-16 modulator-start-8u \
        modulator-dc-sweep modulator-overload modulator-sine modulator-sine-amplitudes modulator-power clean

all: netlists

# ---------------------------------------------------------------------------
# Leaf netlists from the schematics
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$(HOME)/.xschem"
	PDK=$(PDK) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no subcircuit $*"; rm -f $@; exit 1; }
	@! grep -qi 'error' $@ || { echo "error: xschem reported a fault in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

# The main job: the whole transistor modulator at half scale, typical corner,
# nominal devices; it prints the bitstream mean, the power and the agreement
# of the loop model.
modulator: netlists layout model
	signoff sim $(CONFIG) modulator --corner typical --samples 0 --out build/signoff/modulator-main

test: netlists unit signoff

unit: model
	tclsh tests/run.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

# The configurations run side by side, the modulator's first since it takes
# longest; each log is printed when all have ended, then signoff/pending, and
# the worst verdict is returned.
SIGNOFF_ORDER := $(CONFIG) $(filter-out $(CONFIG),$(CONFIGS))

signoff: netlists layout model
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(SIGNOFF_ORDER); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_ORDER); do \
	  echo "==== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# Longer runs outside CI, results recorded in doc/
# ---------------------------------------------------------------------------

integrator-ac-0pf: netlists
	signoff sim $(CONFIG) integrator_ac --corner typical --at csrc=0

dac-residual-200: netlists layout
	signoff sim $(CONFIG) dac_residual --corner typical --samples 200 --out build/signoff/dac-residual-200
	signoff sim $(CONFIG) dac_residual --corner slow_cold --samples 200 --out build/signoff/dac-residual-200-cold

# Each block's shortest bench at the corner crossings; figures in build/crossings
CROSSING_BENCHES  := integrator_ac cmfb_loop noise dac_leak bias_startup comparator_tran clock_path
CROSSING_CORNERS  := ss_cold_bcs ss_hot_low_wcs ff_cold_bcs ff_cold_low_bcs ff_hot_low_wcs ff_hot_low_bcs
CROSSING_RUNS     := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=$(bench):%)) \
	clock_path:ss_cold_shift

# Four runs at a time; each prints its figures, and a missed row or a run
# that fails makes the target fail.
CROSSING_OUT   ?= build/crossings
CROSSING_FLAGS ?=

crossings: netlists layout
	@mkdir -p $(CROSSING_OUT)
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P 4 -I RUN sh -c ' \
	  bench=$${1%%:*}; corner=$${1##*:}; log=$(CROSSING_OUT)/$$bench.$$corner.log; \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 $(CROSSING_FLAGS) \
	    --out $(CROSSING_OUT)/$$bench.$$corner > $$log 2>&1 || exit 1; \
	  grep -h "^$$bench $$corner" $$log; ! grep -q "^row .*, missed" $$log' sh RUN

crossings-schematic:
	$(MAKE) crossings CROSSING_FLAGS=--schematic CROSSING_OUT=build/crossings-schematic

# RECORD_JOBS samples at a time
modulator-mismatch-16: netlists layout model
	signoff sim $(CONFIG) modulator --corner typical --samples 16 -j $(RECORD_JOBS) \
	  --out build/signoff/modulator-mismatch-16

modulator-start-8u: netlists layout model
	signoff sim $(CONFIG) modulator --corner slow_cold --samples 0 --at iin=8u --out build/signoff/modulator-start-8u

# Whole-modulator records, RECORD_JOBS runs at a time. Each line of a record
# names the configuration, bench, corner, DC input (- for the bench's own) and
# the rows judged (a pattern); each run prints its figures, and a run that
# stops (so gives no figures) or a judged row that is missed fails the target.
LONG_CONFIG  := benches/long.toml
RECORDS      ?= build/records
RECORD_JOBS  ?= 8
CORNERS      := typical slow_cold fast_hot
RECORD_RUN   := xargs -P $(RECORD_JOBS) -L 1 sh -c ' \
  config=$$0; bench=$$1; corner=$$2; level=$$3; rows=$$4; \
  at=""; name=$$corner; \
  case $$level in -) ;; *=*) at="--at $$level"; name=$$corner.$$level;; \
    *) at="--at iin=$$level"; name=$$corner.$$level;; esac; \
  out=$(RECORDS)/$$bench/$$name; mkdir -p $(RECORDS)/$$bench; \
  signoff sim $$config $$bench --corner $$corner --samples 0 $$at --out $$out > $$out.log 2>&1; \
  grep -h "^$$bench " $$out.log || { echo "$$bench $$name: the run gave no figures, see $$out.log"; exit 1; }; \
  ! grep -E "^row ($$rows), missed" $$out.log'

# -0.9, -0.47, +0.037, +0.63 and +0.9 of full scale, each judged against its
# own expected mean (the DC-mean and agreement rows); the other rows of the
# bench belong to the half-scale input and are printed only.
DC_LEVELS := -9u -4.7u 0.37u 6.3u 9u

modulator-dc-sweep: netlists layout model
	@for corner in $(CORNERS); do for level in $(DC_LEVELS); do \
	  echo "$(CONFIG) modulator $$corner $$level dc_mean_typical|dc_mean_corners|model_agreement"; \
	done; done | $(RECORD_RUN)

# 1.5 of full scale for 64 periods, then half scale (benches/long.toml)
modulator-overload: netlists layout model
	@for corner in $(CORNERS); do echo "$(LONG_CONFIG) modulator_overload $$corner - .*"; done \
	  | $(RECORD_RUN)

# supply current of each block, half-scale DC input (benches/long.toml)
modulator-power: netlists layout model
	@for corner in $(CORNERS); do echo "$(LONG_CONFIG) modulator_power $$corner - .*"; done \
	  | $(RECORD_RUN)

# -3 dBFS at 12.5 kHz over 64 + 2048 periods, transistors and model alike
modulator-sine: netlists layout model
	@for corner in typical fast_hot; do echo "$(LONG_CONFIG) modulator_sine $$corner - .*"; done \
	  | $(RECORD_RUN)

# The same record with the amplitude 0.2% and 0.1% under and over -3 dBFS, so
# that the transistors' harmonics have a spread of their own beside the model's
SINE_AMPLITUDES := 7.0654u 7.0724u 7.0866u 7.0937u

modulator-sine-amplitudes: netlists layout model
	@for corner in typical fast_hot; do for amplitude in $(SINE_AMPLITUDES); do \
	  echo "$(LONG_CONFIG) modulator_sine $$corner iamp=$$amplitude .*"; \
	done; done | $(RECORD_RUN)

# ---------------------------------------------------------------------------
# Loop model
# ---------------------------------------------------------------------------

.PHONY: model model-long

MODEL_SOURCES := model/loop_model.sv model/model_run.sv
MODEL         := build/model/model_run.vvp
MODEL_FAST    := build/model/verilator/Vmodel_run
MODEL_PARAMS  ?= tests/cases/model_ideal.params

model: $(MODEL) $(MODEL_FAST)

$(MODEL): $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

# The benches and the long records run the same sources under Verilator, which
# gives the same bits as Icarus about 50 times faster.
$(MODEL_FAST): $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary -j 1 --top-module model_run -Mdir build/model/verilator $(MODEL_SOURCES) > build/model/verilator.log

# Long records at one corner, from the block figures and the noise estimate of
# that corner's own model_sndr run; every result is kept in build/long/CORNER.
# The amplitude and jitter sweeps take 2^20 periods a point, the spectrum at the
# peak 2^21, so that their noise bins start at 61 and 31 Hz.
LONG_CORNER ?= fast_hot
LONG        := build/long/$(LONG_CORNER)
LONG_BLOCKS  = $(LONG)/spec/model_sndr/$(LONG_CORNER)
LONG_SWEEP   = python3 tools/model_sweep.py --model $(MODEL_FAST) --folder $(LONG)/runs \
               --params $(LONG_BLOCKS)/blocks.params --density $(LONG_BLOCKS)/noise_density.txt
LONG_AMPLITUDES := -90,-80,-70,-60,-50,-40,-30,-20,-15,-10,-8,-6,-5,-4,-3,-2.5,-2,-1.5,-1,-0.5

model-long: netlists layout $(MODEL) $(MODEL_FAST)
	signoff sim $(CONFIG) model_sndr --corner $(LONG_CORNER) --out $(LONG)
	@mkdir -p $(LONG)/runs
	$(LONG_SWEEP) sndr --amplitudes=$(LONG_AMPLITUDES) --periods 1048576 > $(LONG)/sndr_amplitude.txt
	peak=$$(awk '$$1 == "peak_amplitude_dbfs" {print $$3}' $(LONG)/sndr_amplitude.txt); \
	  test -n "$$peak" && \
	  $(LONG_SWEEP) sndr --amplitudes=$$peak --periods 2097152 > $(LONG)/sndr_long.txt && \
	  $(LONG_SWEEP) jitter --rms 0,5,10,20,30,50,100 --amplitude=$$peak --periods 1048576 \
	    > $(LONG)/jitter.txt
	$(LONG_SWEEP) transfer --from=-0.9 --to 0.9 --steps 37 --periods 65536 > $(LONG)/transfer.txt
	@tail -n 3 $(LONG)/sndr_amplitude.txt $(LONG)/sndr_long.txt $(LONG)/jitter.txt $(LONG)/transfer.txt

# ---------------------------------------------------------------------------
# Decimator
# ---------------------------------------------------------------------------

.PHONY: decimator decimator-flow decimator-cases decimator-model-case decimator-response

decimator:
	tclsh tb/decimator_bench.tcl

decimator-flow:
	tclsh flow/run_flow.tcl

decimator-cases: decimator-model-case
	tclsh tb/make_cases.tcl

# One case is written by the loop model with ideal blocks: a -6 dBFS sine of
# 10 kHz, ten output words a cycle, 8192 bits.
MODEL_CASE := tests/cases/model_sine_m6dbfs.bits

decimator-model-case: $(MODEL)
	@mkdir -p build/model/case
	awk '$$1 == "periods" {$$2 = 8192} $$1 == "input_amp_a" {$$2 = 5.0118723e-6} \
	     $$1 == "input_freq_hz" {$$2 = 10000} {print}' $(MODEL_PARAMS) > build/model/case/sine.params
	vvp -n $(MODEL) +params=build/model/case/sine.params +bits=build/model/case/sine.bits
	{ echo "# written by the loop model (make decimator-model-case): ideal blocks of $(MODEL_PARAMS),"; \
	  echo "# a -6 dBFS sine at 10 kHz, 8192 periods"; \
	  fold -w 64 build/model/case/sine.bits; echo; } > $(MODEL_CASE)

# Frequency response of the RTL's own impulse response (Icarus), with the
# datasheet's plot
decimator-response:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 tools/decimator_response.py --plot doc/plots/decimator_response.png

clean:
	rm -rf build spec

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

.PHONY: layout plots

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := rz_dac1 integrator
PYTHON  := $(or $(PYTHON_EXE),python3)

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/merged/%.spice)

# Magic goes on after a script error, so the GDS is removed first and checked after.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "error: Magic wrote no $@; see build/layout/$*.log"; exit 1; }

# The simulated netlist is Magic's extraction with the parallel units of each
# matched array merged back into one device each, so that a unit grid costs
# no simulation time; every capacitance is kept.
build/merged/%.spice: build/layout/%.gds build/cells/%.spice tools/merge_parallel.tcl
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $*
	tclsh tools/merge_parallel.tcl build/extracted/$*.spice $@

plots: $(LAYOUTS:%=doc/plots/%.png)

# ---------------------------------------------------------------------------
# Datasheet curves
# ---------------------------------------------------------------------------

# Each curve is drawn from a named run: the modulator and model_sndr benches at
# typical (signoff sim ... --samples 0 --out build/datasheet/modulator_typical),
# the long model records of make model-long and the 200 samples of
# make dac-residual-200. The decimator picture is the flow's routed GDS.
PLOT_MODULATOR ?= build/datasheet/modulator_typical/spec/modulator/typical
PLOT_BLOCKS    ?= $(PLOT_MODULATOR)
PLOT_LONG      ?= build/long/fast_hot
PLOT_RESIDUAL  ?= build/signoff/dac-residual-200
PLOT_FLOW_GDS  ?= build/flow/results/ihp-sg13g2/sinc3_decimator/base/6_final.gds

.PHONY: datasheet-plots

datasheet-plots: $(MODEL)
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 tools/datasheet_plots.py states $(PLOT_MODULATOR) doc/plots/model_states.png
	python3 tools/datasheet_plots.py gain $(PLOT_BLOCKS) doc/plots/integrator_gain.png
	python3 tools/datasheet_plots.py amplitude $(PLOT_LONG)/sndr_amplitude.txt doc/plots/sndr_amplitude.png
	peak=$$(awk '$$1 == "peak_amplitude_dbfs" {printf "%.2f", $$3}' $(PLOT_LONG)/sndr_long.txt); \
	  test -n "$$peak" && \
	  python3 tools/datasheet_plots.py spectrum $(PLOT_LONG)/runs/sndr_$$peak.bits doc/plots/spectrum.png
	python3 tools/datasheet_plots.py residual $(PLOT_RESIDUAL) doc/plots/dac1_residual.png
	$(PYTHON) tools/layout_png.py $(PLOT_FLOW_GDS) sinc3_decimator doc/plots/decimator.png 600

doc/plots/%.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $* $@
