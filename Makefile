# nestle-sigma: main job, tests and the longer runs kept out of CI

PYTHON ?= python3
CONFIG := signoff/nestle_sigma.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
# signoff counts each bench run as one job and starts them in the order of the rows. The model and
# agreement runs are the longest and come late in that order, so with one job a core the last of
# them started only when an earlier long run ended; half again as many jobs starts them all early.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

.PHONY: all setup modulator test unit signoff budget step350 offset30 crossings gap165 longruns seeds layout layout_png clean

all: modulator

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# whole modulator on transistors at tt: density and power, with integrator 1 drawn first
modulator: setup layout
	signoff sim $(CONFIG) modulator --corner tt -j $(JOBS)

test: setup unit layout signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# every configuration, whole; SIGNOFF FAIL or ERROR stops here
signoff:
	@mkdir -p build
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(SIGNOFF_JOBS) 2>&1 | tee build/$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; exit 1;; esac; \
	done

budget:
	$(PYTHON) scripts/budget.py

# integrator 1 step of 350 mV, outside sign-off
step350: layout
	signoff sim $(CONFIG) int1_step --corner ss_cold --at step=0.35 --out build/step350

# input-referred offset over 30 mismatch samples, outside sign-off
offset30: layout
	signoff sim $(CONFIG) int1_offset --corner tt --samples 30 -j $(JOBS) --out build/offset30

# each block's shortest bench at the crossings of the supply, temperature and RC ranges,
# and the whole modulator at the two hot, low-supply ones; a missed row does not stop the rest
CROSSINGS := ss_hot_lowv,ff_hot_lowv,ss_cold_lowrc,ff_hot_highrc
crossings: layout
	-signoff sim corners/crossings.toml bias clkgen comparator logic reset_release sampler_track sampler_loop \
	  int1_loop int2_loop int1_step noise --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks
	signoff sim corners/crossings.toml modulator --corner ss_hot_lowv,ff_hot_lowv -j $(JOBS) \
	  --out build/crossings/modulator

# the clock generator's delay inverters at L = 1.65 (a longer gap) in a copy of the tree: its
# gaps, the reset release at the corners and the crossings, and the whole modulator at ff_hot
GAP165 := build/gap165
gap165: layout
	rm -rf $(GAP165) && mkdir -p $(GAP165)/build
	git ls-files -z | xargs -0 cp --parents -t $(GAP165)
	cp -r build/layout $(GAP165)/build/
	sed -i 's/ l=1.5 nf=1 / l=1.65 nf=1 /' $(GAP165)/circuits/clkgen.spice
	test $$(grep -c ' l=1.65 nf=1 ' $(GAP165)/circuits/clkgen.spice) -eq 16
	-cd $(GAP165) && signoff sim signoff/nestle_sigma.toml clkgen reset_release --corner tt,ss_cold,ff_hot \
	  -j $(JOBS) --out build/corners
	-cd $(GAP165) && signoff sim corners/crossings.toml clkgen reset_release --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/crossings
	cd $(GAP165) && signoff sim signoff/nestle_sigma.toml modulator --corner ff_hot -j $(JOBS) --out build/modulator

# the model at the three corners and at the crossings, then its level sweep, largest stable
# input and overload recovery at the worst corner (doc/longer_runs.md and its two plots); a
# missed row does not stop the record, and model_runs.py fails on a missing parameter file
longruns: setup layout
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/longruns/corners
	-signoff sim corners/crossings.toml model --corner $(CROSSINGS) -j $(JOBS) --out build/longruns/crossings \
	  2>&1 | tee build/longruns/crossings.log
	$(PYTHON) scripts/model_runs.py build/longruns/corners/spec/model --crossings build/longruns/crossings.log \
	  --source "make longruns" --work build/longruns/work

# the model at the worst corner for SNDR (ff_hot in every sign-off run so far) with three noise
# seeds, recorded in doc/model_seeds.md
seeds: setup layout
	signoff sim $(CONFIG) model --corner ff_hot -j $(JOBS) --out build/seeds/corner
	$(PYTHON) scripts/model_seeds.py build/seeds/corner/spec/model --corner ff_hot --source "make seeds" \
	  --work build/seeds/work

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# integrator 1 layout from the kit's generators; a failed script leaves no GDS
layout:
	@mkdir -p build/layout
	rm -f build/layout/int1_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/int1_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/int1_core.gds || { tail -n 20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }

# picture of the drawn integrator for the documents
layout_png:
	$(or $(PYTHON_EXE),$(PYTHON)) scripts/layout_png.py build/layout/int1_core.gds doc/int1_core_layout.png

clean:
	rm -rf build
