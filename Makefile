# ==============================================================================
# Makefile  Rebec benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rebec.toml
CORNER  ?= tt
RUNS    := build/run

.PHONY: all setup flow loop loop-corners loop-range crossings ports ring rail model logic synth behavioural acquire spurs spurs100 ring-noise ring-noise-check block-noise wires2x test unit signoff pending tb clean

all: loop

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice tclsh iverilog vvp yosys openroad klayout $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" || \
	  { echo "missing ASAP7 models under PDK_ROOT"; exit 1; }
	@mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# Main job: the closed loop at one corner, with its plots
# ------------------------------------------------------------------------------

# A row that misses its limit makes signoff exit 1, which must not stop the
# main job; a bench that fails leaves no plot data, so the plot step stops it.
loop: ring
	-$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m rebec.plots transient build/signoff/rebec.sim.loop/spec/loop/$(CORNER) doc/plots/lock_transient.png

ring: setup
	-$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)
	cp build/signoff/rebec.sim.ring/spec/ring/$(CORNER)/ring_tuning.png doc/plots/tuning_curves.png

# The datasheet's lock sequence is the tt run's and its phase noise the
# worst corner's (ss_hot).
model: setup
	-$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) -m rebec.plots sequence build/signoff/rebec.sim.model/spec/model/$(CORNER)/lock/trace_lock_$(CORNER)_312.5.json doc/plots/lock_sequence.png
	cp build/signoff/rebec.sim.model/spec/model/$(CORNER)/phase_noise.png doc/plots/phase_noise.png

acquire: setup
	$(SIGNOFF) sim $(CONFIG) acquire --corner $(CORNER)

# Mismatch run at tt: 20 seeds in the sign-off, 100 outside CI in four runs
# of 25 side by side, whose records are summed at the end. A row that misses
# does not stop either target; a run that leaves fewer records does.
SPURS100 := build/spurs100

spurs: setup
	-$(SIGNOFF) sim $(CONFIG) spurs --corner tt

spurs100: setup
	@rm -rf $(SPURS100) && mkdir -p $(SPURS100)
	for first in 1 26 51 76; do \
	  REBEC_SPUR_FIRST=$$first REBEC_SPUR_SEEDS=25 $(SIGNOFF) sim $(CONFIG) spurs --corner tt \
	    --out $(SPURS100)/part$$first > $(SPURS100)/part$$first.log 2>&1 & \
	done; wait
	cat $(SPURS100)/part*/spec/spurs/tt/seeds.jsonl > $(SPURS100)/seeds.jsonl
	PYTHONPATH=. $(PYTHON) -m rebec.mismatch $(SPURS100)/seeds.jsonl --seeds 100 | tee $(SPURS100)/summary.txt

rail: setup
	$(SIGNOFF) sim $(CONFIG) rail --corner $(CORNER)

# Sequencer: synthesis, reset test and the cocotb cases around the model
logic: setup
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# Sequencer synthesis alone, with its cell statistics
synth: setup
	@mkdir -p $(RUNS)/synth
	cd $(RUNS)/synth && TMPDIR=/tmp yosys -p "read_slang $(addprefix $(CURDIR)/,$(wildcard rtl/*.sv)); synth -top rebec_ctrl; stat"

# Sequencer through the stock OpenROAD flow, with the routed layout's picture
flow: setup
	-$(SIGNOFF) sim $(CONFIG) flow
	$(PYTHON) -m rebec.flow picture build/signoff/rebec.sim.flow/spec/flow/tt/orfs/reports/asap7/rebec_ctrl/base/final_routing.webp.png doc/plots/routed_sequencer.png

# The PFD zero's move under the logic's full load of kit flip-flops, outside
# CI (10 to 15 CPU minutes)
ports: setup
	@mkdir -p $(RUNS)/ports
	SIGNOFF_DIR=$(CURDIR)/$(RUNS)/ports tclsh bench/ports.tcl

# The whole transistor loop at every corner, outside CI (about 30 CPU minutes
# a corner); the sign-off takes the split run at ss_hot and ff_cold, and the
# datasheet records both.
loop-corners: setup
	-REBEC_LOOP_MODE=full $(SIGNOFF) sim $(CONFIG) loop --corner tt,ss_hot,ff_cold

