# =============================================================================
# Makefile    Tests, sign-off and design runs of the sampling-clock PLL
# =============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT      := tt_27c_1v80
FIGURES := doc/figures

.PHONY: test pytest signoff loop loop-whole helper noise ring spur-novcmon isf-check review pending clean \
        gds layout-plot

# -----------------------------------------------------------------------------
# Set-up on first run
# -----------------------------------------------------------------------------
SETUP := build/setup.stamp

TOOLS := $(SIGNOFF) ngspice iverilog vvp yosys magic klayout netgen

$(SETUP): requirements.txt
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# -----------------------------------------------------------------------------
# What CI runs
# -----------------------------------------------------------------------------
test: $(SETUP)
	$(MAKE) pytest
	@status=0; $(MAKE) signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

pytest: $(SETUP)
	$(PYTHON) -m pytest -q

signoff: gds
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Drawn sampler
# -----------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
SAMPLER    := build/gds/sampler.gds

# Magic ends with status 0 even when the script fails, so the GDS is removed
# first and must exist afterwards.
gds:
	@mkdir -p build/gds
	@rm -f $(SAMPLER)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl </dev/null >build/gds/sampler.log 2>&1
	@test -s $(SAMPLER) || { tail -20 build/gds/sampler.log; echo "no $(SAMPLER)" >&2; exit 1; }

layout-plot: gds
	$(PYTHON_EXE) tools/plot_layout.py $(SAMPLER) $(FIGURES)/sampler_layout.png \
	  --title "sampler.gds from make gds, $$(date -u +%Y-%m-%d)"

# -----------------------------------------------------------------------------
# Design runs at the typical corner
# -----------------------------------------------------------------------------
loop: $(SETUP) gds
	$(SIGNOFF) sim signoff/sspll.toml loop --corner $(TT) --samples 0
	$(PYTHON) tools/plot_lock.py build/signoff/sspll.sim.loop/spec/loop/$(TT)/loop/settle.txt \
	  $(FIGURES)/lock_transient.png \
	  --title "Settling run, tt_27c_1v80: behavioural ring and divider"

# The whole transistor loop from the same start, 40 cycles (over 30 CPU-minutes)
loop-whole: $(SETUP) gds
	$(SIGNOFF) sim signoff/sspll.toml loopwhole --corner $(TT) --samples 0
	$(PYTHON) tools/plot_lock.py \
	  build/signoff/sspll.sim.loopwhole/spec/loopwhole/$(TT)/loop/loop.txt \
	  build/loop_whole_$(TT).png

# The helper's release and FLL states from +/-450 ps, at a corner (CORNER=NAME)
helper: $(SETUP) gds
	$(SIGNOFF) sim signoff/sspll.toml helper --corner $(or $(CORNER),$(TT)) --samples 0

noise: $(SETUP) gds
	$(SIGNOFF) sim signoff/sspll.toml model --corner $(TT) --samples 0
	$(PYTHON) tools/plot_phase_noise.py build/signoff/sspll.sim.model/spec/model/$(TT) \
	  $(FIGURES)/phase_noise.png

ring: $(SETUP) gds
	$(SIGNOFF) sim signoff/sspll.toml ring --corner $(TT) --samples 0
	$(PYTHON) tools/plot_tuning.py build/signoff/sspll.sim.ring/spec/ring/$(TT)/tuning.txt \
	  $(FIGURES)/tuning_curves.png

# Reference spur without the window comparators on VCTRL, at the slow corner
spur-novcmon: $(SETUP) gds
	$(SIGNOFF) sim signoff/sspll.toml spurnovcmon --corner ss_125c_1v71 --samples 0

# Seeded white noise on RING against the ring's ISF, N = 20 lock state (about 35 CPU-minutes)
isf-check: $(SETUP) gds
	$(SIGNOFF) sim signoff/sspll.toml isfcheck --corner $(TT) --samples 0

# -----------------------------------------------------------------------------
# Block and review benches, one after another
# -----------------------------------------------------------------------------
REVIEW  := divider divfast pfd deadzone bias vcmon clkbuf bankdrv bankgate
CORNER  ?= $(TT)

review: gds
	@for bench in $(REVIEW); do \
	  $(SIGNOFF) sim signoff/sspll.toml $$bench --corner $(CORNER) --samples 0 \
	    --out build/review/$$bench-$(CORNER) || exit 1; \
	done

clean:
	rm -rf build
