PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

PYTHON_KLAYOUT ?= $(PYTHON_EXE)

.PHONY: all loop loop-tt loop-ss loop-ff loop-divide11 test pytest signoff gauge cpu-report gds layout-plots tables behavioural plots tuning lock model-params logic flow lint crossings divider area power supply-sweep phase-error retimer clock-supply clean

all: test

STAMP := build/requirements.stamp

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	mkdir -p build && touch $@

# closed loop on transistors at tt, ss and ff, one folder a corner (make -j3 loop runs them side by side),
# then the lock-transient plot of all three
# signoff sim exits non-zero while any row of the bench is unmet, which must not stop the plot;
# a bench that produced nothing still fails in the plot step
LOOP_CORNERS := tt ss ff
LOOP_RUN ?= make loop at commit $(shell git rev-parse --short HEAD 2>/dev/null), schematic with the extracted pump and cp_bias

loop: $(addprefix loop-,$(LOOP_CORNERS))
	$(PYTHON) tools/plot_lock.py doc/plots/lock_transient.png "$(LOOP_RUN)" \
		$(foreach corner,$(LOOP_CORNERS),build/loop/$(corner)/spec/loop/$(corner):$(corner))

# one run at N = 11 at tt, where the divider's first period after release holds N - 1 edges
loop-divide11: $(STAMP) gds
	signoff sim signoff/hatchring.toml loop --corner tt --at divide=11 --out build/loop/tt_divide11

$(addprefix loop-,$(LOOP_CORNERS)): loop-%: $(STAMP) gds
	signoff sim signoff/hatchring.toml loop --corner $* --out build/loop/$* || echo "signoff sim exited $$?: a row of the loop bench is open, see above"

test: pytest lint signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

# one job a core; SIGNOFF_JOBS=2 runs as on a 2-core machine
SIGNOFF_JOBS ?= $(shell nproc)

signoff: lock gds
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit $$?; \
	done

lock:
	signoff lock

# machine speed from the fixed gauge deck, and the CPU of every bench of the last signoff runs
gauge:
	sh tools/gauge.sh

cpu-report:
	$(PYTHON) tools/cpu_report.py

# drawn blocks, one gdstk script each
GDS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))

gds: $(GDS)

build/gds/%.gds: layout/%.py $(STAMP)
	mkdir -p build/gds
	$(PYTHON) $< $@

# pictures of the drawn blocks, with the interpreter that has the klayout module
layout-plots: gds
	for gds in $(GDS); do \
		$(PYTHON_KLAYOUT) tools/plot_layout.py $$gds doc/plots/layout_$$(basename $$gds .gds).png || exit $$?; \
	done

tables: $(STAMP)
	$(PYTHON) tools/sizing_tables.py

behavioural: $(STAMP)
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp > loop.log
	$(PYTHON) tools/plot_behavioural.py build/behavioural/loop.txt

plots: tuning
	$(PYTHON) tools/plot_tuning.py
	$(PYTHON) tools/temperature_drift.py

# tuning curves and vcal at the corners and crossings, and at the other end of the temperature range
# for each process, outside CI, three simulations at a time. ss_cold is the ss corner at -20 C, so it
# serves as ss's cold end. The runs go on after one fails, and the target fails at the end.
TUNING_JOBS ?= 3
TUNING_RUNS := tt ss ff ss_cold ff_hot_low tt_cold tt_hot ff_hot
TUNING_AT_tt_cold := tt --at temp=-20
TUNING_AT_tt_hot := tt --at temp=85
TUNING_AT_ff_hot := ff --at temp=85

tuning: $(STAMP) gds
	mkdir -p build/tuning
	$(MAKE) -k -j $(TUNING_JOBS) $(TUNING_RUNS:%=tuning-%)

tuning-%:
	$(CROSSING_SIM) crossings/hatchring_crossings.toml tuning --corner $(or $(TUNING_AT_$*),$*) \
		--out build/tuning/$* > build/tuning/$*.log 2>&1 || { echo "tuning at $* failed, see build/tuning/$*.log"; exit 1; }

# model parameters of tt, ss, ff and the two 1.71 V crossings from the model bench's block measurements,
# two model benches at a time
MODEL_PARAMS_JOBS ?= 2
MODEL_PARAMS_RUNS ?= build/model_params

model-params: $(STAMP) gds
	$(PYTHON) tools/write_model_params.py --jobs $(MODEL_PARAMS_JOBS) --runs $(MODEL_PARAMS_RUNS)

# each block's shortest bench once at every crossing, the closed loop and the cycles at both ends of N
# at the 1.71 V crossings, and the calibration run on transistors at ss_cold, one simulation at a time,
# outside CI; each run's CPU time goes beside its folder
CROSSINGS := ss_cold ff_hot_low tt_passives_high tt_passives_low
CROSSING_BENCHES := regulator vco calibration cycles buffer
SUPPLY_CROSSINGS := ss_cold ff_hot_low
CROSSING_SIM := signoff sim -j 1 --samples 0
CROSSING_TIME = /usr/bin/time -f "cpu_s = %U user + %S system, %e s wall" -o build/crossings/$(1).time

