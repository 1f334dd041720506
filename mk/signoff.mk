# ==============================================================================
# signoff.mk  Sign-off of every configuration in signoff/
# ==============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side (make -j2 -O signoff), so the short
# column runs fill the cores that the macro's long runs leave idle.
.PHONY: signoff
signoff: $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%: signoff/%.toml
	signoff run $<