# The loop at both ends of the reference range, outside CI (60 to 90 CPU
# minutes): the whole loop at tt and the split run at ss_hot and ff_cold, each
# into its own folder, three runs at a time. A row that misses does not stop
# the target; a run that leaves no table does, once the summary is written.
LOOP_RANGE    := build/loop-range
RANGE_RATES   := 250e6 333.33e6
RANGE_CORNERS := tt ss_hot ff_cold
RANGE_RUNS    := $(foreach corner,$(RANGE_CORNERS),$(foreach rate,$(RANGE_RATES),$(rate)_$(corner)))

loop-range: setup
	@rm -rf $(LOOP_RANGE) && mkdir -p $(LOOP_RANGE)
	printf '%s\n' $(RANGE_RUNS) | xargs -P 3 -I RUN sh -c \
	  'REBEC_FREF=$${1%%_*} $(SIGNOFF) sim $(CONFIG) loop --corner $${1#*_} --out $(LOOP_RANGE)/$$1 \
	    > $(LOOP_RANGE)/$$1.log 2>&1; echo "signoff exit $$?" >> $(LOOP_RANGE)/$$1.log' sh RUN
	@for rate in $(RANGE_RATES); do \
	  printf '# Loop at a %s Hz reference\n\n' $$rate; \
	  for corner in $(RANGE_CORNERS); do \
	    table=$(LOOP_RANGE)/$${rate}_$$corner/spec/table.md; \
	    printf '## %s\n\n' $$corner; \
	    if [ -f $$table ]; then cat $$table; else echo "No table; see $${rate}_$$corner.log."; fi; \
	    echo; \
	  done; \
	done > $(LOOP_RANGE)/summary.md
	@status=0; for run in $(RANGE_RUNS); do \
	  test -f $(LOOP_RANGE)/$$run/spec/table.md || { echo "no table from $$run"; status=1; }; \
	done; exit $$status

# The whole sign-off with every local net at twice its estimated wire load,
# outside CI, and each row's move from the last 0.15 fF run (make signoff).
# A row that misses at 0.30 fF does not stop the target; the table shows it.
WIRES2X    := build/wires2x
WIRES_BASE ?= build/signoff/rebec/spec/values.csv

wires2x: setup
	@mkdir -p $(WIRES2X)
	-$(SIGNOFF) run $(CONFIG) -D wire=0.30f --out $(WIRES2X)/signoff > $(WIRES2X)/signoff.log 2>&1
	tail -1 $(WIRES2X)/signoff.log
	@test -f $(WIRES_BASE) || { echo "no 0.15 fF run at $(WIRES_BASE): make signoff first"; exit 2; }
	$(PYTHON) -m rebec.wiretable $(CONFIG) $(WIRES_BASE) $(WIRES2X)/signoff/spec/values.csv \
	  | tee $(WIRES2X)/table.md

# The block benches once at the corner crossings, outside CI (about 60 CPU
# minutes, three runs at a time). Each crossing is a sign-off corner with some
# conditions changed by --at, so the locked corners stay as they are. The
# model bench is the only short one that runs every block, ring and rail hold
# the ring's, pulser's and replica rail's rows, and acquire the pump's and the
# park's. A row that misses does not stop the target, and a bench that fails
# leaves its rows unmeasured in the summary. A run that leaves no table stops
# the target once the summary is written.
CROSSINGS        := build/crossings
CROSS_BENCHES    := model ring acquire rail
CROSS_ss_cold    := --corner ss_hot  --at temp=-40
CROSS_ff_hot     := --corner ff_cold --at temp=125 --at vdd=0.665
CROSS_ff_slow_rc := --corner ff_cold --at res_scale=1.2 --at cap_scale=1.2
CROSS_ss_fast_rc := --corner ss_hot  --at res_scale=0.8 --at cap_scale=0.8
CROSS_NAMES      := ss_cold ff_hot ff_slow_rc ss_fast_rc
CROSS_RUNS       := $(foreach bench,$(CROSS_BENCHES),$(foreach crossing,$(CROSS_NAMES),$(bench)_$(crossing)))

