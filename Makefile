# ------------------------------------------------------------------------------
# Makefile    saplock builds, benches and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= typical
RATIO   ?= 18
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_SOURCES  := rtl/track.sv rtl/registers.sv rtl/lock_detect.sv rtl/sequencer.sv rtl/saplock_logic.sv rtl/saplock_cosim.sv
RTL_BENCH    := tests/rtl/track_tb.sv tests/rtl/lock_logic.sv
RTL_BUILD    := build/rtl

.PHONY: test unit signoff pending cost lock lock-seed settle blocks mismatch hops sense sense-decisions logic rtl-sim rtl-reset rtl-synth flow clean

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending: open rows and parts ----"
	@cat signoff/pending

signoff: pending
	@for config in $(CONFIGS); do \
	    echo "---- signoff run $$config ----"; \
	    signoff run $$config || { $(MAKE) --no-print-directory cost; exit 1; }; \
	done
	@$(MAKE) --no-print-directory cost

# CPU and wall seconds that each bench printed at each corner, in the sign-off run and in the reruns of its
# planted faults, and their sum
cost:
	@echo "---- bench cost (seconds) ----"
	@total=0; for log in build/signoff/*/spec/*/*/command.log build/signoff/*/faults/*/run/spec/*/*/command.log; do \
	    [ -f "$$log" ] || continue; \
	    bench=$$(basename $$(dirname $$(dirname $$log))); corner=$$(basename $$(dirname $$log)); \
	    case $$log in */faults/*) fault=$$(echo $$log | sed 's|.*/faults/\([^/]*\)/.*|\1|'); bench="$$bench ($$fault)";; esac; \
	    cpu=$$(sed -n 's/^cpu_s = //p' $$log | tail -1); wall=$$(sed -n 's/^wall_s = //p' $$log | tail -1); \
	    printf '%-24s %-8s cpu %8s  wall %8s\n' "$$bench" $$corner "$${cpu:-none}" "$${wall:-none}"; \
	    total=$$(awk -v a=$$total -v b="$${cpu:-0}" 'BEGIN { print a + b }'); \
	done; \
	awk -v t=$$total 'BEGIN { printf "benches in all: %.0f CPU seconds, %.1f CPU minutes\n", t, t / 60 }'

# ------------------------------------------------------------------------------
# Benches outside sign-off
# ------------------------------------------------------------------------------

lock:
	$(PYTHON) -m saplock lock --corner $(CORNER) --ratio $(RATIO)

blocks:
	$(PYTHON) -m saplock blocks --corner $(CORNER)

# The pulser bench at one corner, and its pulse width at the sign-off corners, with every wire doubled and at the
# crossings, against the window
PULSER = $(PYTHON) -c 'import sys; from saplock import timing; timing.pulser_main(sys.argv)'
.PHONY: pulser pulse-widths
pulser:
	$(PULSER) --corner $(CORNER) --folder build/runs/pulser

pulse-widths:
	$(PULSER) --folder build/runs/pulse_widths

mismatch:
	$(PYTHON) -m saplock mismatch --corner typical

# The locked loop through a -1 mV and a -3 mV step of its supply, about two hours of one core each, side by side,
# and the results page and plot under doc/ from them. MODEL is the lock bench's model at typical.
MODEL ?= build/signoff/saplock/spec/lock/typical/model_typical.json
.PHONY: supply-step
supply-step:
	$(PYTHON) -m saplock supply-step --corner typical --folder build/runs/supply --model $(MODEL) --page

# The divider alone at one corner: counts at every ratio at N x 250 MHz, 4.5 GHz and the fastest band (5.2 GHz at
# slow, 6 GHz at fast), the decode's slack, and at slow the count across a clock pause
.PHONY: divider
divider:
	$(PYTHON) -m saplock.timing $(CORNER) --divider --folder build/runs/divider_$(CORNER)

# The correction sensor's injection sweep at one corner, a sign-off corner or any corner of bench/corners.toml;
# it fails when lead settles later than its limit after a pulse
sense:
	mkdir -p build
	bash -o pipefail -c '$(PYTHON) -m saplock.sense $(CORNER) --folder build/runs/sense_$(CORNER) | tee build/sense_$(CORNER).log'

# The sensor bench at N = 12 and 18 at the twelve corners of the pulse-width window, judged on the decision time
sense-decisions:
	$(PYTHON) -m saplock.sense decisions --folder build/runs/sense_decisions

# Every band hop at one corner, 14 learning hops from the reset tables and then 254 hops at two codes each in 16
# chains, each judged with the code that the neighbouring hop of its table entry needed, and the page doc/hops.rst
# from the records of the corners run. The limit is half the smaller-side hold range that the blocks bench
# measured at the corner.
HOP_LIMIT_typical := 0.0445
HOP_LIMIT_slow    := 0.0489
HOP_LIMIT_fast    := 0.0382
hops:
	mkdir -p build
	bash -o pipefail -c '$(PYTHON) -m saplock hops --corner $(CORNER) --limit $(HOP_LIMIT_$(CORNER)) --page doc/hops.rst --folder build/runs/hops_$(CORNER) | tee build/hops_$(CORNER).log'

