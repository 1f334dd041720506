# ==============================================================================
# signoff.mk  Sign-off of every configuration in signoff/
# ==============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side (make -j2 -O signoff). The macro's two
# 64-word function runs are its longest and start first, so the macro takes
# a job for every core and the column two, which keeps the long runs near a
# core each (doc/cost.rst).
JOBS_sram   := $(shell nproc)
JOBS_column := 2
JOBS        := 2

.PHONY: signoff
signoff: $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%: signoff/%.toml
	signoff run $< -j $(or $(JOBS_$*),$(JOBS))
