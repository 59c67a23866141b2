CELLS := subcell__inv_1 subcell__tap_1 subcell__fill_1 subcell__carrymux_1 subcell__fullcarry_1
PEERS := sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__maj3_1

VENV := .venv
PYTHON := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PCELLS := $(wildcard src/subcell_audit/*.py src/subcell_audit/pcells/*.py)

lef_class = $(if $(filter subcell__tap_%,$1),CORE WELLTAP,$(if $(filter subcell__fill_%,$1),CORE SPACER,CORE))

.PHONY: all venv gds lef extract char block kit-access audit compare views signoff test sweep sweep-fullcarry clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: signoff

# ENVIRONMENT
venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# 1. LAYOUT
gds: $(CELLS:%=build/gds/%.gds)
build/gds/%.gds: cells/%/layout.py cells/$$*/$$*.spice $(PCELLS) | venv
	$(PYTHON) $< $@

# 2. LEF
lef: $(CELLS:%=build/lef/%.lef)
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice scripts/write_lef.tcl
	@mkdir -p $(@D)
	$(MAGIC) scripts/write_lef.tcl $* $< cells/$*/$*.spice "$(call lef_class,$*)" $@ > build/lef/$*.log 2>&1 \
	    || (tail -5 build/lef/$*.log; exit 1)

# 3. EXTRACTION, for our cells and their sky130_fd_sc_hd peers
extract: build/extracted/.done
build/extracted/.done: $(CELLS:%=build/gds/%.gds) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) signoff/subcell.toml
	signoff extract signoff/subcell.toml $(CELLS) $(PEERS)
	touch $@

# 4. CHARACTERISATION, Liberty at every corner of the specification and Verilog with specify delays
CHAR := $(wildcard char/*.py sim/*.py) char/library.toml src/subcell_audit/spice.py
char: build/char/.done
build/char/.done: build/extracted/.done $(CHAR) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) $(CELLS:%=lef/%.lef) signoff/subcell.limits.toml \
    signoff/subcell.toml | venv
	$(PYTHON) -m char --jobs $(shell nproc)
	touch $@

# 5. ROUTED BLOCK, subcell_demo on a run-time copy of the sky130hs platform that holds our library alone
BLOCK_RESULTS := build/block/results/sky130hs/subcell_demo/base
block: $(BLOCK_RESULTS)/6_final.gds
$(BLOCK_RESULTS)/6_final.gds: block/generate.py block/platform_copy.py block/report.py block/config.mk \
    block/subcell_demo.sdc $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) build/char/.done | venv
	rm -rf build/block/results build/block/logs build/block/objects build/block/reports
	$(PYTHON) block/generate.py build/block/subcell_demo.v
	$(PYTHON) block/platform_copy.py build/block/platform
	cd build/block && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
	    NUM_CORES=$(shell nproc) finish > flow.log 2>&1 || (tail -30 flow.log; exit 1)
	test -s $(BLOCK_RESULTS)/6_final.odb
	$(PYTHON) block/report.py build/block

# The router's pin access on a fixed list of hd and hs kit cells in N and FS against the access check, two
# router runs at once, written to build/kit_pin_access
kit-access: | venv
	$(PYTHON) block/kit_pin_access.py --jobs 2

# 6. AUDIT of our library, which must have no error or warning, and surveys of the kit's hd and hs libraries
AUDIT := $(VENV)/bin/subcell-audit --jobs $(shell nproc)
audit: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef) | venv
	$(AUDIT) --template templates/subcell.toml --fail-on warning
	$(AUDIT) --template templates/sky130_fd_sc_hd.toml --survey
	$(AUDIT) --template templates/sky130_fd_sc_hs.toml --survey

# sky130_fd_sc_hd__mux2_1 by the same characteriser, set beside the carry-mux in doc/characterisation_compare.rst
compare: build/char/.done
	$(PYTHON) -m char --cells sky130_fd_sc_hd__mux2_1 --lib '' --verilog '' --jobs $(shell nproc)
	$(PYTHON) -m char.compare subcell__carrymux_1 sky130_fd_sc_hd__mux2_1 > doc/characterisation_compare.rst

# Committed copies of the views, refreshed after a change of layout or characteriser
views: lef char audit
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp build/lib/*.lib lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/
	mkdir -p reports/audit
	cp build/audit/*.txt reports/audit/

# 7. SIGN-OFF
signoff: gds lef extract char block audit
	signoff run signoff/subcell.toml

# The hold bench tests simulate beside the extracted mux2_1 and drive inputs with the extracted inv_1.
# The characteriser's tests read the Liberty just built. The audit plugin adds a test per cell and check,
# on the GDS and LEF just built. tests/test_kit_pin_access.py runs the kit-access comparison itself.
test: venv lef extract char block
	$(PYTHON) -m pytest -q --audit-template templates/subcell.toml --audit-fail-on warning

# Restoring forms of the carry-mux at tt, ss and ss_cold; not part of CI (69 runs, about 25 minutes with
# five jobs on 8 cores)
sweep: extract
	python3 benches/carrymux_sweep.py --jobs $(shell nproc)

# Forms of the full-adder carry at tt, ss and ss_cold beside the extracted maj3_1; not part of CI (69 runs,
# 30 minutes with three jobs on three cores)
sweep-fullcarry: extract
	python3 benches/fullcarry_sweep.py --jobs $(shell nproc)

clean:
	rm -rf build
