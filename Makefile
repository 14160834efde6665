# kawbypass-txpll

PYTHON ?= python3

.PHONY: test unit signoff loop-bench lock glitch-sweep

test: unit lint model-test signoff

# measurement tests
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# every row at every corner in both configurations, with the model built once before
# the benches that share it and the pump drawn, failing after both if either fails
signoff: model layout
	status=0; \
	signoff run signoff/cpump.toml || status=1; \
	signoff run signoff/txpll.toml || status=1; \
	exit $$status

# command bench of the closed loop, started by signoff
loop-bench: model-locked
	$(PYTHON) bench/loop.py

# Build the model under a lock, because signoff starts several benches that use it
# at once, in the project and in each fault's copy.
.PHONY: model-locked
model-locked:
	mkdir -p build
	flock build/model.lock $(MAKE) -s model >&2

# whole transistor loop at the typical corner, outside CI
lock:
	$(MAKE) loop-whole CORNER=tt

# enable swept in 2 ps steps at the slow corner, outside CI
glitch-sweep:
	mkdir -p build/glitch_sweep
	cd build/glitch_sweep && ngspice -b ../../bench/glitch_sweep.sp > sweep.log
	$(PYTHON) bench/glitch_post.py --dir build/glitch_sweep --phases 61

.PHONY: loop-whole

# whole transistor loop at one corner, outside CI (make loop-whole CORNER=ss_hot)
# The run took 16 to 19 minutes of CPU at ss_hot and ff_cold on this machine and about
# four times that on slower ones, so it goes through a configuration that includes the
# project's own and raises the bench time-out fourfold.
LOOP_TSTOP ?= 1.6e-6
loop-whole:
	@test -n "$(CORNER)" || { echo "loop-whole: give CORNER=tt, ss_hot or ff_cold" >&2; exit 2; }
	mkdir -p build/loop_whole
	printf 'include = "signoff/txpll.toml"\npatience = 4\n' > build/loop_whole/loop_whole_$(CORNER).toml
	LOOP_FORM=whole LOOP_TSTOP=$(LOOP_TSTOP) signoff sim build/loop_whole/loop_whole_$(CORNER).toml loop \
		--corner $(CORNER) -j 1 > build/loop_whole/$(CORNER).log 2>&1 \
		|| { cat build/loop_whole/$(CORNER).log; exit 1; }
	cat build/loop_whole/$(CORNER).log

.PHONY: osc-crossing osc-floor

# band 0 at ss, 125 C and 1.4 V with the ring's wire loads doubled, outside CI
osc-crossing:
	mkdir -p build/osc_crossing
	printf 'include = "signoff/txpll.toml"\n\n[[bench]]\nname = "osc_crossing"\ndeck = "bench/osc_crossing.sp"\n' \
		> build/osc_crossing/osc_crossing.toml
	signoff sim build/osc_crossing/osc_crossing.toml osc_crossing --corner ss_hot -j 1 \
		--out build/osc_crossing/run > build/osc_crossing/run.log 2>&1 \
		|| { cat build/osc_crossing/run.log; exit 1; }
	cat build/osc_crossing/run.log
	awk -F 'band0_ghz=' 'NF > 1 { split($$2, word, /[ ,]/); found = 1; ghz = word[1] + 0; \
		printf "band 0 at 1.4 V: %.3f GHz against 1.26 GHz, %s\n", ghz, (ghz >= 1.26 ? "met" : "not met"); exit (ghz < 1.26) } \
		END { if (!found) { print "osc-crossing: no band0_ghz in the log" > "/dev/stderr"; exit 1 } }' build/osc_crossing/run.log

# every band at vctrl = 0 V with the real floor current, six points, outside CI
osc-floor:
	mkdir -p build/osc_floor
	printf 'include = "signoff/txpll.toml"\n\n[[bench]]\nname = "osc_floor"\ndeck = "bench/osc_floor.sp"\n' \
		> build/osc_floor/osc_floor.toml
	for corner in tt ss_hot ff_cold; do \
		signoff sim build/osc_floor/osc_floor.toml osc_floor --corner $$corner --at temp=-40,125 -j 1 \
			--out build/osc_floor/$$corner > build/osc_floor/$$corner.log 2>&1 \
			|| { cat build/osc_floor/$$corner.log; exit 1; }; \
		cat build/osc_floor/$$corner.log; \
	done

.PHONY: model model-test model-step model-coldstart

# event-driven loop model around the Verilated controller
VERILATOR ?= verilator
MODEL_BUILD := build/model
MODEL_CXX := g++ -std=c++17 -O2 -Wall -Wextra
MODEL_LIBS := model/params.cpp model/loop.cpp model/analysis.cpp model/commands.cpp
MODEL_OBJECTS := $(patsubst model/%.cpp,$(MODEL_BUILD)/%.o,$(MODEL_LIBS)) $(MODEL_BUILD)/verilated_controller.o
MODEL_VL := $(MODEL_BUILD)/vl
MODEL_VL_ROOT = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

