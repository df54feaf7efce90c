PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac impedance loop idd tran startup trim
CORNERS := tt ss_m40_3v0 ss_125_3v0 ff_m40_3v6 ff_125_3v6
CORNER ?= tt

.PHONY: sim corners test pytest signoff pending headroom budget clean

sim:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/loumir.toml $$bench --corner $(CORNER) --samples 0 --at hs=0,1 | grep -v '^row ' || exit 1; \
	done

corners:
	@for corner in $(CORNERS); do $(MAKE) --no-print-directory sim CORNER=$$corner || exit 1; done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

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

budget:
	$(PYTHON) scripts/trim_budget.py

clean:
	rm -rf build
