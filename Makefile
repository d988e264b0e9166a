# Latvolt build, tests and sign-off

PYTHON ?= python3
VENV := build/venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CONFIGS := pump_2ua pump_1ua rom8x8
CELLS := pump_diode pump_cap dickson_ref
GDS := $(CELLS:%=build/gds/%.gds)

CHIP ?= tag_2ua
JOBS ?= 4
LATVOLT := $(VENV)/bin/latvolt

.PHONY: all size pump pumps cells schematics guard test signoff lock budget tables model-grid model-grid-drivers \
	reference-case sizing-sweep clean

all: size pump cells
	@echo "Built cells:"
	@for cell in $(CELLS); do echo "  build/gds/$$cell.gds"; done
	@echo "Sign them off with: signoff run signoff/pump_2ua.toml"

# Least-area sizing of the default chip from its spec file
size: $(LATVOLT)
	$(LATVOLT) size specs/$(CHIP).toml --jobs $(JOBS) $(SIZE_OPTIONS)

# Schematic, symbol and LVS netlist of a chip's pump from its sizing. xschem
# writes the schematic's absolute path into the netlist, so it is made relative.
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
pump: $(VENV)/stamp
	@test -n "$(PDK_ROOT)" || { echo "make pump: PDK_ROOT is not set"; exit 1; }
	mkdir -p $(HOME)/.xschem
	$(PY) -m latvolt.pump design/$(CHIP)/sizing.toml
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o design/$(CHIP) -N dickson_$(CHIP).spice design/$(CHIP)/dickson_$(CHIP).sch
	sed -i 's|^\*\* sch_path: .*/design/|** sch_path: design/|' design/$(CHIP)/dickson_$(CHIP).spice
	$(PY) -m latvolt.driverbench design/$(CHIP)/sizing.toml --out benches/$(CHIP)/drivers.sp
	$(PY) -m latvolt.noloadbench design/$(CHIP)/sizing.toml --out benches/$(CHIP)/noload.sp
	@grep -q '^\*\*\.subckt dickson_$(CHIP) VIN CLK VOUT VSS' design/$(CHIP)/dickson_$(CHIP).spice \
	  || { echo "make pump: xschem wrote no netlist of dickson_$(CHIP)"; exit 1; }

# Both chips' pump views
pumps:
	$(MAKE) --no-print-directory pump CHIP=tag_2ua
	$(MAKE) --no-print-directory pump CHIP=tag_1ua

# Python environment with the packages the project imports
$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet "klayout>=0.30" numpy scipy pytest
	touch $@

# The latvolt command, run from this checkout
$(LATVOLT): $(VENV)/stamp
	printf '#!/bin/sh\nPYTHONPATH="$(CURDIR)" exec "$(CURDIR)/$(VENV)/bin/python" -m latvolt "$$@"\n' > $@
	chmod +x $@

# Layouts from the cell parameter file
cells: $(VENV)/stamp
	$(PY) -m latvolt.layout --params cells/params.toml --out build/gds

# LVS schematics, written apart from the layouts
schematics: $(VENV)/stamp
	$(PY) -m latvolt.schematic --params cells/params.toml --out cells

# Deep n-well guard rings on every built layout
guard: $(VENV)/stamp
	$(PY) rules/dnw_guard.py build/gds/pump_diode.gds --tie NW
	$(PY) rules/dnw_guard.py build/gds/dickson_ref.gds --tie VOUT --expect 9
	$(PY) rules/dnw_guard.py build/gds/pump_cap.gds --expect 0

test: cells
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory guard

# Every sign-off configuration, as CI runs them
signoff: cells
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

# Device tables of the sizing model, from the kit's models at every corner
tables: $(VENV)/stamp
	$(PY) -m latvolt.tablegen --out tables --jobs 4

# The model against ngspice on its acceptance grid, with ideal phases through 1 kOhm
model-grid: $(VENV)/stamp
	$(PY) studies/model_grid/run.py
	$(PY) studies/model_grid/report.py

# The acceptance grid again with the pump's own drawn drivers
model-grid-drivers: $(VENV)/stamp
	$(PY) studies/model_grid_drivers/run.py
	$(PY) studies/model_grid_drivers/report.py

# The extracted worked case with ideal phases, and the model beside it
reference-case: cells
	$(PY) studies/reference_case/run.py
	$(PY) studies/reference_case/report.py

# The optimiser's pick of each chip against a brute-force sweep of the model
sizing-sweep: $(VENV)/stamp
	$(PY) studies/sizing_sweep/run.py specs/tag_2ua.toml --jobs $(JOBS) $(SWEEP_OPTIONS)
	$(PY) studies/sizing_sweep/run.py specs/tag_1ua.toml --jobs $(JOBS) $(SWEEP_OPTIONS)
	$(PY) studies/sizing_sweep/report.py

# Copy the locked specification tables into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# CPU time of one extracted dickson_ref start-up run with ideal phases. The
# deck's .lib line names $PDK_ROOT, which ngspice fills in from the environment.
budget: cells
	@test -n "$(PDK_ROOT)" || { echo "make budget: PDK_ROOT is not set"; exit 1; }
	signoff extract signoff/pump_2ua.toml dickson_ref
	cd studies/budget && /usr/bin/time -f "cpu_user_s=%U cpu_sys_s=%S" \
	  ngspice -b dickson_ref_ideal.sp

clean:
	rm -rf build/gds build/signoff build/extracted
