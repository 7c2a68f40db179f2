PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/deltank.toml
TYPICAL := tt_027C_1v80
LOCK_RUN := build/signoff/deltank.sim.loop_lock/spec/loop_lock/$(TYPICAL)

.PHONY: all cosim top lock pytest signoff test lock-corners time-slice sta clean

all: cosim top

# BUILD
cosim: build/cosim/deltank_cosim.vvp

build/cosim/deltank_cosim.vvp: $(wildcard rtl/*.sv) scripts/build_cosim.sh
	bash scripts/build_cosim.sh

top:
	$(PYTHON) scripts/gen_top.py --check || { echo "circuits/deltank.sp is stale: run $(PYTHON) scripts/gen_top.py" >&2; exit 1; }

# MAIN RUN: typical lock from preset codes, compared with the model, with its plot
# The run takes half an hour, so its log is followed as it grows. The plot is written
# whether or not the rows are met, and the run's status is kept.
lock: all
	@rm -rf $(LOCK_RUN); status=0; \
	$(SIGNOFF) sim $(CONFIG) loop_lock --corner $(TYPICAL) > build/lock.log 2>&1 & run=$$!; \
	tail --pid=$$run -n +1 -F $(LOCK_RUN)/command.log 2>/dev/null & follow=$$!; \
	wait $$run || status=$$?; wait $$follow; \
	cat build/lock.log; \
	$(PYTHON) scripts/plot_lock.py $(LOCK_RUN)/loop_cycles.txt doc/lock_transient.png || status=1; \
	exit $$status

# TESTS
pytest: all
	$(PYTHON) -m pytest -q tests

# One run a core: the largest, a loop deck, peaks near 1.8 GB, so eight fit in 24 GB.
signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG) -j 8

test: pytest signoff

# LONGER RUNS, recorded in doc/notes/simulation-time.md
lock-corners: all
	$(SIGNOFF) sim $(CONFIG) loop_lock --corner ss_125C_1v71,ff_n40C_1v89 -j 2

time-slice: all
	bash scripts/time_slice.sh ss_125C_1v71

# Logic timing at ss_100C_1v60 with a 5 % derate, on a yosys netlist
sta:
	bash scripts/sta.sh

clean:
	rm -rf build
