CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk

.PHONY: all test units signoff layout extract layout-plot wake crossings options cases clean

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
	for cell in power drivers zcd core; do \
		tclsh layout/merge.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# picture of the drawn core cell, doc/core.png
layout-plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 -r layout/plot.py

# wake-up from the sources' open-circuit voltages at the three corners, outside CI
wake:
	@status=0; \
	for corner in typ slow fast; do \
		for bench in wake_10u wake_1m; do \
			signoff sim benches/wake.toml $$bench --corner $$corner || status=1; \
		done; \
	done; \
	exit $$status

# crossings of the corner ranges, outside CI, at most two ngspice runs at a time
CROSSINGS := ss_hot_low,ff_hot_low,ff_hot_low_bcs,ff_cold_high,tt_wcs,tt_bcs,sf,fs
BLOCK_BENCHES := startup oneshot drivers vcomp clamp timers lshift zcd_block idle
SIM_CROSSINGS := signoff sim benches/crossings.toml

crossings:
	@status=0; \
	$(SIM_CROSSINGS) eff_vref04 --corner fast --out build/crossings/eff_vref04 & low=$$!; \
	$(SIM_CROSSINGS) eff_vref11 --corner slow,ff_hot_low_bcs --out build/crossings/eff_vref11 & high=$$!; \
	wait $$low || status=1; \
	wait $$high || status=1; \
	$(SIM_CROSSINGS) eff_1m --corner tt_bcs,ss_bcs -j 2 --out build/crossings/eff_1m || status=1; \
	$(SIM_CROSSINGS) zcd --corner ss_bcs,tt_bcs,ff_wcs --samples 0 -j 2 --out build/crossings/zcd || status=1; \
	for bench in $(BLOCK_BENCHES); do \
		$(SIM_CROSSINGS) $$bench --corner $(CROSSINGS) -j 2 --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

# converter figures under the reference and the adopted solver options, outside CI, hours of CPU
options:
	tclsh benches/options.tcl -j $(or $(JOBS),2)

cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
