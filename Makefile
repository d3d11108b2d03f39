# Mysdra build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := chop lpf bias tmux tbuf dda mult iamp cmfb servo guard

.PHONY: drive check test signoff blocks crossings layout merged pictures bench-% clean \
	parameters sweep-frequency sweep-load sigma zout-split zout-closed

# make alone runs the drive bench
.DEFAULT_GOAL := drive

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS ?= mult iamp cmfb

# the drawn core, build/layout/NAME.gds for each block
layout:
	@echo "== drawing $(BLOCKS)"
	@mkdir -p build/layout
	@for block in $(BLOCKS); do rm -f build/layout/$$block.gds build/layout/$$block.mag; done
	@BLOCKS="$(BLOCKS)" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null \
		> build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; exit 1; }
	@grep '^layout:' build/layout/magic.log
	@for block in $(BLOCKS); do \
		grep -q "^layout: wrote .*/$$block.gds" build/layout/magic.log || { echo "layout: $$block was not written, see build/layout/magic.log"; exit 1; }; \
	done

# extraction with parallel units merged, which the driver's benches simulate
merged: layout
	@mkdir -p build/merged
	@set -e; for block in $(BLOCKS); do \
		echo "== extracting $$block"; \
		signoff extract signoff/$$block.toml $$block; \
		$(PYTHON) -m mysdra.merge build/extracted/$$block.spice build/merged/$$block.spice; \
	done
	@touch $(MERGED)

# The driver's benches read the merged core, so every target that simulates
# signoff/mysdra.toml first brings it up to date, on a fresh clone too.
MERGED := build/merged/done
$(MERGED): layout/core.tcl mysdra/merge.py $(foreach block,$(BLOCKS),circuits/$(block).spice signoff/$(block).toml)
	@$(MAKE) --no-print-directory merged

# small pictures of the drawn blocks for the docs
pictures: layout
	$(PYTHON_EXE) layout/picture.py $(BLOCKS)

# main job, the drive bench at the typical corner
drive: $(MERGED)
	signoff sim signoff/mysdra.toml drive --corner tt

# every sign-off configuration and the tests
check: test merged signoff

test:
	@echo "== measurement tests"
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

# one bench at one corner, for example make bench-phase CORNER=ss_cold
CORNER ?= tt
bench-%: $(MERGED)
	signoff sim signoff/mysdra.toml $* --corner $(CORNER)

# every block bench at the typical corner
blocks: $(MERGED)
	@set -e; for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks.toml $$bench --corner $(CORNER); done

# the crossings, once outside CI, each block bench and the stability bench at the lock's
# corners and at each crossing, the driver at each crossing, then the table of doc/crossings.md
CROSSINGS := ss_cold_passive_low ff_hot_4v5 ff_hot_passive_high ff_cold_5v5 ss_cold_5v5
CROSSING_JOBS ?= 6
crossings: $(MERGED)
	@mkdir -p build/crossings
	@for corner in tt ss_cold ff_hot $(CROSSINGS); do for bench in $(BLOCK_BENCHES) stability drive; do \
		case "$$bench.$$corner" in drive.tt|drive.ss_cold|drive.ff_hot) continue;; esac; \
		echo "$$bench $$corner"; \
	done; done | xargs -P $(CROSSING_JOBS) -n 2 sh -c 'echo "== crossing $$0 $$1"; \
		signoff sim benches/blocks.toml $$0 --corner $$1 --out build/crossings/$$0.$$1 \
			> build/crossings/$$0.$$1.log 2>&1 || echo "crossing $$0 $$1 failed"; \
		tail -n 3 build/crossings/$$0.$$1.log'
	$(PYTHON) -m mysdra.crossings build/crossings

# output admittance split at 1 MHz on the drawn core, outside CI
zout-split: $(MERGED)
	signoff sim benches/analysis.toml zout_split --corner ss_cold --out build/zout_split

# closed-loop output impedance at 1 and 4 MHz from two loads, outside CI, about 26 CPU-minutes
zout-closed: $(MERGED)
	signoff sim benches/analysis.toml zout_closed --corner $(CORNER) --out build/zout_closed

# the model's long sweeps and sigma run, outside CI
MODEL_CORNERS := tt ss_cold ff_hot
SIGMA_SAMPLES := 16
SIGMA_JOBS := 2
MODEL_SOURCES := $(wildcard circuits/*.spice benches/model/*.sp) benches/phase.sp benches/smallsig.sp \
	benches/operating.spice benches/stimulus.spice mysdra/model/bench.py mysdra/model/extract.py \
	mysdra/model/parameters.py
model_parameters = build/model/$(1)/spec/model/$(1)/parameters.json

# the model's nominal parameters and its delay against the driver, one run a corner
parameters: $(foreach corner,$(MODEL_CORNERS),$(call model_parameters,$(corner)))

build/model/%/parameters.json: $(MODEL_SOURCES) $(MERGED)
	@corner=$(firstword $(subst /, ,$*)); mkdir -p build/model; \
	echo "== model parameters at $$corner"; \
	rm -f $(dir $@)complete; \
	{ signoff sim signoff/mysdra.toml model --corner $$corner --out build/model/$$corner 2>&1; \
		echo $$? > build/model/$$corner.status; } | tee build/model/$$corner.log; \
	if [ ! -f $(dir $@)complete ]; then \
		echo "parameters: the model run at $$corner failed, see build/model/$$corner.log"; rm -f $@; exit 1; fi; \
	if [ "$$(cat build/model/$$corner.status)" != 0 ]; then \
		echo "parameters: the model run at $$corner ended, but a row missed, see build/model/$$corner.log"; fi; \
	test -s $@ || { echo "parameters: the model run at $$corner wrote no $@"; exit 1; }

# model sweep from 100 kHz to 5 MHz, doc/sweep_frequency.md
sweep-frequency: parameters
	$(PYTHON) -m mysdra.model.sweep frequency --folder build

# model sweep from 100 ohm to 1 kohm, doc/sweep_load.md
sweep-load: parameters
	$(PYTHON) -m mysdra.model.sweep load --folder build

# sampled model parameters at each corner, then doc/sigma.md
sigma: parameters
	@mkdir -p build/sigma; status=0; for corner in $(MODEL_CORNERS); do \
		echo "== sampled model parameters at $$corner"; \
		{ signoff sim benches/blocks.toml model_blocks --corner $$corner --samples $(SIGMA_SAMPLES) -j $(SIGMA_JOBS) \
			--out build/sigma/$$corner 2>&1; echo $$? > build/sigma/$$corner.status; } | tee build/sigma/$$corner.log; \
		[ "$$(cat build/sigma/$$corner.status)" = 0 ] || { echo "sigma: the sampled run at $$corner failed, see build/sigma/$$corner.log"; status=1; }; \
	done; \
	$(PYTHON) -m mysdra.model.sweep sigma --folder build --samples $(SIGMA_SAMPLES) --jobs $(SIGMA_JOBS) && exit $$status

clean:
	rm -rf build spec
