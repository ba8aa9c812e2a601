# CROSSINGS
# Each block's shortest bench, once, at the three crossings of benches/crossings.toml, and
# the start-up with both loads. Outside CI; the printouts go to build/crossings.

CROSSING_CORNERS := ff_hot_low_supply ss_cold_low_passives ff_cold_high_passives
CROSSING_BENCHES := core loop psrr dropout clamp latch
CROSSING_JOBS := 3
comma := ,
CROSSING_LIST := $(subst $(eval) ,$(comma),$(CROSSING_CORNERS))

.PHONY: crossings

crossings: logic gds
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim -j $(CROSSING_JOBS) benches/crossings.toml $$bench --corner $(CROSSING_LIST) --samples 0 \
	        > build/crossings/$$bench.txt 2>&1 || status=1; \
	done; \
	$(SIGNOFF) sim -j $(CROSSING_JOBS) benches/crossings.toml startup --corner $(CROSSING_LIST) --samples 0 --at sink=0,1 \
	    > build/crossings/startup.txt 2>&1 || status=1; \
	grep -h '^row' build/crossings/*.txt; exit $$status
