# Mysdra build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := chop lpf bias tmux tbuf dda mult iamp cmfb

.PHONY: drive check test signoff blocks layout bench-% clean

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS ?= mult iamp cmfb

# the drawn core, build/layout/NAME.gds for each block
layout:
	@echo "== drawing $(BLOCKS)"
	BLOCKS="$(BLOCKS)" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null

# main job, the drive bench at the typical corner
drive:
	signoff sim signoff/mysdra.toml drive --corner tt

# every sign-off configuration and the tests
check: test layout signoff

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

clean:
	rm -rf build spec
