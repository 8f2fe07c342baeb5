SHELL := bash
.SHELLFLAGS := -e -o pipefail -c

# the load and line benches are dc sweeps of about 15 s each, so only signoff runs them
BENCHES := iq dc loop psrr step startup reenable shutdown ground noise loadstep supply powerup short short_loop range model
CORNER ?= tt
# the crossings sweep runs from its own target, outside CI
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
SOURCES := $(wildcard cells/*.spice) benches/fixture.spice benches/sources.spice benches/measure.tcl
MODEL := model/ldo.sv model/run.sv model/model.tcl model/params.tcl $(wildcard model/*.sp)

.PHONY: all setup table test model-test model-params signoff check crossings range-sweep clean

all: table

# Debian's tcl8.6 is installed where missing; the simulator, the layout tools and signoff
# come with the machine image, so a missing one stops here by name
setup:
	@command -v tclsh > /dev/null || { \
	    if [ "$$(id -u)" = 0 ] && command -v apt-get > /dev/null; then \
	        apt-get update -qq && apt-get install -y -qq --no-install-recommends tcl8.6 > /dev/null; \
	    else echo "make: tclsh is missing; install the Debian package tcl8.6" >&2; exit 1; fi; }
	@for tool in ngspice signoff magic netgen klayout iverilog vvp; do \
	    command -v $$tool > /dev/null || { echo "make: $$tool is missing; it comes with the machine image" >&2; exit 1; }; done
	@ngspice --version 2>&1 | grep -q "ngspice-45" || { echo "make: ngspice 45 is required" >&2; exit 1; }
	@test -n "$${PDK_ROOT:-}" && test -d "$$PDK_ROOT/sky130A" || { echo "make: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# signoff sim into the folder $(1), with the arguments $(2); it exits 1 when a row misses its
# limit, as the pending rows and the light-load supply rejection do, so its log decides:
# a run that gave no value, or a crash, stops here
define signoff_sim
	signoff sim signoff/ldo.toml $(2) -j 2 --out $(1) > $(1).log || true
	@grep -q "^Not a sign-off" $(1).log && ! grep -E "not measured|ERROR" $(1).log \
	    || { tail -n 5 $(1).log >&2; exit 1; }
endef

# the benches run on the extracted core, so the layout is drawn first
build/$(CORNER)/%/spec/table.md: benches/%.sp $(SOURCES) signoff/ldo.toml layout/ldo_core.tcl | setup layout
	@mkdir -p build/$(CORNER)
	$(call signoff_sim,build/$(CORNER)/$*,$* --corner $(CORNER))

# the model bench is a command, not a deck
build/$(CORNER)/model/spec/table.md: $(MODEL) $(SOURCES) benches/step.sp benches/loadstep.sp signoff/ldo.toml layout/ldo_core.tcl | setup layout
	@mkdir -p build/$(CORNER)
	$(call signoff_sim,build/$(CORNER)/model,model --corner $(CORNER))

table: $(BENCHES:%=build/$(CORNER)/%/spec/table.md)
	@head -n 2 $<
	@for bench in $(BENCHES); do tail -n +3 build/$(CORNER)/$$bench/spec/table.md; done

test: setup
	tclsh tests/all.tcl

# the model's own testbench, with the parameters of the model bench at tt
model-test: setup
	@mkdir -p build
	iverilog -g2012 -I model -o build/ldo_tb model/ldo.sv model/ldo_tb.sv
	vvp -n build/ldo_tb | tee build/ldo_tb.log
	@grep -qx "PASS ldo_tb" build/ldo_tb.log && ! grep -q "^FAIL" build/ldo_tb.log

# model/ldo_tt.svh is generated: the model bench at tt writes it from its block benches
model-params: setup layout
	@mkdir -p build
	$(call signoff_sim,build/model-params,model --corner tt)
	cp build/model-params/spec/model/tt/ldo_params.svh model/ldo_tt.svh

# every configuration, whole; SIGNOFF FAIL and ERROR exit non-zero
signoff: setup layout
	@mkdir -p build
	@test -n "$(CONFIGS)"
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; done

check: test model-test signoff

.PHONY: layout plot plots area datasheet

# Magic writes the generated device cells beside the core, and exits 0 even when the
# script fails, so the target checks that the core was written
layout: setup
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/ldo_core.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/ldo_core.mag || { tail -n 5 build/layout/magic.log >&2; exit 1; }

# plot of the core for the datasheet, from the GDS that signoff writes beside the extracted netlist
plot: layout
	signoff extract signoff/ldo_core.toml
	$${PYTHON_EXE:-python3} doc/plot_layout.py build/extracted/ldo_core.gds doc/ldo_core.png

# every locked and project row at the crossings of process, supply, temperature and passives
crossings: setup layout signoff/crossings.toml
	@mkdir -p build
	signoff run signoff/crossings.toml | tee build/crossings.signoff.log

# every row of a bench with RANGE high, over the full grid of loads and supplies at the five corners,
# outside CI; the points that bind are the ones that signoff/ldo.toml keeps for the 5 mA rows.
# make splits call arguments at commas, so each grid is a variable; the range bench sets RANGE itself
SWEEP_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
SWEEP_JOBS ?= 6
SWEEP_SUPPLIES := --at range=1 --at vdd=1.6,1.8,1.95
SWEEP_ENDS := --at range=1 --at vdd=1.6,1.95
SWEEP_DC := $(SWEEP_SUPPLIES) --at iload=0,10u,100u,1m,2m,3m,5m
SWEEP_LOOP := $(SWEEP_SUPPLIES) --at iload=0,10u,50u,200u,1m,2m,3m,5m
SWEEP_LOADSTEP := $(SWEEP_ENDS) --at high=2m,5m --at edge=100n,1u,2.5u
SWEEP_PSRR := $(SWEEP_ENDS) --at iload=200u,2m,5m
SWEEP_STARTUP := $(SWEEP_ENDS) --at iload=10u,2m,5m
SWEEP_SUPPLY := --at range=1 --at iload=10u,2m,5m --at edge=100n,1u
SWEEP_POWERUP := $(SWEEP_ENDS) --at iload=0,10u,5m --at ramp=1u,10u,100u
SWEEP_SHORT := $(SWEEP_ENDS) --at rfault=1,100,300
SWEEP_SHORT_LOOP := $(SWEEP_ENDS) --at rfault=1,100
SWEEP_RANGE := --at vdd=1.6,1.95 --at iload=0,10u,1m,2m,5m
SWEEP_BENCHES := dc loop loadstep step psrr startup iq supply powerup short short_loop range
define sweep
	signoff sim signoff/ldo.toml $(2) --corner $(SWEEP_CORNERS) --samples 0 -j $(SWEEP_JOBS) \
	    --out build/range_sweep/$(1) > build/range_sweep/$(1).log || true
	@grep -q "^Not a sign-off" build/range_sweep/$(1).log && ! grep -E "not measured|ERROR" build/range_sweep/$(1).log \
	    || { tail -n 5 build/range_sweep/$(1).log >&2; exit 1; }
endef

range-sweep: setup layout
	@rm -rf build/range_sweep && mkdir -p build/range_sweep
	$(call sweep,dc,dc $(SWEEP_DC))
	$(call sweep,loop,loop $(SWEEP_LOOP))
	$(call sweep,loadstep,loadstep $(SWEEP_LOADSTEP))
	$(call sweep,step,step $(SWEEP_ENDS))
	$(call sweep,psrr,psrr $(SWEEP_PSRR))
	$(call sweep,startup,startup $(SWEEP_STARTUP))
	$(call sweep,iq,iq $(SWEEP_SUPPLIES))
	$(call sweep,supply,supply $(SWEEP_SUPPLY))
	$(call sweep,powerup,powerup $(SWEEP_POWERUP))
	$(call sweep,short,short $(SWEEP_SHORT))
	$(call sweep,short_loop,short_loop $(SWEEP_SHORT_LOOP))
	$(call sweep,range,range $(SWEEP_RANGE))
	@for bench in $(SWEEP_BENCHES); do tail -n +3 build/range_sweep/$$bench/spec/table.md; done \
	    > build/range_sweep/table.md
	@cat build/range_sweep/table.md

signoff/crossings.toml: signoff/crossings.tcl
	tclsh $< > $@

clean:
	rm -rf build

# area estimate of the whole regulator: the drawn core beside the kit's generated pass device,
# output capacitor tiles, driver, divider and bias, unwired; Magic exits 0 on a script error,
# so the report that the script writes last is the check
area: layout
	@rm -rf build/area && mkdir -p build/area
	cd build/area && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/area.tcl < /dev/null > magic.log 2>&1
	@test -s build/area/area.txt || { tail -n 5 build/area/magic.log >&2; exit 1; }
	@cat build/area/area.txt

# curves for the datasheet, at tt with the extracted core, and with RANGE high for the 5 mA range
# The load step uses the loadstep bench, 10 uA to 2 mA and back, once signoff/ldo.toml has it,
# and the step bench until then.
LOADSTEP := $(if $(shell grep -s 'benches/loadstep.sp' signoff/ldo.toml),loadstep,step)
PLOT_RUN = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain cells benches layout signoff),+local)
PLOTS := loadstep loop psrr startup load supply loadstep_5ma loop_5ma psrr_5ma
LOOP_AT := --at vdd=1.8 --at iload=10u,2m
PSRR_AT := --at vdd=1.8 --at iload=10u,200u,2m
STARTUP_AT := --at vdd=1.8 --at iload=10u,2m
LOAD_AT := --at vdd=1.6,1.8,1.95 --at iload=0,10u,50u,100u,200u,500u,1m,1.5m,2m
SUPPLY_AT := --at iload=2m --at edge=100n
LOADSTEP_5MA_AT := --at vdd=1.8 --at range=1 --at high=5m --at edge=2.5u
LOOP_5MA_AT := --at vdd=1.8 --at range=1 --at iload=10u,5m
PSRR_5MA_AT := --at vdd=1.8 --at range=1 --at iload=5m

define simulate
	$(call signoff_sim,build/plots/$(1),$(2) --corner tt --samples 0)
endef

plots: setup layout
	@command -v gnuplot > /dev/null || { echo "make: gnuplot is missing; install the Debian package gnuplot-nox" >&2; exit 1; }
	@rm -rf build/plots && mkdir -p build/plots
	$(call simulate,loadstep,$(LOADSTEP) --at vdd=1.8)
	$(call simulate,loop,loop $(LOOP_AT))
	$(call simulate,psrr,psrr $(PSRR_AT))
	$(call simulate,startup,startup $(STARTUP_AT))
	$(call simulate,load,dc $(LOAD_AT))
	$(call simulate,supply,supply $(SUPPLY_AT))
	$(call simulate,loadstep_5ma,loadstep $(LOADSTEP_5MA_AT))
	$(call simulate,loop_5ma,loop $(LOOP_5MA_AT))
	$(call simulate,psrr_5ma,psrr $(PSRR_5MA_AT))
	for plot in $(PLOTS); do \
	    gnuplot -e "data = 'build/plots'; run = '$(PLOT_RUN)'; bench = '$(LOADSTEP)'" doc/plot_$$plot.gp; done

# the datasheet, from the tables of the last whole sign-off run (make check), the area
# estimate and the committed plots; the generator stops on a missing or stale table
datasheet: setup area
	@echo 'package require csv; package require json; package require sha256' | tclsh 2> /dev/null \
	    || { echo "make: the datasheet needs tcllib; install the Debian package tcllib" >&2; exit 1; }
	tclsh doc/datasheet.tcl doc/datasheet.rst
