PYTHON ?= python3
CONFIG := signoff/hopra.toml
CORNER ?= tt
BENCH ?= stage

.PHONY: setup tables demo sim test pending results bias-release wake-sweep clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables:
	$(PYTHON) tables/gmid.py

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the stage at tt, and a plot of its output
demo: setup
	signoff sim $(CONFIG) stage --corner tt
	$(PYTHON) docs/plot_stage.py build/signoff/hopra.sim.stage/spec/stage/tt docs/stage_tt.png

# the README's results table, from the values.csv files that signoff sim/run left under build/
LABEL ?= the runs under build/
results:
	$(PYTHON) docs/results.py "$(LABEL)" $$(find build -path '*/spec/values.csv' | sort)

pending:
	@echo "signoff/pending (open items):"
	@grep -v '^[[:space:]]*$$' signoff/pending | sed 's/^/  /'

# every configuration in signoff/, whole
test: setup pending
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

# BIAS RELEASE OVER DEVICE WIDTH
# bias_wake at every corner on copies of hopra_bias with one device at 0.8, 1.0 and
# 1.2 times its width; the copies and runs stay in build/bias_release
RELEASE_CORNERS := tt,ss_hot,ss_cold,ff_hot
bias-release:
	rm -rf build/bias_release
	$(PYTHON) docs/bias_release.py copies > build/bias_release.variants
	git describe --always --dirty > build/bias_release/commit
	for variant in $$(cat build/bias_release.variants); do \
	  signoff sim -j 1 sweeps/bias_release.toml bias_wake -D variant=$$variant \
	    --corner $(RELEASE_CORNERS) --out build/bias_release/runs/$$variant; \
	done
	$(PYTHON) docs/bias_release.py report build/bias_release/runs > docs/bias_release.md

# FULL WAKE SWEEP
# the release offsets of benches/wake_sweep.sp at every corner, one corner a run;
# CI's wake bench keeps only the cliffs that this sweep finds
SWEEP_CORNERS := tt ss_hot ss_cold ff_hot
wake-sweep:
	rm -rf build/wake_sweep
	mkdir -p build/wake_sweep
	git describe --always --dirty > build/wake_sweep/commit
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim -j 1 sweeps/wake_sweep.toml wake --corner $$corner --out build/wake_sweep/$$corner; \
	done
	$(PYTHON) docs/wake_sweep.py build/wake_sweep > docs/wake_sweep.md

clean:
	rm -rf build
