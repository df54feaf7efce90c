VENV := build/venv
PYTHON ?= $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_m40_3v0 ss_125_3v0 ff_m40_3v6 ff_125_3v6
CORNER ?= tt
FLOW_HOME ?= /opt/orfs/flow
comma := ,
space := $(empty) $(empty)
.PHONY: sim corners test check pytest layout picture signoff pending headroom crossings mc budget flow sweep datasheet cosim overload compliance rejection clean

sim: check
	$(PYTHON) scripts/typical.py --corner $(CORNER)

corners:
	@for corner in $(CORNERS); do $(MAKE) --no-print-directory sim CORNER=$$corner || exit 1; done

test: check pytest layout signoff datasheet

$(VENV)/installed: requirements.txt
	@command -v python3 >/dev/null || { echo "missing: python3"; exit 1; }
	python3 -m venv $(VENV) || { echo "missing: the venv module of python3 (apt-get install python3-venv)"; exit 1; }
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

check: $(VENV)/installed
	@missing=0; \
	for tool in ngspice signoff iverilog vvp yosys openroad sta; do \
	  command -v $$tool >/dev/null || { echo "missing: $$tool is not on PATH"; missing=1; }; \
	done; \
	[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "missing: PDK_ROOT does not hold ihp-sg13g2"; missing=1; }; \
	$(PYTHON) -c "import pytest, klayout.db" 2>/dev/null || { echo "missing: pytest or klayout for $(PYTHON), run $(PYTHON) -m pip install -r requirements.txt"; missing=1; }; \
	[ -f "$(FLOW_HOME)/Makefile" ] || { echo "missing: FLOW_HOME does not hold OpenROAD-flow-scripts"; missing=1; }; \
	[ $$missing = 0 ] && echo "check: ngspice, signoff, Icarus, the OpenROAD flow, the kit and the Python packages are present"; \
	exit $$missing

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	mkdir -p build/gds
	$(PYTHON) layout/cmff_core.py build/gds/cmff_core.gds

picture: layout
	$(PYTHON) layout/render.py build/gds/cmff_core.gds doc/cmff_core_layout.png

signoff: pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@$(PYTHON) scripts/cpu_times.py build/signoff

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

headroom:
	$(PYTHON) scripts/headroom.py --jobs 4 > doc/headroom.txt; status=$$?; cat doc/headroom.txt; exit $$status

crossings: check
	$(PYTHON) scripts/crossings.py --jobs 4

mc: check
	$(PYTHON) scripts/mc.py --samples 200 --jobs 4

budget:
	$(PYTHON) scripts/trim_budget.py

flow:
	python3 flow/sar_flow.py

sweep: check
	$(PYTHON) scripts/sweep.py --jobs 4

datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/loumir/spec/values.csv $(if $(LABEL),--label "$(LABEL)")

cosim: check layout
	signoff sim crossings/cosim.toml cosim --corner tt --samples 30 -j 3
	signoff sim crossings/cosim.toml trim --corner tt --samples 30 -j 3
	signoff sim crossings/cosim.toml cosim_sources cosim_unswapped --corner tt --samples 3 -j 3

overload: check
	signoff sim crossings/benches.toml overload --corner tt --at hs=0

compliance: check
	signoff sim crossings/benches.toml compliance --corner $(subst $(space),$(comma),$(CORNERS)) --at hs=0,1 -j 4

rejection: check layout
	$(PYTHON) scripts/rejection_plot.py --jobs 2 $(if $(SAMPLE),--sample $(SAMPLE))

clean:
	rm -rf build
