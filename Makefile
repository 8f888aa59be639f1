# LICA build: netlists from the schematics, the Python environment, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
VENV := build/venv
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lica_input_stage lica_output_stage lica_bias lica_bypass
NETLISTS := $(LEAVES:%=build/xschem/%.spice) $(LEAVES:%=build/xschem/lvs/%.spice)
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNERS := typ slow slow_hot fast fast_cold

.PHONY: all netlists venv layout extracted model model-cards rules antenna test signoff check crossings iip3 envelope touchstone supply-corners p1db-corners datasheet stress clean

all: netlists venv layout extracted model

netlists: $(NETLISTS)

# xschem exits with no netlist where HOME has no .xschem folder, so it gets one of its own
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC)

# with wire loads, for the rows that stay on the schematic
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

# bare, for LVS: the cparasitic wire loads carry lvs_ignore
build/xschem/lvs/%.spice: xschem/%.sch
	@mkdir -p build/xschem/lvs build/home/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' -o $(CURDIR)/build/xschem/lvs -N $*.spice $<
	@test -s $@
	@! grep -q cparasitic $@

# the drawn core, from its Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python

layout: build/gds/lica_core.gds

build/gds/lica_core.gds: layout/lica_core.tcl
	@mkdir -p build/gds
	PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/lica_core.tcl > build/gds/lica_core.log 2>&1 || { tail -20 build/gds/lica_core.log; exit 1; }
	@test -s $@

# Every simulation of signoff/lica.toml reads the core from here (its extracted key): Magic's
# extraction as signoff extract writes it, with each device's identical fingers folded into
# one instance with m, the same circuit at a sixth of the transient time (lica/fold.py)
extracted: build/extracted/lica_core_folded.spice

build/extracted/lica_core_folded.spice: build/gds/lica_core.gds $(LEAVES:%=build/xschem/lvs/%.spice) spice/lica_core.spice signoff/lica_core.toml lica/fold.py lica/stress.py $(VENV)/.done
	signoff extract signoff/lica_core.toml lica_core
	$(VENV)/bin/python -m lica.fold build/extracted/lica_core.spice $@

# LU.b and the wide-metal spacing rules, measured on the GDS
rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/lica_core.gds lica_core

# signoff checks no antennas, so the kit's KLayout antenna deck runs here on one thread;
# its runner exits non-zero on any violation and on a run that leaves no report
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
antenna: layout
	@rm -rf build/antenna
	$(PYTHON_EXE) $(ANTENNA_DECK) --path build/gds/lica_core.gds --topcell lica_core --antenna_only --mp 1 --density_thr 1 --run_dir build/antenna > build/antenna.log 2>&1 || { tail -20 build/antenna.log; exit 1; }
	@grep -q 'No DRC violations detected' build/antenna.log || { echo "antenna: no clean verdict in build/antenna.log" >&2; exit 1; }
	@echo "antenna: no violation on lica_core"

# the Verilog-A model, loaded by every simulation of signoff/lica.toml
model: build/model/lica.osdi

build/model/lica.osdi: model/lica.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# each corner's card from the last whole run, for simulations of one's own
model-cards: model
	@for corner in $(CORNERS); do \
	  card=build/signoff/lica/spec/model/$$corner/lica_$$corner.mod; \
	  test -s $$card || { echo "model-cards: $$card is missing; run make signoff first" >&2; exit 1; }; \
	  cp $$card build/model/; \
	done
	@ls build/model/*.mod

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	@touch $@

test: venv netlists
	$(VENV)/bin/python -m pytest -q tests

signoff: venv netlists layout extracted model
	for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

# The stress bench runs beside signoff run, whose long transients leave cores idle near its
# end; both read what 'all' built, so neither builds while the other reads.
check: all test rules antenna
	$(MAKE) -j 2 signoff stress

# Run by hand, never in CI: two-tone IIP3 of the model across the band at every corner,
# from a fresh run of the model bench, with schematic checks at typical (doc/iip3.rst)
iip3: venv netlists layout extracted model
	$(VENV)/bin/python benches/iip3.py

# Run by hand after a whole run, never in CI: the model's wake-up envelope and mode changes
# against the transistors' at every corner, into doc/model.rst
envelope: venv
	$(VENV)/bin/python benches/envelope.py

# Run by hand, never in CI: the corners that the locked ones leave out
crossings: venv netlists extracted
	$(VENV)/bin/python benches/crossings.py

# Touchstone files of the last whole run, one for each locked corner; mismatch samples are left out
touchstone:
	@for corner in $(CORNERS); do \
	  test -s build/signoff/lica/spec/sparam/$$corner/sparam.s2p || \
	    { echo "touchstone: build/signoff/lica/spec/sparam/$$corner/sparam.s2p is missing; run signoff run signoff/lica.toml" >&2; exit 1; }; \
	done
	@rm -rf build/touchstone && mkdir -p build/touchstone
	for corner in $(CORNERS); do cp build/signoff/lica/spec/sparam/$$corner/sparam.s2p build/touchstone/lica_$$corner.s2p || exit 1; done

# The whole run judges supply power at typ and power-down at fast only, so the
# datasheet takes both, and the IREF pin, from this run at every corner. signoff
# sim exits 1 here because it holds power to its typ limit at every corner, so
# its status is ignored, and the datasheet fails on any figure that is missing. The row
# power_mismatch would run its 30 samples at every corner here, so samples are left out;
# the whole run holds them at typ.
supply-corners: venv netlists layout extracted
	-signoff sim signoff/lica.toml supply --corner typ,slow,slow_hot,fast,fast_cold --samples 0 --out build/signoff/supply_corners -j 5

# The whole run holds the P1dB stretch row at slow only, so the datasheet takes P1dB at
# every corner from this run. signoff sim holds the slow row's limit at every corner and
# may exit 1, so its status is ignored, and the datasheet fails on any figure that is
# missing and on a slow figure that differs from the whole run's.
p1db-corners: venv netlists extracted
	-signoff sim signoff/lica.toml p1db --corner typ,slow,slow_hot,fast,fast_cold --out build/signoff/p1db_corners -j 5

# The stress bench has no row, so signoff run leaves it out; make check runs it here at the
# five corners, on the extracted core, in high gain and in bypass, and fails where the bench
# fails at any corner. The datasheet's absolute maximum ratings are read from this run.
stress: venv netlists layout extracted
	signoff sim signoff/lica.toml stress --corner typ,slow,slow_hot,fast,fast_cold --out build/signoff/stress -j 5

# Run by hand after a whole run, never in CI. DATASHEET_FLAGS=--without-model
# leaves out the model's rows and plots, and that datasheet is not committed.
datasheet: venv supply-corners p1db-corners
	$(VENV)/bin/python doc/datasheet.py $(DATASHEET_FLAGS)

clean:
	rm -rf build
