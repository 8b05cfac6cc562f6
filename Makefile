# menflat

PYTHON ?= python3
CORNER ?= typical
SIGNOFF ?= signoff
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS = vco bank cmldiv fabbuf tspc fabdrv pfd cp lpf ldo bias
NETLISTS = $(CELLS:%=build/netlist/%.spice)
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: all deps netlist extracted plots bench loop unit calibrate test clean review supply-delay ldo-psrr ldo pump-currents crossings logic model trim layout layout-plot datasheet flow budget isf relock

all: netlist

# Python packages that the benches and tests import
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# leaf netlists from xschem
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< >build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; false)
	@test -s $@ || (echo "xschem wrote no netlist for $*"; false)

# the bank drawn in Magic, with EXTBlock added over its resistors
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: build/layout/bank.gds

build/layout/bank.gds: layout/bank.tcl layout/extblock.py
	@mkdir -p build/layout
	$(MAGIC) layout/bank.tcl >build/layout/bank.log 2>&1 || (tail -n 20 build/layout/bank.log; false)
	@grep -q '^bank: bounding box' build/layout/bank.log || (tail -n 20 build/layout/bank.log; echo "Magic wrote no bank layout"; false)
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# picture of the drawn bank for the note
layout-plot: build/layout/bank.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/bank.gds doc/bank_layout.png

# the drawn bank as sign-off simulates it; BANK=schematic runs the hand-run benches on the schematic bank instead
BANK ?= extracted
EXTRACTED = build/extracted/bank.spice
BANK_NETLIST = $(if $(filter extracted,$(BANK)),$(EXTRACTED))
bench loop model isf budget relock trim: export MENFLAT_BANK = $(BANK_NETLIST)

extracted: $(EXTRACTED)

$(EXTRACTED): build/layout/bank.gds build/netlist/bank.spice
	$(SIGNOFF) extract signoff/bank.toml bank
	@test -s $@ || (echo "signoff extract wrote no $@"; false)

# frequency and Kvco per band code
bench: deps netlist $(BANK_NETLIST)
	MENFLAT_CORNER=$(CORNER) $(PYTHON) -m menflat.tuning --out build/run/tuning-$(CORNER) \
	  --plot build/run/tuning-$(CORNER)/tuning_$(CORNER).png

# 40 transistor cycles from near lock, and the settling on the fitted oscillator stand-in with its plot
loop: deps netlist $(BANK_NETLIST)
	MENFLAT_CORNER=$(CORNER) $(PYTHON) -m menflat.loop --form two-run --transistor-cycles 40 \
	  --out build/run/loop-$(CORNER) --plot build/run/loop-$(CORNER)/lock_transient.png

# transistor relock after a reference loss, by hand and outside CI
RELOCK_REFERENCES ?= 156.25e6
RELOCK_SHIFTS ?= 0 0.25 0.5 0.75
relock: deps netlist $(BANK_NETLIST)
	MENFLAT_CORNER=$(CORNER) MENFLAT_WORKERS=1 $(PYTHON) -m menflat.relock $(RELOCK_REFERENCES:%=--reference %) \
	  $(RELOCK_SHIFTS:%=--shift %) --out build/run/relock-$(CORNER)

# logic bench: the RTL around the real-number model in Icarus, and the reset test
logic:
	$(PYTHON) -m menflat.logic --out build/run/logic

# free-running oscillator phase noise from its ISF and device noise, schematic bank, code 11 at tune 0.6 V
isf: deps netlist $(BANK_NETLIST)
	MENFLAT_CORNER=$(CORNER) $(PYTHON) -m menflat.isf --code 11 --tune 0.6 --out build/run/isf-$(CORNER)

# block fits, loop bandwidth, supply jitter and the real-number model at one corner
model: deps netlist $(BANK_NETLIST)
	MENFLAT_CORNER=$(CORNER) $(PYTHON) -m menflat.model --out build/run/model-$(CORNER)

# random-jitter estimate and its phase-noise plot at one corner
budget: deps netlist $(BANK_NETLIST)
	MENFLAT_CORNER=$(CORNER) $(PYTHON) -m menflat.budget --out build/run/budget-$(CORNER) \
	  --plot build/run/budget-$(CORNER)/phase_noise_$(CORNER).png

# the committed plots of tuning, lock and phase noise at typical, from the runs above
plots: bench loop budget
	cp build/run/tuning-$(CORNER)/tuning_$(CORNER).png build/run/loop-$(CORNER)/lock_transient.png \
	  build/run/budget-$(CORNER)/phase_noise_$(CORNER).png doc/

# one trim code per process across temperature, and band hold across temperature, outside CI
trim: deps netlist $(BANK_NETLIST)
	$(PYTHON) -m menflat.fit_trim --out build/run/trim

# design review runs, outside CI: R1, R2 and R5 at typical and slow
REVIEW_CORNERS = typical slow
review: supply-delay ldo-psrr pump-currents

supply-delay: netlist
	for corner in $(REVIEW_CORNERS); do $(PYTHON) -m menflat.run --corner $$corner bench/blocks/divider_supply.spice || exit 1; done

ldo-psrr: netlist
	for corner in $(REVIEW_CORNERS); do $(PYTHON) -m menflat.run --corner $$corner bench/blocks/ldo_psrr.spice || exit 1; done

# regulator copy with the amplifier input apart from the divider tap, for ldo_loop
build/netlist/ldo_open.spice: build/netlist/ldo.spice
	sed -e 's/^\.subckt ldo vdd en vref ibias vreg vss$$/.subckt ldo_open vdd en vref ibias vreg vss fb fbin/' \
	    -e 's/^XMin d1 fb /XMin d1 fbin /' $< >$@
	@grep -q '^\.subckt ldo_open ' $@ && grep -q '^XMin d1 fbin ' $@ || (rm -f $@; echo "ldo_open: no amplifier input found in $<"; false)