crossings: $(STAMP) gds
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			$(call CROSSING_TIME,$${bench}_$$corner) $(CROSSING_SIM) crossings/hatchring_crossings.toml $$bench \
				--corner $$corner --out build/crossings/$${bench}_$$corner || status=1; \
		done; \
		$(call CROSSING_TIME,pump_$$corner) $(CROSSING_SIM) crossings/pump_crossings.toml pump --corner $$corner \
			--out build/crossings/pump_$$corner || status=1; \
	done; \
	for corner in tt $(SUPPLY_CROSSINGS); do \
		for divide in 10 14; do \
			$(call CROSSING_TIME,cycles_$${corner}_divide$$divide) $(CROSSING_SIM) crossings/hatchring_crossings.toml \
				cycles --corner $$corner --at divide=$$divide --out build/crossings/cycles_$${corner}_divide$$divide || status=1; \
		done; \
	done; \
	for corner in $(SUPPLY_CROSSINGS); do \
		$(call CROSSING_TIME,supply_$$corner) $(CROSSING_SIM) crossings/hatchring_crossings.toml supply --corner $$corner \
			--out build/crossings/supply_$$corner || status=1; \
		$(call CROSSING_TIME,loop_$$corner) $(CROSSING_SIM) crossings/hatchring_crossings.toml loop --corner $$corner \
			--out build/crossings/loop_$$corner || status=1; \
	done; \
	$(call CROSSING_TIME,calibration_run_ss_cold) $(CROSSING_SIM) crossings/hatchring_crossings.toml calibration_run \
		--corner ss_cold --out build/crossings/calibration_run_ss_cold || status=1; \
	exit $$status

# the divider's development bench: every modulus against a swept clock at the corners and crossings,
# outside CI, one simulation at a time
DIVIDER_CORNERS := tt ss ff ss_cold ff_hot_low

divider: $(STAMP) gds
	@status=0; \
	for corner in $(DIVIDER_CORNERS); do \
		$(CROSSING_SIM) crossings/hatchring_crossings.toml divider --corner $$corner \
			--out build/divider/$$corner || status=1; \
	done; \
	$(CROSSING_SIM) crossings/hatchring_crossings.toml divider --corner ss_cold --at vdd=1.66 \
		--out build/divider/ss_cold_1v66 || status=1; \
	exit $$status

# area of every block from its devices, with the halo calibrated on the drawn blocks, into doc/area.csv
area:
	$(PYTHON) tools/area_estimate.py

# power of every block near lock at tt on the schematic, outside CI
power:
	signoff sim -j 1 signoff/power/hatchring_power.toml power --corner tt --out build/power

# supply ripple swept over frequency at ss, and the locked loop under the specified ripple, outside CI
supply-sweep: $(STAMP) gds
	@$(PYTHON) tools/supply_sweep.py; status=$$?; \
	$(PYTHON) tools/plot_supply_rejection.py doc/supply_sweep.csv doc/plots/supply_rejection.png || exit $$?; \
	exit $$status

# the retiming flip-flop at the corners and crossings, and the quiet clock supply at the corners, outside CI;
# neither block is in the pll yet
RETIMER_CORNERS := tt ss ff ss_cold ff_hot_low
CLOCK_SUPPLY_CORNERS := tt ss ff

retimer: $(STAMP) gds
	@status=0; for corner in $(RETIMER_CORNERS); do \
		signoff sim -j 1 tools/retimer.toml retimer --corner $$corner --out build/retimer/$$corner || status=1; \
	done; exit $$status

clock-supply: $(STAMP) gds
	@status=0; for corner in $(CLOCK_SUPPLY_CORNERS); do \
		signoff sim -j 1 --samples 0 tools/clock_supply.toml clock_supply --corner $$corner \
			--out build/clock_supply/$$corner || status=1; \
	done; exit $$status

# static phase error split into its causes by charge balance at tt, ss and ff, the pump's mismatch
# in the sample deck's order for each seed of the pump bench, and the closed loop on one such sample
# at ss; outside CI, one simulation at a time, each run's CPU time beside its folder
PHASE_ERROR_CORNERS := tt ss ff
PHASE_ERROR_SIM := signoff sim -j 1 --samples 0 tools/phase_error.toml
PHASE_ERROR_TIME = /usr/bin/time -f "cpu_s = %U user + %S system, %e s wall" -o build/phase_error/$(1).time

phase-error: $(STAMP) gds
	@mkdir -p build/phase_error; status=0; \
	for corner in $(PHASE_ERROR_CORNERS); do \
		$(call PHASE_ERROR_TIME,$$corner) $(PHASE_ERROR_SIM) phase_error_causes --corner $$corner \
			--out build/phase_error/$$corner || status=1; \
	done; \
	$(call PHASE_ERROR_TIME,check_ss) $(PHASE_ERROR_SIM) pump_sample_check --corner ss \
		--out build/phase_error/check_ss || status=1; \
	$(call PHASE_ERROR_TIME,sample_ss) $(PHASE_ERROR_SIM) loop_pump_sample --corner ss \
		--out build/phase_error/sample_ss || status=1; \
	exit $$status

# logic: Icarus reset test and the cocotb cases around the loop model
logic: $(STAMP)
	$(PYTHON) benches/logic.py

# logic through the stock OpenROAD flow into build/flow, with the figures of the flow bench
flow:
	$(PYTHON) benches/flow.py

lint:
	verilator --lint-only -Wall --top-module hatchring_logic rtl/*.sv
	yosys -q -e '.*' -p 'read_slang -Wextra -Wconversion -Werror rtl/*.sv --top hatchring_logic' \
		-p 'hierarchy -check -top hatchring_logic; proc; check -assert' \
		-p 'select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr'

clean:
	rm -rf build
