# ============================================================================
# Makefile : build, tests, lane and signoff of abidqs
# ============================================================================

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt
JOBS    ?= 8

.PHONY: all tools model rtl layout check test lane stress exit flow signoff crossed plots clean

PYTHON_EXE ?= python3

all: tools model rtl layout

tools:
	$(MAKE) -C tools

model:
	$(MAKE) -C model

rtl:
	$(MAKE) -C rtl programs

# The drawn dq_rx; $(PYTHON_EXE) must hold the klayout module
layout:
	$(PYTHON_EXE) layout/dq_rx.py build/layout/dq_rx.gds

# Unit tests of the measurement code, the link model, the byte logic and the channel
check: tools model
	$(MAKE) -C tools test
	$(MAKE) -C model test
	$(MAKE) -C rtl lint test
	python3 tests/test_trim.py
	python3 tests/test_flow.py
	python3 tests/test_exit.py
	python3 tests/test_run_deck.py
	bash tests/test_channel.sh

# Everything that CI runs
test: check signoff

# Lane bench at one corner, with the extracted receiver
lane: all
	signoff sim signoff/abidqs.toml lane --corner $(CORNER)

# Lane bench on the stress frame at one corner, outside CI. Its configuration
# has the cells and the layout key of signoff/abidqs.toml, so the extracted
# dq_rx is simulated, and lies outside signoff/ so that CI never runs it.
# Each corner has its own folder, so two corners can run at once.
stress: all
	signoff sim bench/stress.toml stress --corner $(CORNER) --out build/signoff/stress-$(CORNER)

# Idle exit of the DQ path at every crossing of supply (1.71, 1.89 V) and
# temperature (0, 105 C) with tt, ss and ff devices, on the extracted dq_rx,
# outside CI: the hold through rst at every falling and every rising code,
# and the first burst at held codes. Each device corner has its own folder.
exit: all
	@status=0; for corner in tt ss ff; do \
	  signoff sim bench/exit.toml hold_fall hold_rise rx_exit --corner $$corner \
	    --at vdd=1.71,1.89 --at temp=0,105 -j $(JOBS) --out build/signoff/exit-$$corner || status=1; \
	done; exit $$status

# Stock OpenROAD flow of the byte logic with its five figures, outside CI
# until its cell count and CPU time fit the budget
flow:
	python3 bench/flow.py

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Each block's deck at the four crossings of the ranges (dq_rx extracted),
# then the lane at ss_cold and ff_hot, outside CI
crossed: all
	bash bench/crossed.sh 2

plots: layout
	python3 tools/plots/plot_channel.py
	$(PYTHON_EXE) tools/plots/plot_layout.py

clean:
	rm -rf build
