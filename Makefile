PYTHON ?= python3
CONFIG := signoff/hopra.toml
CORNER ?= tt
BENCH ?= stage

.PHONY: setup tables demo sim test pending results clean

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

clean:
	rm -rf build
