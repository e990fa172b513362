# adapulse

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := function noise pulse inl undershoot wakeup power startup stability model sequencer flow
CORNER ?= tt

.PHONY: all deps rtl layout extract plot pytest signoff pending sim test dr7 clean

all: rtl

# Install the Python packages
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

# Compile the sequencer for d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sequencer.sv

# Draw the blocks
BLOCKS := core corebias shaper buffer bias
layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/draw.py
	$(LAYOUT_PYTHON) layout/$*.py $@

# Extract the blocks and merge their fingers for simulation
# Move couplings under 1 fF to ground in every block but the core, whose own rows read its
# couplings. The shaper's 2,500 small couplings to the tracks more than doubled a bench's time.
LUMP := --lump 1e-15
extract: $(BLOCKS:%=build/extracted/%_fingers.spice)

build/extracted/%_fingers.spice: build/layout/%.gds layout/fingers.py analog/%.spice
	signoff extract -D $*_extracted= signoff/$*.toml $*
	$(PYTHON) layout/fingers.py analog/$*.spice build/extracted/$*.spice $@ $(LUMP)

build/extracted/core_fingers.spice: LUMP :=

build/extracted/core_fingers.spice: analog/csa.spice analog/fcs.spice
build/extracted/corebias_fingers.spice: analog/csa_bias.spice analog/fcs_bias.spice
build/extracted/shaper_fingers.spice: analog/ota.spice

# Draw the picture of the blocks side by side
plot: layout
	$(LAYOUT_PYTHON) layout/plot.py doc/layout_blocks.png $(BLOCKS:%=build/layout/%.gds)

# Run the measurement tests
pytest: deps
	$(PYTHON) -m pytest -q tests

# Run sign-off on every configuration, all at once, then print each run's output and time
# The channel's run is the longest, so the blocks' runs go at the lowest priority and take the
# cores that it leaves idle, as in its planted-fault runs.
signoff: deps rtl layout extract
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  priority=19; [ $$name = adapulse ] && priority=0; \
	  ( start=$$(date +%s); \
	    nice -n $$priority signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	    echo $$(( $$(date +%s) - start )) > build/logs/$$name.seconds ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	  echo "== $$config took $$(cat build/logs/$$name.seconds) s"; \
	done; exit $$status

# Print the open items
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run every bench at one corner and print its figures
sim: deps rtl layout extract
	@for bench in $(BENCHES); do \
	  signoff sim signoff/adapulse.toml $$bench --corner $(CORNER) | head -n 1; \
	done

# Print operating points at small leakage in both comdir settings
dr7: deps rtl layout extract
	signoff sim signoff/adapulse.toml oppoints --corner $(CORNER)
	@grep -E '^leakage' build/signoff/adapulse.sim.oppoints/spec/oppoints/$(CORNER)/oppoints.log

test: pytest signoff pending

clean:
	rm -rf build

# Recorded runs outside CI
RECORDS := build/records

CROSSING_CORNERS := ss_cold_rclow ff_hot_lowv ff_hot_rchigh ss_cold_highv
CROSSING_BENCHES := inl oppoints pulse buffer_sweep power undershoot
CROSSING_JOBS ?= 2

.PHONY: crossings dr4 dr7-train dr10 dr11 model-records datasheet-plots schematic-records

# Run each block's shortest bench at the four crossings
crossings: deps rtl layout extract
	@mkdir -p $(RECORDS)/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo $$bench $$corner; \
	done; done | xargs -P $(CROSSING_JOBS) -n 2 sh -c '\
	  log=$(RECORDS)/crossings/$$0.$$1.log; \
	  echo "== $$0 at $$1 started"; start=$$(date +%s); \
	  signoff sim crossings/adapulse.toml $$0 --corner $$1 --samples 0 -j 1 \
	    --out $(RECORDS)/crossings/$$0.$$1 > $$log 2>&1; status=$$?; \
	  echo "== $$0 at $$1 exited $$status after $$(( $$(date +%s) - start )) s"; head -n 1 $$log; \
	  exit $$status'

# Run the 100-sample undershoot at the two extreme corners
dr4: deps rtl layout extract
	@mkdir -p $(RECORDS)
	signoff sim signoff/adapulse.toml undershoot --corner ss_cold,ff_hot --samples 100 -j 3 --out $(RECORDS)/dr4
	$(PYTHON) records/samples.py $(RECORDS)/dr4/spec/undershoot ss_cold ff_hot

# Run 50 pulses of the 10 kHz train at +10 pA on the push half
dr7-train: deps rtl
	@mkdir -p $(RECORDS)
	signoff sim records/adapulse.toml train --corner tt --samples 0 -j 1 --out $(RECORDS)/dr7
	@grep -E '^(before|after) ' $(RECORDS)/dr7/spec/train/tt/run.log

# Run the wake-up with Iadj held at codes 1 and 15
dr11: deps rtl
	@mkdir -p $(RECORDS)
	@for code in 1 15; do \
	  signoff sim records/adapulse.toml wakeup_iadj$$code --corner tt --samples 0 -j 1 --out $(RECORDS)/dr11_$$code | head -n 3; \
	  grep -E '^case wakeup' $(RECORDS)/dr11_$$code/spec/wakeup_iadj$$code/tt/command.log; \
	done

# Sweep the buffer input at the slow and cold corner
dr10: deps rtl
	@mkdir -p $(RECORDS)
	signoff sim records/adapulse.toml buffer_sweep --corner ss_cold --samples 0 -j 1 --out $(RECORDS)/dr10
	@grep -E '^input ' $(RECORDS)/dr10/spec/buffer_sweep/ss_cold/run.log

# Run the model's records: ENC against detector capacitance and peaking time, the baseline curve
# and a long pile-up train, beside the noise bench whose ENC slope they are held against
model-records: deps rtl layout extract
	@mkdir -p $(RECORDS)
	signoff sim signoff/adapulse.toml model noise --corner tt --samples 0 -j 2 --out $(RECORDS)/model
	@grep -E '^(slope_e_pf|enc_e) ' $(RECORDS)/model/spec/noise/tt/post.log
	$(PYTHON) -m model record $(RECORDS)/model/spec/model/tt/model_parameters.json

# Redraw the datasheet's plots from fresh runs of the model, noise and wake-up benches
datasheet-plots: deps rtl layout extract
	@mkdir -p $(RECORDS)/datasheet
	@for bench in model noise wakeup; do \
	  signoff sim signoff/adapulse.toml $$bench --corner tt --samples 0 -j 1 --out $(RECORDS)/datasheet/$$bench \
	    > $(RECORDS)/datasheet/$$bench.log 2>&1 & \
	done; wait
	@head -q -n 1 $(RECORDS)/datasheet/model.log $(RECORDS)/datasheet/noise.log $(RECORDS)/datasheet/wakeup.log
	$(PYTHON) -m records.plots $(RECORDS)/datasheet doc

# Run every bench of the channel on the schematics, which the results tables set beside the
# extracted channel's figures
SCHEMATIC_JOBS ?= 4
schematic-records: deps rtl
	@mkdir -p $(RECORDS)
	signoff sim signoff/adapulse.toml function noise inl wakeup wakeup_low power startup pulse undershoot \
	  oppoints model stability sequencer flow --schematic -j $(SCHEMATIC_JOBS) --out $(RECORDS)/schematic
