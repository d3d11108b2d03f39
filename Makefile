# Mysdra build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := chop lpf bias tmux tbuf dda mult iamp cmfb

.PHONY: drive check test signoff blocks crossings layout merged pictures bench-% clean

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

# small pictures of the drawn blocks for the docs
pictures: layout
	$(PYTHON_EXE) layout/picture.py $(BLOCKS)

# main job, the drive bench at the typical corner
drive:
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
bench-%:
	signoff sim signoff/mysdra.toml $* --corner $(CORNER)

# every block bench at the typical corner
blocks:
	@set -e; for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks.toml $$bench --corner $(CORNER); done

# the crossings, once outside CI, each block bench and the driver at each crossing corner
CROSSINGS := ss_cold_passive_low ff_hot_4v5 ff_hot_passive_high
crossings:
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(BLOCK_BENCHES) drive; do \
		echo "== crossing $$bench $$corner"; \
		signoff sim benches/blocks.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
			> build/crossings/$$bench.$$corner.log 2>&1 || echo "crossing $$bench $$corner failed"; \
		tail -n 3 build/crossings/$$bench.$$corner.log; \
	done; done

clean:
	rm -rf build spec
