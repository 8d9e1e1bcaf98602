# Stadua build, simulation and tests

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := cw cw_weak tx startup nocarrier rx_loop network blocks

.PHONY: all sim test crossings clean

all: sim

# whole stage at typical, one bench after another
sim:
	@for bench in $(TYPICAL_BENCHES); do \
		$(SIGNOFF) sim signoff/stadua.toml $$bench --corner typical --samples 0 --out build/signoff/sim.$$bench || exit 1; \
	done

# measurement tests, then every configuration, then what is still open
test:
	tclsh tests/all.tcl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# crossings outside the locked corners, recorded under runs/crossings
CROSSINGS := fast_hot_low_supply slow_hot fast_hot_low_vdd2_low_cap slow_cold_high_cap
CROSSING_BENCHES := cw startup network

crossings:
	@mkdir -p runs/crossings
	@for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			$(SIGNOFF) sim crossings/stadua_crossings.toml $$bench --corner $$corner --samples 0 \
				--out build/signoff/crossing.$$corner.$$bench 2>&1 | tee runs/crossings/$$corner.$$bench.txt; \
		done; \
	done

clean:
	rm -rf build
