PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: gain test unit signoff layout supply noise_devices

# trimmed gain law at tt, without the mismatch samples that CI runs
gain: layout
	signoff sim signoff/rocvga.toml gain --corner tt --samples 0 --out build/gain

# benches outside CI
CORNER ?= tt
supply noise_devices:
	signoff sim signoff/rocvga.toml $@ --corner $(CORNER) --samples 0 --out build/extra/$@

# what CI runs
test: unit rules signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# converter core drawn from the kit's PCells
PYTHON_EXE ?= python3
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/converter.py build/layout/converter.gds

# runs recorded outside CI, and the own kit-rule measurement
.PHONY: rules codes crossings
RECORD_JOBS ?= 2
CODES_RUN = make codes$(if $(CODES), CODES=$(CODES))$(if $(CODE_CORNERS), CODE_CORNERS=$(CODE_CORNERS))
CROSSINGS_RUN = make crossings$(if $(CROSSINGS), CROSSINGS=$(CROSSINGS))$(if $(CROSSING_BENCHES), \
  CROSSING_BENCHES=$(CROSSING_BENCHES))

rules: layout
	$(PYTHON) layout/rules.py build/layout/converter.gds

# gain bench at every trim code and corner (CODES=0,1 CODE_CORNERS=tt narrows it)
codes:
	$(PYTHON) scripts/records.py codes-prepare --codes "$(CODES)" --corners "$(CODE_CORNERS)"
	-signoff sim build/records/codes.toml $$(cat build/records/codes.benches) \
	  --corner $$(cat build/records/codes.corners) --samples 0 -j $(RECORD_JOBS) \
	  --out build/records/codes 2>&1 | tee build/records/codes.log
	$(PYTHON) scripts/records.py codes-write --command "$(CODES_RUN)"

# each block's shortest bench once at each crossing, then the loop bench alone over process, supply
# and temperature, RECORD_JOBS crossings at a time (CROSSINGS=... CROSSING_BENCHES=... narrow it)
crossings:
	$(PYTHON) scripts/records.py crossings-prepare --corners "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)"
	@mkdir -p build/records/crossings
	@while read crossing config benches; do \
	  echo "signoff sim $$config $$benches --corner $$crossing"; \
	  signoff sim $$config $$benches --corner $$crossing --samples 0 -j $(RECORD_JOBS) \
	    --out build/records/crossings/$$crossing < /dev/null > build/records/crossings/$$crossing.log 2>&1 || true; \
	done < build/records/crossings.plan
	@xargs -r -L 1 -P $(RECORD_JOBS) sh -c 'echo "signoff sim $$1 $$2 --corner $$0"; \
	  signoff sim $$1 $$2 --corner $$0 --samples 0 -j 1 --out build/records/crossings/$$0 \
	    < /dev/null > build/records/crossings/$$0.log 2>&1 || true' < build/records/crossings_loop.plan
	$(PYTHON) scripts/records.py crossings-write --command "$(CROSSINGS_RUN)"

# datasheet curves: response and noise spectrum at tt, then the plots from a whole run's records
.PHONY: curves
CURVES_RUN ?= build/signoff/rocvga/spec
CURVES_NAME ?= the sign-off run in $(CURVES_RUN)
SEARCH_NAME ?= make search_grid
curves:
	signoff sim signoff/rocvga.toml response noise_spectrum --corner tt --samples 0 --out build/curves
	PYTHONPATH=. $(PYTHON) scripts/curves.py --run $(CURVES_RUN) --curves build/curves/spec --name "$(CURVES_NAME)" \
	  --search build/records/search/spec/values.csv --search-name "$(SEARCH_NAME)"

# trim search against a 1 mV sweep at every code, at each corner (SEARCH_CORNERS=tt narrows it)
.PHONY: search_grid
SEARCH_RUN = make search_grid$(if $(SEARCH_CORNERS), SEARCH_CORNERS=$(SEARCH_CORNERS))
search_grid: layout
	$(PYTHON) scripts/records.py search-prepare --corners "$(SEARCH_CORNERS)"
	-signoff sim build/records/search.toml search_grid --corner $$(cat build/records/search.corners) --samples 0 \
	  -j $(RECORD_JOBS) --out build/records/search 2>&1 | tee build/records/search.log
	$(PYTHON) scripts/records.py search-write --command "$(SEARCH_RUN)"

# converter trim and model gain law over fixed mismatch seeds, outside CI; resumable from build/yield
.PHONY: yield
YIELD_SEEDS ?= 200
YIELD_JOBS ?= 3
yield:
	$(PYTHON) scripts/yield.py run --seeds $(YIELD_SEEDS) --jobs $(YIELD_JOBS)
	$(PYTHON) scripts/yield.py write --seeds $(YIELD_SEEDS) --jobs $(YIELD_JOBS)

# gain law and input headroom at the ends of the input common-mode range, in copies of the decks
.PHONY: input_cm
INPUT_CM_CORNER ?= slow_cold
input_cm: layout
	@for level in 1.2 1.4; do \
	  copy=build/records/input_cm_$$level; rm -rf $$copy; mkdir -p $$copy/build; \
	  cp -r cells benches rocvga signoff $$copy/; cp -r build/layout $$copy/build/; \
	  sed -i "s/^\.param vin_cm = 1\.3$$/.param vin_cm = $$level/" $$copy/benches/gain.sp $$copy/benches/thd_headroom.sp; \
	  grep -q "vin_cm = $$level" $$copy/benches/gain.sp || exit 1; \
	  (cd $$copy && signoff sim signoff/rocvga.toml gain thd_headroom --corner $(INPUT_CM_CORNER) --samples 0 \
	    -j $(RECORD_JOBS) --out build/run) | tee $$copy.log; \
	done

# trim logic: Icarus benches, the stock flow, and the gate-level SPICE netlist
.PHONY: logic flow netlist
logic:
	$(PYTHON) -m rocvga.logic bench --out build/logic/bench

flow:
	$(PYTHON) -m rocvga.logic flow --out build/flow/run

netlist:
	$(PYTHON) -m rocvga.logic netlist build/logic/trim_reg.spice
