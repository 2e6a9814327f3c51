# Each block's shortest bench at the crossings of the specification's ranges.
# Not part of CI or check. `make -j 2 crossings` runs two at a time.

CROSSING_CONFIG := crossings/crossings.toml
CROSSINGS := slow_hot fast_cold fast_hot_low slow_low_passives fast_high_passives
CROSSING_BENCHES := stab frontend step ac pd
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)-$(corner).log))

.PHONY: crossings
crossings: $(CROSSING_RUNS)
	@failed=0; for log in $(CROSSING_RUNS); do \
		status=$$(cat $$log.status); \
		echo "== $$(basename $$log .log): exit $$status"; \
		grep -E '^(row |[a-z_]+ [a-z_]+: )' $$log || true; \
		test "$$status" = 0 || failed=$$((failed + 1)); \
	done; \
	echo "== $$failed of $(words $(CROSSING_RUNS)) crossing runs failed or missed a row"; \
	test $$failed = 0

# A run that misses a row still leaves its log, so every run is recorded and
# the summary above fails instead.
build/crossings/%.log: all
	@mkdir -p $(@D)
	@run=$*; bench=$${run%%-*}; corner=$${run#*-}; \
	echo "signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner"; \
	signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 -j 2 \
		--out build/signoff/crossings-$$run > $@.partial 2>&1; \
	echo $$? > $@.status; mv $@.partial $@
