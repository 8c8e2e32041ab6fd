CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test units signoff wake cases clean

# converter at 10 uW and 1 mW, typical corner
all:
	signoff sim signoff/bugsip.toml eff_10u --corner typ
	signoff sim signoff/bugsip.toml eff_1m --corner typ

test: units signoff

units:
	tclsh tests/run.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# wake-up from the sources' open-circuit voltages at the three corners, outside CI
wake:
	@status=0; \
	for corner in typ slow fast; do \
		for bench in wake_10u wake_1m; do \
			signoff sim benches/wake.toml $$bench --corner $$corner || status=1; \
		done; \
	done; \
	exit $$status

cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