# regulator benches at every corner and crossing, outside CI
LDO_BENCHES = ldo_dc ldo_loop ldo_psrr ldo_ripple ldo_start ldo_step ldo_system_psrr ldo_system_start
ldo: netlist build/netlist/ldo_open.spice
	for corner in typical slow fast $(CROSSINGS); do for bench in $(LDO_BENCHES); do \
	  $(PYTHON) -m menflat.run --corner $$corner bench/blocks/$$bench.spice || exit 1; done; done

pump-currents: netlist
	for corner in $(REVIEW_CORNERS); do $(PYTHON) -m menflat.run --corner $$corner bench/blocks/cp_currents.spice || exit 1; done

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS = slow_cold fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES = bias_op ldo_psrr vco_startup vco_tail_start divider_chain pfd_recovery cp_currents lpf_values

crossings: netlist
	@mkdir -p build/run
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  $(PYTHON) -m menflat.run --corner $$corner bench/blocks/$$bench.spice >build/run/crossing-$$bench-$$corner.log 2>&1 \
	    && echo "$$bench at $$corner: ran, log build/run/crossing-$$bench-$$corner.log" \
	    || echo "$$bench at $$corner: FAILED, log build/run/crossing-$$bench-$$corner.log"; \
	done; done

# the oscillator tail's start through its gate filter, and with the filter shorted, at every corner and crossing, outside CI
TAIL_START_CORNERS = typical slow fast $(CROSSINGS)
.PHONY: tail-start

tail-start: netlist
	@mkdir -p build/run
	@for corner in $(TAIL_START_CORNERS); do \
	  $(PYTHON) -m menflat.run --corner $$corner bench/blocks/vco_tail_start.spice >build/run/vco_tail_start-$$corner.log 2>&1 \
	    || { echo "vco_tail_start at $$corner: FAILED, log build/run/vco_tail_start-$$corner.log"; exit 1; }; \
	  echo "vco_tail_start at $$corner: $$(grep -E '^(tail_(final|start_50|start_90|start_99)|bypass_(start_90|start_99|start_999|excess)) =' build/run/vco_tail_start-$$corner.log | tr '\n' ' ')"; \
	done

# pfd start states at every corner and crossing, outside CI
PFD_START_CORNERS = typical slow fast $(CROSSINGS)
.PHONY: pfd-start

pfd-start: netlist
	@mkdir -p build/run
	@for corner in $(PFD_START_CORNERS); do \
	  $(PYTHON) -m menflat.run --corner $$corner bench/blocks/pfd_start.spice >build/run/pfd_start-$$corner.log 2>&1 \
	    || { echo "pfd_start at $$corner: FAILED, log build/run/pfd_start-$$corner.log"; exit 1; }; \
	  grep -q '^start_checked = 40$$' build/run/pfd_start-$$corner.log \
	    || { echo "pfd_start at $$corner: not every window was measured"; exit 1; }; \
	  grep -q '^start_failures = 0$$' build/run/pfd_start-$$corner.log \
	    || { echo "pfd_start at $$corner: a start state missed its steady pulses"; exit 1; }; \
	  echo "pfd_start at $$corner: $$(grep -E '^(start_checked|start_failures|charge_unsettled)' build/run/pfd_start-$$corner.log | tr '\n' ' ')"; \
	done

# datasheet from the run folders of the last whole signoff run
# RUN_COMMIT names the commit of that run (default HEAD) and CI_MINUTES its CI's wall time
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet: netlist
	$(PYTHON) -m menflat.datasheet --run build/signoff --out doc/datasheet.md --commit $(RUN_COMMIT) \
	  $(if $(CI_MINUTES),--ci-minutes $(CI_MINUTES))

# the logic through the stock ORFS flow into build/flow
flow:
	flow/run.sh $(CURDIR)/build/flow

# measurement code
unit: deps
	$(PYTHON) -m pytest -q tests

# machine speed: one frozen tank deck at typical, run alone before sign-off
calibrate: deps netlist
	$(PYTHON) -m menflat.calibrate run --out build/calibration

# unit tests, then every sign-off configuration side by side, menflat first. The benches share one pool of core
# slots (menflat/slots.py), so the simulators never outnumber the cores whatever -j each run is given. The
# planted faults run in copies of the project and reach the same pool through MENFLAT_SLOTS.
# -j counts bench-corners. Every bench-corner starts at once (menflat has 44, with 30 pump samples), and the slots'
# levels decide which simulator runs next: the loop bench first, then the model bench and the flow, then the rest.
JOBS ?= 64
export MENFLAT_SLOTS ?= $(CURDIR)/build/slots
SIGNOFF_FIRST = signoff/menflat.toml
SIGNOFF_RUNS = $(SIGNOFF_FIRST) $(filter-out $(SIGNOFF_FIRST) %.limits.toml,$(CONFIGS))

test: netlist layout unit calibrate
	@rm -rf $(MENFLAT_SLOTS)
	@for config in $(SIGNOFF_RUNS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config -j $(JOBS)"; \
	  $(SIGNOFF) run $$config -j $(JOBS) 2>&1 \
	    | tee build/signoff-$$name.log | sed -u "s/^/[$$name] /" & \
	  sleep 5; \
	done; wait
	$(PYTHON) -m menflat.calibrate report --run build/signoff --calibration build/calibration/calibration.txt
	@status=0; for config in $(SIGNOFF_RUNS); do \
	  name=$$(basename $$config .toml); \
	  echo "$$name: $$(tail -n 1 build/signoff-$$name.log)"; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

clean:
	rm -rf build
