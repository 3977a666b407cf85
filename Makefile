# padpulsering

SHELL := bash
CONFIG := signoff/padpulsering.toml
LOOP_RUN := build/signoff/padpulsering.sim.loop/spec/loop/tt
TUNING_RUN := build/signoff/padpulsering.sim.tuning/spec/tuning/tt
NOISE_RUN := build/signoff/padpulsering.sim.blocks/spec/blocks/tt
# benches that signoff runs at a time in make test
JOBS ?= 4

.PHONY: deps calibrate lock loop-long tuning startup-hazard noise sweeps timing test unit signoff clean

# Python packages that the benches, tests and plots import
deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# CPU yardstick: the fixed calibration deck, whose CPU seconds the CPU report divides by
calibrate:
	python3 scripts/calibrate_cpu.py

# main job: the closed transistor loop at tt, and its plot
lock: deps
	signoff sim $(CONFIG) loop --corner tt
	python3 scripts/plot_lock.py $(LOOP_RUN) doc/plots/lock.png

# closed transistor runs of 1 us (50 reference cycles) at 400 and 650 MHz at tt, one after the other, too long for CI
# signoff sim writes both into the loop's one run folder, so each run's log is copied out before the next. The results
# are recorded whether they pass or not.
LONG_RUNS := build/loop_long
LONG_CYCLES := 50
loop-long: deps
	for n in 8 13; do \
	  folder=$(LONG_RUNS)/n$$n; rm -rf $$folder $(LOOP_RUN); mkdir -p $$folder; \
	  echo "loop bench at tt, N = $$n, $(LONG_CYCLES) transistor cycles"; \
	  env LOOP_N=$$n LOOP_TRANSISTOR_CYCLES=$(LONG_CYCLES) signoff sim $(CONFIG) loop --corner tt 2>&1 \
	    | tee $$folder/signoff.log; echo $${PIPESTATUS[0]} > $$folder/exit_status.txt; \
	  for file in command.log phase_error.txt cpu_time_s.txt; do \
	    test -f $(LOOP_RUN)/$$file && cp $(LOOP_RUN)/$$file $$folder/; \
	  done; \
	done; true
	python3 scripts/record_loop_long.py

# band tuning curves at tt
tuning: deps
	signoff sim $(CONFIG) tuning --corner tt
	python3 scripts/plot_tuning.py $(TUNING_RUN) doc/plots/tuning.png

# start-up at tt also without the idle hold, the hazard that the hold removes
startup-hazard: deps
	STARTUP_WITHOUT_HOLD=1 signoff sim $(CONFIG) startup --corner tt

# noise budget at tt through the blocks bench, and its plot
noise: deps
	signoff sim $(CONFIG) blocks --corner tt
	python3 scripts/plot_phase_noise.py $(NOISE_RUN) doc/plots/phase_noise.png

# trim with mismatch, trim tracking, handover and the loop at 400 and 650 MHz, too long for CI; the results are
# recorded whether they pass or not
sweeps: deps
	@mkdir -p build
	signoff run -j 2 sweeps/padpulsering_sweeps.toml 2>&1 | tee build/sweeps.log; true
	python3 scripts/record_sweeps.py

# controller synthesis and unplaced timing with ideal clocks at ss_100C_1v60 and ff_n40C_1v95, report in
# build/timing_unplaced/report.txt
timing:
	python3 scripts/timing_unplaced.py

# the tests: measurement code, then the whole sign-off and the open items
test: deps unit signoff

unit: deps
	python3 -m pytest -q tests

signoff: deps
	@mkdir -p build
	set -o pipefail; signoff run -j $(JOBS) $(CONFIG) 2>&1 | tee build/signoff.log; status=$$?; \
	echo; echo "Open items, signoff/pending:"; cat signoff/pending; \
	test $$status -eq 0 && tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

clean:
	rm -rf build

# drawn pulse gate: Magic DRC, extraction and netgen LVS, its plot, and its delay ratio to the schematic at each corner
GATE_CORNERS ?= tt ss_hot ff_cold
.PHONY: gate-ratio
gate-ratio: deps
	python3 layout/draw_gate.py
	python3 layout/lvs_gate.py
	python3 layout/plot_gate.py build/layout/rects.txt doc/plots/gate_layout.png
	set -e; for corner in $(GATE_CORNERS); do python3 benches/gate_ratio.py --corner $$corner; done
