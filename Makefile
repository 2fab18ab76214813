VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/hazel.toml
CORNER ?= tt
RUNS := build/signoff/hazel.sim

.PHONY: test venv unit rtl signoff pending cpu-record corner-table lock plots tuning phase-noise bench loop-behavioural crossings ilfd-sweep clean

# PYTHON
# The benches and tests run in a virtual environment of their own, so nothing is installed into the
# system's Python.
venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy matplotlib

# CHECKS
test: unit rtl signoff pending

unit: venv
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

rtl:
	tests/rtl/run.sh

signoff: venv
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CPU time of every run of the last signoff run, from the runs' own logs
cpu-record: venv
	$(PYTHON) benches/cpu_time.py build/signoff/hazel

# The logic bench's block tables, from the figures of the last signoff run
corner-table: venv
	$(PYTHON) benches/corner_table.py build/signoff/hazel/report.json

# MAIN JOB
# The whole transistor loop at tt, from the codes the start-up searches pick, and its plot.
lock: venv
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py $(RUNS).loop/spec/loop/tt doc/lock_tt.png

# One bench at one corner while designing, e.g. make bench BENCH=vco CORNER=ss
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CALIBRATION SWEEP
# The divide-by-2's start-up search alone, timed as the chip runs it, over 30 fixed-seed mismatch
# samples at tt, ss and ff. Outside CI: about 70 CPU-minutes.
SWEEP := build/signoff/ilfd-sweep
SWEEP_JOBS ?= 3

ilfd-sweep: venv
	ILFD_CALIBRATION=only signoff sim $(CONFIG) ilfd --corner tt,ss,ff --samples 30 -j $(SWEEP_JOBS) --out $(SWEEP)
	$(PYTHON) benches/ilfd_sweep.py $(SWEEP)/spec/ilfd

# PLOTS
tuning: venv
	signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) benches/plot_tuning.py $(RUNS).vco/spec/vco/tt doc/tuning_tt.png

# Estimate from .noise and simulated sensitivities, not a noise transient
phase-noise: venv
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) benches/plot_phase_noise.py $(RUNS).model/spec/model/tt doc/phase_noise_tt.png

plots: tuning lock phase-noise

# CROSSINGS
# Every block's shortest bench once at each crossing, outside CI, in a run folder of its own under
# build/crossings/BENCH/CROSSING. make -j N sets how many run at once, and -k lets the other runs
# go on past a failed one, e.g. make -k crossings -j 2 CROSSING_BENCHES=pfd_reset CROSSINGS=ss_cold
CROSSING_CONFIG := benches/crossings.toml
CROSSINGS ?= ss_cold ff_hot_low ss_low_passives ff_high_passives
CROSSING_BENCHES ?= pfd_reset pump vco supply mmd ilfd trim_top model
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),crossing/$(bench)/$(crossing)))

crossings: $(CROSSING_RUNS)
	$(PYTHON) benches/cpu_time.py build/crossings

crossing/%: venv
	@mkdir -p build/crossings
	signoff sim $(CROSSING_CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) --samples 0 -j 1 \
		--out build/crossings/$* > build/crossings/$(subst /,.,$*).log 2>&1 || (tail -5 build/crossings/$(subst /,.,$*).log; exit 1)
	@tail -1 build/crossings/$(subst /,.,$*).log

# BEHAVIOURAL LOOP
# Transistor detector, pump, filter and bias around a behavioural oscillator and divider.
loop-behavioural: venv
	mkdir -p build/loop_behavioural
	ngspice -b benches/loop_behavioural.sp > build/loop_behavioural/run.log 2>&1
	$(PYTHON) benches/loop_behavioural.py build/loop_behavioural

clean:
	rm -rf build
