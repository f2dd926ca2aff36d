PYTHON ?= python3
CONFIG := signoff/hopra.toml
DESIGN := sweeps/design.toml
CORNER ?= tt
BENCH ?= stage
LEAVES := core scnet

.PHONY: setup tables layout $(addprefix layout-,$(LEAVES)) layout-png demo sim crossings test pending results bias-release wake-sweep gain-temp datasheet testmode-sweep seq-test model-test testmode-test clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tables:
	$(PYTHON) tables/gmid.py

# one bench at one corner, while designing: every bench of signoff/hopra.toml and the designer decks
sim: layout
	signoff sim $(DESIGN) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings that the sign-off corners miss, recorded in docs/crossings.md
CROSS_ALL := ss_hv_cold ff_lv_hot ff_lv_cold ss_hot_pbcs ss_cold_pbcs ff_hot_pwcs
CROSS_SKEW := sf_cold fs_cold sf_hot fs_hot
CROSS_BENCHES := loop cmloop bias_wake scnet_ron clkgen_phase comp_th comp_run
CROSS_SWITCHES := scnet_ron clkgen_phase comp_th comp_run
comma := ,
space := $(empty) $(empty)
crossings: setup layout
	rm -rf build/crossings
	( signoff sim sweeps/crossings.toml $(CROSS_BENCHES) --corner $(subst $(space),$(comma),$(CROSS_ALL)) -j 6 \
	  --out build/crossings/all || echo "crossings: signoff sim exited non-zero" ) & \
	( signoff sim sweeps/crossings.toml $(CROSS_SWITCHES) --corner $(subst $(space),$(comma),$(CROSS_SKEW)) -j 2 \
	  --out build/crossings/skew || echo "crossings: signoff sim exited non-zero" ) & wait
	$(PYTHON) docs/crossings.py "\`make crossings\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes') ($$(date -u +%F))" \
	  "all:$(subst $(space),$(comma),$(CROSS_BENCHES)):$(subst $(space),$(comma),$(CROSS_ALL))" \
	  "skew:$(subst $(space),$(comma),$(CROSS_SWITCHES)):$(subst $(space),$(comma),$(CROSS_SKEW))"

# the drawn leaves, build/layout/hopra_LEAF.gds, each script in a scratch folder of its own,
# so `make -j layout` builds them side by side; pictures of them in docs/
layout: $(addprefix layout-,$(LEAVES))

$(addprefix layout-,$(LEAVES)): layout-%:
	$(PYTHON) layout/$*.py

layout-png: layout
	for leaf in $(LEAVES); do \
	  klayout -zz -rd gds=build/layout/hopra_$$leaf.gds -rd png=docs/$${leaf}_layout.png \
	    -rd lyp=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/snapshot.py || exit 1; \
	done

# the stage at tt, and a plot of its output
demo: setup layout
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
# every configuration in signoff/, whole. The whole circuit takes most cores; the drawn
# blocks run one after another beside it, each printing its log when it ends.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out signoff/hopra.toml,$(CONFIGS))
WHOLE_JOBS ?= 6
BLOCK_JOBS ?= 2
test: setup pending layout seq-test model-test testmode-test
	mkdir -p build/test
	status=0; \
	signoff run -j $(WHOLE_JOBS) signoff/hopra.toml & whole=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	  log=build/test/$$(basename $$config .toml).log; \
	  signoff run -j $(BLOCK_JOBS) $$config > $$log 2>&1 || status=1; \
	  echo "==== signoff run $$config"; cat $$log; \
	done; \
	wait $$whole || status=1; \
	exit $$status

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
wake-sweep: layout
	rm -rf build/wake_sweep
	mkdir -p build/wake_sweep
	git describe --always --dirty > build/wake_sweep/commit
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim -j 1 sweeps/wake_sweep.toml wake --corner $$corner --out build/wake_sweep/$$corner; \
	done
	$(PYTHON) docs/wake_sweep.py build/wake_sweep > docs/wake_sweep.md

# GAIN AGAINST TEMPERATURE
# the gain bench at tt and ss_hot, each at -20, 27 and 85 C, for the datasheet's curve
gain-temp: layout
	rm -rf build/gain_temp
	signoff sim $(CONFIG) gain --corner tt,ss_hot --at temp=-20,27,85 -j 2 --out build/gain_temp

# DATASHEET
# the figure table and curves of docs/datasheet.md from a whole run (RUN, default the
# last `make test`), the wake sweep's table and the gain-temp runs
RUN ?= build/signoff
datasheet:
	$(PYTHON) docs/datasheet.py "$(LABEL)" $$(find $(RUN) -path '*/spec/values.csv' | sort)
	$(PYTHON) docs/plot_datasheet.py settle $(RUN)/hopra/spec/settle/tt docs/settle_tt.png
	$(PYTHON) docs/plot_datasheet.py offset docs/offset_tt.png $(RUN)/hopra/spec/margin_mm/tt_sample_*
	$(PYTHON) docs/plot_datasheet.py wake docs/wake_sweep.md docs/wake_offset.png
	$(PYTHON) docs/plot_datasheet.py gain docs/gain_temp.png build/gain_temp/spec/values.csv

# TEST-MODE COUNT OVER THE TCLK PHASE
# benches/testmode.sp at tt, one run a TCLK phase over one whole period, with PD_SEQ
# held for CI's 64 cycles and for the product's 256
TESTMODE_PHASES ?= 0 0.5n 1n 1.5n 2n 2.5n 3n 3.5n 4n 4.5n
TESTMODE_PD_CYCLES ?= 64 256
TESTMODE_JOBS ?= 2
testmode-sweep: layout
	rm -rf build/testmode_sweep
	mkdir -p build/testmode_sweep
	git describe --always --dirty > build/testmode_sweep/commit
	signoff sim -j $(TESTMODE_JOBS) $(DESIGN) testmode --corner tt \
	  --at tphase=$(subst $(space),$(comma),$(strip $(TESTMODE_PHASES))) \
	  --at pd_cycles=$(subst $(space),$(comma),$(strip $(TESTMODE_PD_CYCLES))) \
	  --out build/testmode_sweep/runs | tee build/testmode_sweep/signoff.log
	$(PYTHON) docs/testmode_sweep.py build/testmode_sweep > docs/testmode_sweep.md

# known answers and bad input for docs/testmode_sweep.py
testmode-test:
	$(PYTHON) -m unittest tests/test_testmode_sweep.py -v

# SEQUENCER MEASUREMENT CODE
# known answers and bad input for flow/report.py, from tests/cases/flow
seq-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_flow_report.py' -v

clean:
	rm -rf build

# MODEL
# the model bench's extraction code on signals with known answers, and the model's logic rules
model-test:
	$(PYTHON) model/test_extract.py
	mkdir -p build/model_test
	iverilog -g2012 -o build/model_test/check.vvp model/hopra_model_check.sv model/hopra_model.sv
	vvp -n build/model_test/check.vvp
