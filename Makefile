CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk

.PHONY: all test units signoff layout extract layout-plot wake cases clean

# converter at 10 uW and 1 mW, typical corner
all:
	signoff sim signoff/bugsip.toml eff_10u --corner typ
	signoff sim signoff/bugsip.toml eff_1m --corner typ

test: units signoff

units:
	tclsh tests/run.tcl

signoff: extract
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# core cells from the kit's PCells, one GDS each in build/layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 -r layout/core.py

# Magic's netlists of the core cells, parallel fingers merged, in build/merged
extract: layout
	signoff extract signoff/core.toml -j 2 -D own=
	for cell in power drivers zcd; do \
		tclsh layout/merge.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# picture of the three core cells, doc/core.png
layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 -r layout/plot.py

# wake-up from the sources' open-circuit voltages, about 80 pulses a run, outside CI
wake:
	signoff sim benches/wake.toml wake_10u --corner typ
	signoff sim benches/wake.toml wake_1m --corner typ

cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
