# sdpll build and test targets

PYTHON ?= python3
CORNER ?= tt_0v70_25c
BAND ?= 0
CORNERS = tt_0v70_25c ss_0v665_125c ff_0v735_m40c
RECORDS = doc/records

.PHONY: test unit signoff loop ring pump divider model logic doubled crossings pending clean

# Run the tests and the sign-off
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# One run cache for the spec runs and the planted faults' copies of the project, so that a
# fault runs again only the ngspice runs whose circuit it changes (see sdpll/spice.py)
signoff:
	SDPLL_SPICE_CACHE=$(CURDIR)/build/spice_cache signoff run signoff/sdpll.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run one bench at one corner
loop ring pump divider model:
	$(PYTHON) benches/$@.py --corner $(CORNER)

# Run the logic bench, which has no corner
logic:
	$(PYTHON) benches/logic.py

# Run the divider over all 1000 MASH cycles and record the result
.PHONY: divider-full
divider-full:
	$(PYTHON) benches/divider.py --corner $(CORNER) --mash-cycles 1000 \
	    --workdir build/full/divider/$(CORNER) --record $(RECORDS)/divider-full-$(CORNER).txt

# Check the white jitter estimate against seeded device noise in transient and record it;
# FIT may name the model_fit.json of an earlier model run at the corner
.PHONY: jitter-check
jitter-check:
	$(PYTHON) benches/jitter_crosscheck.py --corner $(CORNER) $(if $(FIT),--fit $(FIT)) \
	    --workdir build/full/jitter/$(CORNER) --record $(RECORDS)/jitter-crosscheck-$(CORNER).txt

# Step the bias and ring through the band search's trials with resistors at +15 % and
# capacitors at +10 %, and record each trial's count against its band alone
.PHONY: bandstep
bandstep:
	$(PYTHON) benches/bandstep.py --corner $(CORNER) --rscale 1.15 --cscale 1.10 \
	    --workdir build/full/bandstep/$(CORNER) --record $(RECORDS)/bandstep-$(CORNER).txt

# Run the whole transistor ring and bias over the power-up at one band and record it
# with the fitted-load run's figure at the same corner and band
.PHONY: powerup-check
powerup-check:
	$(PYTHON) benches/powerup.py --corner $(CORNER) --band $(BAND) --whole-ring \
	    --workdir build/full/powerup/$(CORNER)-band$(BAND) --record $(RECORDS)/powerup-$(CORNER)-band$(BAND).txt

# Rerun the binding benches with every wire load doubled
doubled:
	mkdir -p $(RECORDS)
	for corner in $(CORNERS); do \
	    for bench in ring pump divider loop; do \
	        SDPLL_WIRES=double $(PYTHON) benches/$$bench.py --corner $$corner \
	            --workdir build/doubled/$$bench/$$corner > build/doubled-$$bench-$$corner.txt 2>&1; \
	        echo "$$bench $$corner exit $$?" >> build/doubled-status.txt; \
	    done; \
	done

clean:
	rm -rf build