model: $(MODEL_BUILD)/txpll_model

$(MODEL_VL)/Vtxpll_ctrl__ALL.a: $(wildcard rtl/*.sv)
	mkdir -p $(MODEL_VL)
	$(VERILATOR) --cc --build -j 1 --top-module txpll_ctrl --prefix Vtxpll_ctrl -Mdir $(MODEL_VL) rtl/*.sv

$(MODEL_BUILD)/verilated_controller.o: model/verilated_controller.cpp model/controller.h $(MODEL_VL)/Vtxpll_ctrl__ALL.a
	$(MODEL_CXX) -isystem $(MODEL_VL) -isystem $(MODEL_VL_ROOT)/include -isystem $(MODEL_VL_ROOT)/include/vltstd -c $< -o $@

$(MODEL_BUILD)/%.o: model/%.cpp $(wildcard model/*.h)
	mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) -c $< -o $@

$(MODEL_BUILD)/libtxpll_model.a: $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MODEL_BUILD)/txpll_model: $(MODEL_BUILD)/main.o $(MODEL_BUILD)/libtxpll_model.a
	$(MODEL_CXX) $^ $(MODEL_VL)/Vtxpll_ctrl__ALL.a $(MODEL_VL)/libverilated.a -lpthread -o $@

$(MODEL_BUILD)/test_model: $(MODEL_BUILD)/test_model.o $(MODEL_BUILD)/libtxpll_model.a
	$(MODEL_CXX) $^ $(MODEL_VL)/Vtxpll_ctrl__ALL.a $(MODEL_VL)/libverilated.a -lpthread -o $@

model-test: $(MODEL_BUILD)/test_model $(MODEL_BUILD)/txpll_model
	$(MODEL_BUILD)/test_model $(MODEL_BUILD)/txpll_model tests/cases/model

# phase step with held controller outputs, as the transistor loop bench closes it
model-step: $(MODEL_BUILD)/txpll_model
	$(MODEL_BUILD)/txpll_model step $(or $(PARAMS),model/params/tt.txt) $(or $(RATIO),4) $(or $(BAND),7) \
		$(or $(VSTART),0.8866) $(or $(STEP),1e-9) $(or $(CYCLES),60)

model-coldstart: $(MODEL_BUILD)/txpll_model
	$(MODEL_BUILD)/txpll_model coldstart $(or $(PARAMS),model/params/tt.txt) $(RATIO)

.PHONY: lint logic-bench

# controller lint and a synthesis read
lint:
	$(VERILATOR) --lint-only -Wall --top-module txpll_ctrl rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; hierarchy -top txpll_ctrl; synth -top txpll_ctrl"

# controller bench around the model and the Icarus reset test, started by signoff
logic-bench:
	$(PYTHON) bench/logic/run.py

# The bench builds its own copy of the model, because signoff starts it beside the
# model and loop benches, and two builds in build/model at once would collide.
# LOGIC_POWER_UP builds it with another power-up count, in a folder of its own.
LOGIC_POWER_UP ?= 128
LOGIC_DIR ?= build/logic
LOGIC_VL := $(LOGIC_DIR)/vl
LOGIC_OBJECTS := $(patsubst model/%.cpp,$(LOGIC_DIR)/%.o,$(MODEL_LIBS)) $(LOGIC_DIR)/verilated_controller.o

$(LOGIC_VL)/Vtxpll_ctrl__ALL.a: $(wildcard rtl/*.sv)
	mkdir -p $(LOGIC_VL)
	$(VERILATOR) --cc --build -j 1 --top-module txpll_ctrl --prefix Vtxpll_ctrl -Mdir $(LOGIC_VL) \
		-GPowerUpCycles=$(LOGIC_POWER_UP) rtl/*.sv

$(LOGIC_DIR)/verilated_controller.o: model/verilated_controller.cpp model/controller.h $(LOGIC_VL)/Vtxpll_ctrl__ALL.a
	$(MODEL_CXX) -isystem $(LOGIC_VL) -isystem $(MODEL_VL_ROOT)/include -isystem $(MODEL_VL_ROOT)/include/vltstd \
		-c $< -o $@

$(LOGIC_DIR)/%.o: model/%.cpp $(wildcard model/*.h)
	mkdir -p $(LOGIC_DIR)
	$(MODEL_CXX) -c $< -o $@

$(LOGIC_DIR)/logic_bench: bench/logic/logic_bench.cpp $(LOGIC_OBJECTS) $(wildcard model/*.h)
	$(MODEL_CXX) -Imodel -DLOGIC_POWER_UP=$(LOGIC_POWER_UP) $< $(LOGIC_OBJECTS) $(LOGIC_VL)/Vtxpll_ctrl__ALL.a \
		$(LOGIC_VL)/libverilated.a -lpthread -o $@

.PHONY: model-bench model-params

# block measurements and the loop model at one corner, started by signoff
model-bench: model-locked
	$(PYTHON) bench/model.py

# typical parameter file, from the model bench at tt and 27 C
# signoff sim exits with 1 while a model row is missed, so the target checks the file itself.
model-params: model
	mkdir -p model/params build/model_params
	rm -f model/params/tt.txt
	-MODEL_PARAMS_OUT=$(abspath model/params/tt.txt) signoff sim signoff/txpll.toml model --corner tt \
		--at temp=27 -j 1 --out build/model_params
	@test -s model/params/tt.txt || { echo "model-params: the model bench wrote no model/params/tt.txt" >&2; exit 1; }

.PHONY: layout layout-png

# drawn charge pump, read by signoff/cpump.toml
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/cpump.py

# picture of the drawn pump for the notes
layout-png: layout
	$(PYTHON_EXE) layout/cpump_png.py

.PHONY: spur-crossing

# spur at ff, 125 C and 1.71 V, outside CI
spur-crossing:
	mkdir -p build/spur_crossing
	signoff sim signoff/txpll.toml spur --corner ff_cold --at temp=125 --at vdd=1.71 -j 1 \
		--out build/spur_crossing/run > build/spur_crossing/run.log 2>&1 \
		|| { cat build/spur_crossing/run.log; exit 1; }
	cat build/spur_crossing/run.log

.PHONY: power-bench

# command bench of the supply power in lock, started by signoff
power-bench:
	$(PYTHON) bench/power.py

.PHONY: startup-bench

# start-up from a ramping supply, started by signoff
startup-bench:
	$(PYTHON) bench/startup.py

.PHONY: jitter-bench flow-bench

# random jitter estimate at one corner, started by signoff
jitter-bench: model-locked
	$(PYTHON) bench/jitter.py

# controller through the stock OpenROAD flow, started by signoff
flow-bench:
	$(PYTHON) flow/run.py

.PHONY: plots

# datasheet plots from bench runs made beforehand, outside CI:
# make plots RUNS=DIR RUN="what made them" (DIR holds model_tt, model_ss_hot,
# model_ff_cold, loop_tt and jitter_WORST from signoff sim, see doc/plots/README.md)
JITTER_CORNER ?= ss_hot
plots: model
	@test -n "$(RUNS)" -a -n "$(RUN)" || { echo "plots: give RUNS=DIR and RUN=\"description\"" >&2; exit 2; }
	$(PYTHON) doc/plots/tuning.py $(RUNS)/model_tt $(RUNS)/model_ss_hot $(RUNS)/model_ff_cold --run "$(RUN)"
	TXPLL_COLDSTART_TRACE=$(RUNS)/coldstart_tt.csv $(MODEL_BUILD)/txpll_model coldstart \
		$$(find $(RUNS)/model_tt -name params.txt | head -n 1) 4 > $(RUNS)/coldstart_tt.log
	$(PYTHON) doc/plots/lock.py $(RUNS)/loop_tt --trace $(RUNS)/coldstart_tt.csv --run "$(RUN)"
	$(PYTHON) doc/plots/phase_noise.py $(RUNS)/jitter_$(JITTER_CORNER) --run "$(RUN)"

.PHONY: results-table

# results table of README.md and doc/datasheet.md from a sign-off run, outside CI:
# make results-table RUN_NAME="CI on commit abc1234" [REPORT=build/signoff/txpll]
REPORT ?= build/signoff/txpll
results-table:
	@test -n "$(RUN_NAME)" || { echo "results-table: give RUN_NAME=\"CI on commit ...\"" >&2; exit 2; }
	$(PYTHON) doc/results_table.py --report $(REPORT) --run "$(RUN_NAME)" --write README.md doc/datasheet.md

.PHONY: enable-edge

# first comparison after the pump is enabled, against a pump enabled for many
# cycles, at one corner outside CI (make enable-edge CORNER=ss_hot)
ENABLE_CORNER = $(or $(CORNER),tt)
enable-edge:
	@test -f build/gds/cpump.gds || { echo "enable-edge: no build/gds/cpump.gds, run make layout first" >&2; exit 2; }
	mkdir -p build/enable_edge
	printf 'include = "signoff/txpll.toml"\n\n[[bench]]\nname = "enable_edge"\ncommand = "python3 bench/enable_edge.py"\ncell = ["pfd", "cpump", "cpbias", "lpf", "cgmbias"]\nminutes = 20\n' \
		> build/enable_edge/enable_edge.toml
	signoff sim build/enable_edge/enable_edge.toml enable_edge --corner $(ENABLE_CORNER) -j 1 \
		--out build/enable_edge/$(ENABLE_CORNER) > build/enable_edge/$(ENABLE_CORNER).log 2>&1 \
		|| { cat build/enable_edge/$(ENABLE_CORNER).log; exit 1; }
	cat build/enable_edge/$(ENABLE_CORNER).log
	grep ' = ' build/enable_edge/$(ENABLE_CORNER)/spec/enable_edge/$(ENABLE_CORNER)/command.log
