# Hulra

PYTHON ?= python3
CONFIG := signoff/hulra.toml
CORNER ?= tt
LAYOUT_PYTHON = $(or $(PYTHON_EXE),$(PYTHON))
GDS := build/gds/hulra_core.gds
OSDI := build/model/hulra.osdi

.PHONY: setup model records burst bench test signoff lock clean crossings mismatch layout layout-png datasheet

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

model: $(OSDI)

$(OSDI): model/hulra.va
	mkdir -p build/model
	openvaf model/hulra.va -o $@

# draw the core once for the targets that read it
$(GDS): $(wildcard layout/*.py)
	$(LAYOUT_PYTHON) layout/hulra_core.py $@

# A missed row is printed and goes on, since signoff run judges the rows against signoff/pending. The measure
# script then reads the run again, so a run that wrote no raw file or no figures stops here.
burst: $(OSDI) $(GDS)
	-signoff sim $(CONFIG) burst --corner $(CORNER) --out build/sim/burst_$(CORNER)
	$(PYTHON) -m measure.benches.burst build/sim/burst_$(CORNER)/spec/burst/$(CORNER)
	$(PYTHON) -m doc.plots burst build/sim/burst_$(CORNER) $(CORNER) build/burst_$(CORNER).png

bench: $(OSDI) $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: $(OSDI) $(GDS)
	$(PYTHON) -m pytest -q tests

signoff: $(OSDI) $(GDS)
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# Every crossing runs even when one misses a row, so each failure is recorded.
crossings: $(OSDI) $(GDS)
	-signoff sim crossings/hulra_crossings.toml loop --corner ss_cold --samples 0 -j 1 --out build/sim/cross_loop_ss_cold
	-signoff sim crossings/hulra_crossings.toml loop --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_loop_ss_cold_1v98
	-signoff sim crossings/hulra_crossings.toml loop --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_loop_ff_hot_1v62
	-signoff sim crossings/hulra_crossings.toml loop --corner ss_low_rc --samples 0 -j 1 --out build/sim/cross_loop_ss_low_rc
	-signoff sim crossings/hulra_crossings.toml loop --corner ff_high_rc --samples 0 -j 1 --out build/sim/cross_loop_ff_high_rc
	-signoff sim crossings/hulra_crossings.toml powerdown --corner ss_cold --samples 0 -j 1 --out build/sim/cross_powerdown_ss_cold
	-signoff sim crossings/hulra_crossings.toml powerdown --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_powerdown_ss_cold_1v98
	-signoff sim crossings/hulra_crossings.toml powerdown --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_powerdown_ff_hot_1v62
	-signoff sim crossings/hulra_crossings.toml powerdown --corner ss_low_rc --samples 0 -j 1 --out build/sim/cross_powerdown_ss_low_rc
	-signoff sim crossings/hulra_crossings.toml powerdown --corner ff_high_rc --samples 0 -j 1 --out build/sim/cross_powerdown_ff_high_rc
	-signoff sim crossings/hulra_crossings.toml startup --corner ss_cold --samples 0 -j 1 --out build/sim/cross_startup_ss_cold
	-signoff sim crossings/hulra_crossings.toml startup --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_startup_ss_cold_1v98
	-signoff sim crossings/hulra_crossings.toml startup --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_startup_ff_hot_1v62
	-signoff sim crossings/hulra_crossings.toml startup --corner ss_low_rc --samples 0 -j 1 --out build/sim/cross_startup_ss_low_rc
	-signoff sim crossings/hulra_crossings.toml startup --corner ff_high_rc --samples 0 -j 1 --out build/sim/cross_startup_ff_high_rc
	-signoff sim crossings/hulra_crossings.toml burst --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_burst_ss_cold_1v98
	-signoff sim crossings/hulra_crossings.toml burst --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_burst_ff_hot_1v62
	-signoff sim crossings/hulra_crossings.toml enable --corner ss_cold --at vdd=1.98 --samples 0 -j 1 --out build/sim/cross_enable_ss_cold_1v98
	-signoff sim crossings/hulra_crossings.toml enable --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/sim/cross_enable_ff_hot_1v62

mismatch: $(OSDI) $(GDS)
	-signoff sim crossings/hulra_crossings.toml burst loop startup --samples 30 --corner tt -j 3 --out build/sim/mismatch_tt
	-signoff sim crossings/hulra_crossings.toml burst loop startup --samples 30 --corner ss_cold -j 3 --out build/sim/mismatch_ss_cold
	-signoff sim crossings/hulra_crossings.toml burst loop startup --samples 30 --corner ff_hot -j 3 --out build/sim/mismatch_ff_hot

# Long records on the macromodel, too long for CI; a missed row is recorded, not fatal.
records: $(OSDI) $(GDS)
	-signoff sim records/hulra_records.toml long_bursts supply_ramp --corner tt,ss_cold,ff_hot -j 3 --out build/sim/records

# Planted layout faults patch the script in a copy and run this target, so it always redraws.
layout:
	$(LAYOUT_PYTHON) layout/hulra_core.py $(GDS)

layout-png: layout
	$(LAYOUT_PYTHON) layout/plot.py $(GDS) doc/img/hulra_core_layout.png

# Draw the datasheet plots in doc/img from runs of the extracted core
datasheet: $(OSDI) layout-png
	signoff sim $(CONFIG) burst --corner tt,ss_cold,ff_hot -j 3 --out build/datasheet/burst
	signoff sim $(CONFIG) loop --corner tt,ss_cold,ff_hot -j 3 --out build/datasheet/loop
	signoff sim $(CONFIG) openloop --corner tt,ss_cold,ff_hot -j 3 --out build/datasheet/openloop
	signoff sim $(CONFIG) accuracy --corner tt,ss_cold,ff_hot --samples 30 -j 3 --out build/datasheet/accuracy
	$(PYTHON) -m doc.plots datasheet build/datasheet doc/img

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
