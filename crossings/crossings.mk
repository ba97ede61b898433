# ----------------------------------------------------------------------------
# crossings.mk : block benches at the corner crossings
# ----------------------------------------------------------------------------
# Included from the Makefile, which gives the logic and layout targets.
# Run outside CI.

CROSSINGS_CONFIG = crossings/sar10_crossings.toml
CROSSINGS_RUN    = build/signoff/sar10_crossings
CROSSINGS_RECORD = notes/crossings.md
CROSSINGS_JOBS   ?= $(shell nproc)

.PHONY: crossings

# A run that ends FAIL or OPEN still gets its record written, and the target
# then exits with the run's own status.
crossings: logic layout
	signoff run -j $(CROSSINGS_JOBS) $(CROSSINGS_CONFIG); status=$$?; \
	python3 -m crossings.record $(CROSSINGS_CONFIG) $(CROSSINGS_RUN) $(CROSSINGS_RECORD) || exit $$?; \
	exit $$status
