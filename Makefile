# ============================================================================
# Makefile : build, tests, lane and signoff of abidqs
# ============================================================================

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all tools check test lane signoff plots clean

all: tools

tools:
	$(MAKE) -C tools

# Unit tests of the measurement code and the channel
check: tools
	$(MAKE) -C tools test
	bash tests/test_channel.sh

# Everything that CI runs
test: check signoff

# Lane bench at one corner, on the schematic
lane: tools
	signoff sim signoff/abidqs.toml lane --corner $(CORNER)

signoff: tools
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

plots:
	python3 tools/plots/plot_channel.py

clean:
	rm -rf build
