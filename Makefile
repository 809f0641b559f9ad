# ============================================================================
# Makefile
# Build, simulate and sign off caspian-driver
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

# Each configuration whole, and once more for every other value of its sampler
# variable (the bootstrapped sampler, boot)
RUNS    := $(foreach config,$(CONFIGS),"$(config)" \
             $(if $(shell grep -l '^sampler *=' $(config)),"$(config) -D sampler=boot"))

# The same runs as make targets, signoff-run-CONFIG or signoff-run-CONFIG-VARIANT
RUN_TARGETS := $(foreach config,$(CONFIGS),signoff-run-$(basename $(notdir $(config))) \
                 $(if $(shell grep -l '^sampler *=' $(config)),signoff-run-$(basename $(notdir $(config)))-boot))

# The runs go side by side, each with a little over half the cores, so that one's tail
# fills cores that the other leaves idle: 6 each on 8 cores. On 2 cores each run gets
# one, so that no simulation shares a core and nears signoff's run limit.
CORES   := $(shell nproc)
SHARE   := $(shell echo $$(( ($(CORES) + 1)/2 + $(CORES)/4 )))

empty  :=
space  := $(empty) $(empty)
commas  = $(subst $(space),$(comma),$(strip $(1)))
comma  := ,

.PHONY: all setup logic layout layout-png flow plots chain check test signoff release switch-corners op-corners bootstrap-corners crossings clean

all: chain

include mk/logic.mk

# ----------------------------------------------------------------------------
# Python packages, installed once a clone
# ----------------------------------------------------------------------------
setup: build/.setup

build/.setup: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy scipy pytest
	touch $@

# matplotlib serves the datasheet plots alone
build/.setup-plots: build/.setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir matplotlib
	touch $@

# ----------------------------------------------------------------------------
# Main job: the whole chain at typical, both modes
# ----------------------------------------------------------------------------
chain: setup logic layout
	signoff sim signoff/caspian.toml chain --corner tt --at speed=0,1

# ----------------------------------------------------------------------------
# Layout of the drawn core and its picture
# ----------------------------------------------------------------------------
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

layout: build/layout/caspian_core.gds

build/layout/caspian_core.gds: layout/caspian_core.py
	$(KLAYOUT) layout/caspian_core.py

layout-png: build/layout/caspian_core.gds
	$(KLAYOUT) layout/plot_layout.py

# ----------------------------------------------------------------------------
# Logic through the stock OpenROAD flow, into build/flow
# ----------------------------------------------------------------------------
flow:
	flow/run.sh

# ----------------------------------------------------------------------------
# Datasheet plots from signoff sim runs, into doc/
# ----------------------------------------------------------------------------
plots: build/.setup-plots logic layout
	$(PYTHON) plots/make_plots.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

# Each run's output is printed whole once it ends, and a failed run fails the target
# after the others have ended.
signoff: setup logic layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@cat signoff/pending
	@$(MAKE) --no-print-directory --output-sync=target -j $(words $(RUN_TARGETS)) $(RUN_TARGETS)

signoff-run-%:
	@config=signoff/$(word 1,$(subst -, ,$*)).toml; \
	variant=$(word 2,$(subst -, ,$*)); \
	run="$$config$${variant:+ -D sampler=$$variant}"; \
	started=$$(date +%s); \
	status=0; \
	signoff run -j $(SHARE) $$run || status=$$?; \
	echo "ci: signoff run $$run took $$(( $$(date +%s) - started )) s (exit $$status, -j $(SHARE))"; \
	exit $$status

# The release bars: every open item must be a row recorded as out of reach
release: setup logic layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for run in $(RUNS); do signoff run --release $$run || exit 1; done

# ----------------------------------------------------------------------------
# Sweeps outside CI, results kept under build/sweeps
# ----------------------------------------------------------------------------
switch-corners op-corners: logic
	@mkdir -p build/sweeps
	@for corner in $(CORNERS); do \
	  echo "== $${corner}"; \
	  signoff sim signoff/caspian.toml $(@:-corners=) --corner $$corner || echo "FAILED at $${corner}"; \
	done 2>&1 | tee build/sweeps/$@.txt

# Every corner in one run, two simulations at a time. The summary line shortens
# its list, so each run's THD figures are listed from its post log.
bootstrap-corners: logic
	@mkdir -p build/sweeps
	@{ status=0; for sampler in tg boot; do \
	    signoff sim signoff/caspian.toml -D sampler=$$sampler bootstrap --corner $(call commas,$(CORNERS)) -j 2 \
	      --out build/sweeps/bootstrap_$$sampler || status=1; \
	    grep -H "thd_db\|fund_mv" build/sweeps/bootstrap_$$sampler/spec/bootstrap/*/post.log; \
	    grep -H "mvpp" build/sweeps/bootstrap_$$sampler/spec/bootstrap/*/run.log; \
	  done; exit $$status; } > build/sweeps/$@.txt 2>&1; \
	status=$$?; cat build/sweeps/$@.txt; exit $$status

# The shortest bench of each block at the corners of sweeps/crossings.toml, which
# CI never reads. Every bench runs even after one fails, and the target then fails.
CROSSING_RUNS := "ac --at speed=0,1" "op --at speed=0,1" "switch"

crossings: logic
	@mkdir -p build/sweeps
	@{ status=0; \
	  for run in $(CROSSING_RUNS); do \
	    set -- $$run; echo "== $$1"; \
	    signoff sim sweeps/crossings.toml $$run -j 2 --out build/sweeps/crossings/$$1 \
	      || { echo "FAILED: $$1"; status=1; }; \
	  done; exit $$status; } > build/sweeps/$@.txt 2>&1; \
	status=$$?; cat build/sweeps/$@.txt; exit $$status

clean:
	rm -rf build
