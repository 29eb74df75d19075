SHELL := /bin/bash
CONFIG := signoff/esker.toml
CORNER ?= tt

rtl_sources := rtl/esker_ctrl.sv rtl/esker_ctrl_cosim.sv

# Magic crashes (signal 11) when it extracts a layout with no writable HOME, so a shell without
# one gets a folder of its own
ifneq ($(shell test -n "$$HOME" && test -w "$$HOME" && echo yes),yes)
export HOME := $(shell mktemp -d /tmp/esker-home.XXXXXX)
endif

.PHONY: all rtl test tt signoff sim clean layout layout-png crossings trimdac-mismatch drift coldtrim warmtrim bgtrim-cold transitions transitions-cm vref-impedance docs

all: rtl layout

rtl: build/rtl/esker_ctrl_cosim.vvp

build/rtl/esker_ctrl_cosim.vvp: $(rtl_sources)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/esker_ctrl_cosim.sv rtl/esker_ctrl.sv

test:
	tclsh tests/all.tcl

# conversion of the 8-point ramp at one corner
tt: rtl layout
	signoff sim $(CONFIG) ramp --corner $(CORNER)

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl layout
	signoff run $(CONFIG)

# recorded sweeps outside CI, at most three simulations at a time; a failed run is kept in its
# log and fails the target once the other runs are done
sweep := /usr/bin/time -f "cpu_seconds = %U user, %S system" signoff sim --schematic -j 3
crossings_config := bench/crossings/crossings.toml
crossings_corners := ss_cold_fast_rc,ss_hot_fast_rc,ff_hot_low_slow_rc,ff_hot_low_fast_rc,ff_hot_high

crossings: rtl
	mkdir -p build/crossings
	status=0; \
	$(sweep) $(crossings_config) trimdac noise vcmloop hold --corner $(crossings_corners) \
		--out build/crossings/blocks > build/crossings/blocks.txt 2>&1 || status=1; \
	$(sweep) $(crossings_config) droop --corner tt,ss_hot,ss_cold,ff_cold,$(crossings_corners) \
		--out build/crossings/droop > build/crossings/droop.txt 2>&1 || status=1; \
	$(sweep) $(crossings_config) trim_cm --out build/crossings/trim_cm > build/crossings/trim_cm.txt 2>&1 || status=1; \
	$(sweep) $(crossings_config) ramp_cm --out build/crossings/ramp_cm > build/crossings/ramp_cm.txt 2>&1 || status=1; \
	cat build/crossings/{blocks,droop,trim_cm,ramp_cm}.txt; \
	for run in build/crossings/ramp_cm/spec/ramp_cm/*; do \
		echo "$${run##*/}: $$(tr '\n' ' ' < $$run/codes.txt)"; \
	done; \
	exit $$status

trimdac-mismatch:
	mkdir -p build/sweeps
	status=0; \
	$(sweep) $(crossings_config) trimdac_mismatch --corner tt --out build/sweeps/trimdac_mismatch \
		> build/sweeps/trimdac_mismatch.txt 2>&1 || status=1; \
	cat build/sweeps/trimdac_mismatch.txt; \
	tclsh bench/trimdac_mismatch.tcl -count 30 build/sweeps/trimdac_mismatch/spec/trimdac_mismatch/tt_sample_*/run.log \
		|| status=1; \
	exit $$status

drift:
	mkdir -p build/sweeps
	status=0; \
	$(sweep) bench/drift.toml drift --out build/sweeps/drift > build/sweeps/drift.txt 2>&1 || status=1; \
	cat build/sweeps/drift.txt; \
	for run in build/sweeps/drift/spec/drift/*; do \
		echo "$${run##*/}: $$(grep -E '^(trim_code|offset_before_mv|trip_up_mv|trip_cold_mv|trip_hot_mv|drift_mv) = ' $$run/run.log | tr '\n' ' ')"; \
	done; \
	exit $$status

# the controller's clocked trim search with power-up at 0 C and tt models, 20 mismatch samples,
# on the schematic core and on the extracted core
coldtrim: rtl layout
	mkdir -p build/sweeps
	status=0; \
	$(sweep) $(CONFIG) trim --corner tt --at temp=0 --samples 20 --out build/sweeps/coldtrim_schematic \
		> build/sweeps/coldtrim_schematic.txt 2>&1 || status=1; \
	/usr/bin/time -f "cpu_seconds = %U user, %S system" signoff sim -j 3 $(CONFIG) trim --corner tt --at temp=0 \
		--samples 20 --out build/sweeps/coldtrim_extracted > build/sweeps/coldtrim_extracted.txt 2>&1 || status=1; \
	for netlist in schematic extracted; do \
		cat build/sweeps/coldtrim_$$netlist.txt; \
		for run in build/sweeps/coldtrim_$$netlist/spec/trim/*; do \
			echo "$$netlist $${run##*/}: $$(grep -hE '^(trim_code|offset_before_mv|offset_after_mv) = ' $$run/*.log | tr '\n' ' ')"; \
		done; \
	done; \
	exit $$status

# the background loop at 110 C from a code trimmed by the power-up search at 0 C, 20 mismatch
# samples at tt on the extracted core
warmtrim: rtl layout
	mkdir -p build/sweeps
	status=0; \
	/usr/bin/time -f "cpu_seconds = %U user, %S system" signoff sim -j 3 bench/warmtrim.toml warmtrim --corner tt \
		--at temp=110 --samples 20 --out build/sweeps/warmtrim > build/sweeps/warmtrim.txt 2>&1 || status=1; \
	cat build/sweeps/warmtrim.txt; \
	for run in build/sweeps/warmtrim/spec/warmtrim/*; do \
		line="$${run##*/}:"; \
		for name in powerup_code loaded_residual_mv residual_mv settle_frames late_changes; do \
			line="$$line $$(grep -hE "^$$name = " $$run/command.log || echo "$$name = missing")"; \
		done; \
		echo "$$line"; \
	done; \
	exit $$status

