# nestle-sigma: main job, tests and the longer runs kept out of CI

PYTHON ?= python3
CONFIG := signoff/nestle_sigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all setup modulator test unit signoff budget step350 clean

all: modulator

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# whole modulator on transistors at tt: density and power
modulator: setup
	signoff sim $(CONFIG) modulator --corner tt -j $(JOBS)

test: setup unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# every configuration, whole; SIGNOFF FAIL or ERROR stops here
signoff:
	@mkdir -p build
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) 2>&1 | tee build/$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; exit 1;; esac; \
	done

budget:
	$(PYTHON) scripts/budget.py

# integrator 1 step of 350 mV, outside sign-off
step350:
	signoff sim $(CONFIG) int1_step --corner ss_cold --at step=0.35 --out build/step350

clean:
	rm -rf build
