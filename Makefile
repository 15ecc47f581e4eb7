PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: gain test unit signoff layout supply noise_devices

# trimmed gain law at tt
gain:
	signoff sim signoff/rocvga.toml gain --corner tt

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

# each block's shortest bench once at each crossing (CROSSINGS=... CROSSING_BENCHES=... narrow it)
crossings:
	$(PYTHON) scripts/records.py crossings-prepare --corners "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)"
	@mkdir -p build/records/crossings
	@while read crossing config benches; do \
	  echo "signoff sim $$config $$benches --corner $$crossing"; \
	  signoff sim $$config $$benches --corner $$crossing --samples 0 -j $(RECORD_JOBS) \
	    --out build/records/crossings/$$crossing < /dev/null > build/records/crossings/$$crossing.log 2>&1 || true; \
	done < build/records/crossings.plan
	$(PYTHON) scripts/records.py crossings-write --command "$(CROSSINGS_RUN)"
