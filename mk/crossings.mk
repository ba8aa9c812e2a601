# CROSSINGS
# Each block's shortest bench, once, at the three crossings of benches/crossings.toml, and
# the start-up with both loads. Outside CI; the printouts go to build/crossings.

CROSSING_CORNERS := ff_hot_low_supply ss_cold_low_passives ff_cold_high_passives
CROSSING_BENCHES := core loop psrr dropout clamp latch

.PHONY: crossings

crossings: logic gds
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	            > build/crossings/$$bench.$$corner.txt 2>&1 || status=1; \
	    done; \
	    $(SIGNOFF) sim benches/crossings.toml startup --corner $$corner --samples 0 --at sink=0,1 \
	        > build/crossings/startup.$$corner.txt 2>&1 || status=1; \
	done; grep -h '^row' build/crossings/*.txt; exit $$status