crossings: setup
	@rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)
	printf '%s\n' $(foreach bench,$(CROSS_BENCHES),$(foreach crossing,$(CROSS_NAMES), \
	  "$(bench) $(crossing) $(CROSS_$(crossing))")) | \
	xargs -P 3 -L 1 sh -c 'bench=$$0 crossing=$$1 out=$(CROSSINGS)/$$0_$$1; shift; \
	  /usr/bin/time -f "CPU %U s user, %S s system" -o $$out.cpu \
	    $(SIGNOFF) sim -j 1 $(CONFIG) $$bench "$$@" --out $$out > $$out.log 2>&1; \
	  echo "$$bench at $$crossing: signoff sim exit $$?" | tee $$out.exit'
	@{ printf '# Corner crossings\n\n'; \
	  for run in $(CROSS_RUNS); do \
	    printf '## %s\n\n' $$run; \
	    if [ -f $(CROSSINGS)/$$run/spec/table.md ]; then cat $(CROSSINGS)/$$run/spec/table.md; \
	    else echo "The run left no table."; fi; \
	    printf '\n%s. %s\n\n```\n' "$$(cat $(CROSSINGS)/$$run.exit)" "$$(tail -n 1 $(CROSSINGS)/$$run.cpu)"; \
	    cat $(CROSSINGS)/$$run.log; printf '```\n\n'; \
	  done; } > $(CROSSINGS)/summary.md
	@echo "summary in $(CROSSINGS)/summary.md"
	@for run in $(CROSS_RUNS); do \
	  test -f $(CROSSINGS)/$$run/spec/table.md || { echo "no table from $$run"; exit 1; }; done

# Block noise at one corner, outside CI: the free-running ring's at the
# 2.5 GHz operating point (about 2 CPU minutes beside the preset search), and
# the pump's and the reference and output edges' (about 1.2). The model bench
# runs both.
CORNER_tt      := REBEC_PROCESS=tt REBEC_VDD=0.700 REBEC_TEMP=25  REBEC_RES_SCALE=1.0 REBEC_CAP_SCALE=1.0
CORNER_ss_hot  := REBEC_PROCESS=ss REBEC_VDD=0.665 REBEC_TEMP=125 REBEC_RES_SCALE=1.2 REBEC_CAP_SCALE=1.2
CORNER_ff_cold := REBEC_PROCESS=ff REBEC_VDD=0.735 REBEC_TEMP=-40 REBEC_RES_SCALE=0.8 REBEC_CAP_SCALE=0.8
NOISE_DIR      ?= $(RUNS)/ring-noise/$(CORNER)
BLOCK_NOISE_DIR ?= $(RUNS)/block-noise/$(CORNER)

ring-noise: setup
	@test -n "$(CORNER_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 2; }
	@mkdir -p $(NOISE_DIR)
	$(CORNER_$(CORNER)) SIGNOFF_DIR=$(abspath $(NOISE_DIR)) tclsh bench/noiserun.tcl

# The kick charge's linearity and stage 0's stack midpoints and band plates,
# device by device, after ring-noise at the same corner (about 4 CPU minutes)
ring-noise-check: setup
	@test -n "$(CORNER_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 2; }
	@mkdir -p $(NOISE_DIR)-check
	$(CORNER_$(CORNER)) SIGNOFF_DIR=$(abspath $(NOISE_DIR))-check tclsh bench/noisecheck.tcl \
	  $(abspath $(NOISE_DIR))/ring_noise.json

block-noise: setup
	@test -n "$(CORNER_$(CORNER))" || { echo "unknown corner $(CORNER)"; exit 2; }
	@mkdir -p $(BLOCK_NOISE_DIR)
	$(CORNER_$(CORNER)) SIGNOFF_DIR=$(abspath $(BLOCK_NOISE_DIR)) tclsh bench/blocknoise.tcl

# The same loop on the behavioural bench models, as it was first closed
behavioural: setup
	@mkdir -p $(RUNS)/behavioural
	@printf 'set num_threads=1\n' > $(RUNS)/behavioural/.spiceinit
	cd $(RUNS)/behavioural && ngspice -b $(CURDIR)/bench/loop_behavioural.sp | tee behavioural.log
	@! grep -Eiq 'timestep too small|aborted|^error' $(RUNS)/behavioural/behavioural.log

# ------------------------------------------------------------------------------
# Block testbenches (make tb NAME=cp)
# ------------------------------------------------------------------------------

tb: setup
	@test -n "$(NAME)" || { echo "usage: make tb NAME=block"; exit 2; }
	@mkdir -p $(RUNS)/tb_$(NAME)
	@printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s\n' \
	  "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > $(RUNS)/tb_$(NAME)/.spiceinit
	@echo 'source bench/sim.tcl; sim::kitcell DFFHQNx1_ASAP7_75t_R $(RUNS)/tb_$(NAME)' | tclsh
	cd $(RUNS)/tb_$(NAME) && ngspice -b $(CURDIR)/bench/tb_$(NAME).sp | tee tb.log
	@! grep -Eiq 'timestep too small|aborted|^error' $(RUNS)/tb_$(NAME)/tb.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit signoff pending

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