# the bgtrim bench at ss_cold and ff_cold, outside CI
bgtrim-cold: rtl layout
	mkdir -p build/sweeps
	status=0; \
	/usr/bin/time -f "cpu_seconds = %U user, %S system" signoff sim -j 2 $(CONFIG) bgtrim --corner ss_cold,ff_cold \
		--out build/sweeps/bgtrim_cold > build/sweeps/bgtrim_cold.txt 2>&1 || status=1; \
	cat build/sweeps/bgtrim_cold.txt; \
	exit $$status

# conversions stepped across the transitions near both ends and at mid-scale, on the extracted
# core, at tt and at the fast and hot crossings at 1.08 V
transitions: rtl layout
	mkdir -p build/crossings
	status=0; \
	/usr/bin/time -f "cpu_seconds = %U user, %S system" signoff sim -j 3 $(crossings_config) transitions \
		--corner tt,ff_hot_low_slow_rc,ff_hot_low_fast_rc --out build/crossings/transitions \
		> build/crossings/transitions.txt 2>&1 || status=1; \
	cat build/crossings/transitions.txt; \
	for run in build/crossings/transitions/spec/transitions/*; do \
		echo "$${run##*/}: $$(grep -hE '^[a-z_]+(_lsb|_change) = ' $$run/post.log | tr '\n' ' ')"; \
	done; \
	exit $$status

# the same at ff, 1.08 V, 110 C with the input common mode at either end of its range; a run whose
# window misses its transition has no figures, so its codes are listed as well
transitions-cm: rtl layout
	mkdir -p build/crossings
	status=0; \
	/usr/bin/time -f "cpu_seconds = %U user, %S system" signoff sim -j 3 $(crossings_config) transitions \
		--corner ff_hot_low_slow_rc,ff_hot_low_fast_rc --at vic=0.475,0.525 --out build/crossings/transitions_cm \
		> build/crossings/transitions_cm.txt 2>&1 || status=1; \
	cat build/crossings/transitions_cm.txt; \
	for run in build/crossings/transitions_cm/spec/transitions/*; do \
		echo "$${run##*/}: $$(grep -hE '^([a-z_]+(_lsb|_change) = |transitions: )' $$run/post.log | tr '\n' ' ')"; \
		echo "$${run##*/} codes: $$(awk '{print $$2}' $$run/codes.txt | tr '\n' ' ')"; \
	done; \
	exit $$status

# the ramp and the transitions at tt with VREF fed through 2, 50, 200 and 1000 ohm, on the
# extracted core
vref-impedance: rtl layout
	mkdir -p build/sweeps
	status=0; \
	/usr/bin/time -f "cpu_seconds = %U user, %S system" signoff sim -j 3 $(crossings_config) ramp transitions \
		--corner tt --at rref=2,50,200,1000 --out build/sweeps/vref_impedance \
		> build/sweeps/vref_impedance.txt 2>&1 || status=1; \
	cat build/sweeps/vref_impedance.txt; \
	tclsh bench/vref_impedance.tcl build/sweeps/vref_impedance || status=1; \
	exit $$status

# drawn blocks from the kit's PCells
drawn := esker_comp esker_tgsw esker_vcm
klayout := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	mkdir -p build/layout
	for cell in $(drawn); do \
		rm -f build/layout/$$cell.gds; \
		$(klayout) -r layout/$$cell.py || exit 1; \
	done

layout-png: layout
	for cell in $(drawn); do \
		$(klayout) -rd cell=$$cell -r layout/png.py || exit 1; \
	done

# tables of the README and the datasheet, and the datasheet's curves, from one whole run
RUN ?= build/signoff/esker
LABEL ?= the run in $(RUN)

docs:
	tclsh doc/results.tcl $(RUN) "$(LABEL)" README.md
	tclsh doc/datasheet.tcl $(RUN) "$(LABEL)" doc/datasheet.md
	tclsh doc/plots.tcl $(RUN) doc

clean:
	rm -rf build