# The lock bench on the cells of one mismatch seed, the worst by default
SEED ?= m01
lock-seed:
	$(PYTHON) -m saplock lock --corner typical --seed $(SEED) --folder build/runs/lock_$(SEED) | tee build/lock_$(SEED).log

# The lock bench's step on transistors against the model, steps of +20, -20, +40 and -40 ps at ratios 18 and 12 at
# typical, eight transistor runs, JOBS of them at a time
JOBS ?= 1
.PHONY: agreement
agreement:
	mkdir -p build
	bash -o pipefail -c '$(PYTHON) -m saplock.lock agreement --corner typical --folder build/runs/agreement --jobs $(JOBS) | tee build/agreement.log'

# The settling run alone, the logic around the model at a committed fit, from kept codes BAND and PRESET
BAND   ?= 22
PRESET ?= 237
settle:
	$(PYTHON) -m saplock.settle --parameters tests/cases/model_$(CORNER).json --band $(BAND) --preset $(PRESET) --folder build/runs/settle_$(CORNER)

# The random jitter at slow with the ring measured at N = 12 and 18, and with every device's flicker raised 10 and
# 100 times. The beta of each ratio and the dither are given, as the blocks bench at slow printed them.
BETA   ?= 18=0.33,15=0.33,12=0.33
DITHER ?= 0.66
.PHONY: jitter-flicker
jitter-flicker:
	mkdir -p build
	$(PYTHON) -m saplock.jitter run --corner slow --beta $(BETA) --dither-ps $(DITHER) --measured 12 18 \
	    --flicker 10,100 --folder build/runs/jitter_flicker > build/jitter_flicker.log 2>&1; \
	    status=$$?; cat build/jitter_flicker.log; exit $$status

# The campaigns outside sign-off: blocks, lock and mismatch with every wire capacitor doubled, and blocks and lock at
# the crossings of the specification's ranges. Each starts all its runs at once, the simulator slots share out the
# cores, and its page is then written from the logs, after a failed run too. The reports alone rewrite the pages
# from the logs that are there. LABEL names the sign-off run in SIGNOFF_SPEC whose figures the margins page takes at
# wire_scale 1 (for example LABEL="sign-off run of 425c9ae").
SIGNOFF_SPEC   ?= build/signoff/saplock/spec
LABEL          ?=
MARGINS_PAGE   := $(PYTHON) -m saplock.reports margins --signoff $(SIGNOFF_SPEC) $(if $(LABEL),--label "$(LABEL)")
CROSSINGS_PAGE := $(PYTHON) -m saplock.reports crossings
.PHONY: margins crossings margins-report crossings-report

# The page is written without a nested make, which make -n would run.
margins:
	$(PYTHON) -m saplock.campaign margins; status=$$?; $(MARGINS_PAGE) || exit 1; exit $$status

crossings:
	$(PYTHON) -m saplock.campaign crossings; status=$$?; $(CROSSINGS_PAGE) || exit 1; exit $$status

margins-report:
	$(MARGINS_PAGE)

crossings-report:
	$(CROSSINGS_PAGE)

# The largest series resistance from a ring node to its banks that keeps range_low and range_high at typical, slow
# and fast, on the tuning bench with bench/ring_feed.sp as the ring, then the largest from each stage to the next
# with that feed (bench/ring_link.sp), and beta at N = 18 without resistance and at the feed limit (about 80 tuning
# runs and 12 injection runs, two at a time). doc/bank_feed.rst records a run.
.PHONY: bank-feed
bank-feed:
	mkdir -p build
	bash -o pipefail -c '$(PYTHON) -m saplock.bankfeed --folder build/runs/bank_feed | tee build/bank_feed.log'

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

# The integrator's own bench, then the directed bench of the whole logic in each configuration
rtl-sim: $(RTL_SOURCES) $(RTL_BENCH)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s track_tb -o $(RTL_BUILD)/track_tb.vvp tests/rtl/track_tb.sv rtl/track.sv tests/rtl/lock_logic.sv
	vvp -n $(RTL_BUILD)/track_tb.vvp | tee $(RTL_BUILD)/track_tb.log
	grep -q '^track_tb: PASS' $(RTL_BUILD)/track_tb.log
	for config in product gear_whole gap kept_arm4 kept_arm0; do \
	    $(PYTHON) -m saplock.rtl bench --config $$config --folder $(RTL_BUILD)/bench || exit 1; \
	done

rtl-reset: $(RTL_SOURCES)
	$(PYTHON) -m saplock.rtl reset --folder $(RTL_BUILD)/reset

# A latch or a logic loop in the netlist fails the target
rtl-synth: $(RTL_SOURCES)
	$(PYTHON) -m saplock.rtl synth --folder $(RTL_BUILD)/synth

# The reset test and the self-checking cases around the model at typical
logic:
	$(PYTHON) -m saplock logic --folder build/runs/logic

# The logic through the stock OpenROAD flow in build/flow, its violations and slacks, and the picture of the routed
# logic for the datasheet
flow:
	$(PYTHON) flow/run.py --folder build/flow --picture doc/img/logic_layout.png

clean:
	rm -rf build
