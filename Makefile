# padpulsering

SHELL := bash
CONFIG := signoff/padpulsering.toml
LOOP_RUN := build/signoff/padpulsering.sim.loop/spec/loop/tt
TUNING_RUN := build/signoff/padpulsering.sim.tuning/spec/tuning/tt
NOISE_RUN := build/signoff/padpulsering.sim.noise/spec/noise/tt

.PHONY: lock tuning noise test unit signoff clean

# main job: the closed transistor loop at tt, and its plot
lock:
	signoff sim $(CONFIG) loop --corner tt
	python3 scripts/plot_lock.py $(LOOP_RUN) doc/plots/lock.png

# band tuning curves at tt
tuning:
	signoff sim $(CONFIG) tuning --corner tt
	python3 scripts/plot_tuning.py $(TUNING_RUN) doc/plots/tuning.png

# noise budget at tt, and its plot
noise:
	signoff sim $(CONFIG) noise --corner tt
	python3 scripts/plot_phase_noise.py $(NOISE_RUN) doc/plots/phase_noise.png

# the tests: measurement code, then the whole sign-off and the open items
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log; status=$$?; \
	echo; echo "Open items, signoff/pending:"; cat signoff/pending; \
	test $$status -eq 0 && tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

clean:
	rm -rf build
