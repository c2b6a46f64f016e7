CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tt test pytest rules signoff corners noise-table stage-budget datasheet interface interface-quick crossings design records gds layout-png clean

# main job at the typical corner: trim search, then the response figures
tt: gds
	signoff sim signoff/shaper.toml trim --corner tt
	signoff sim signoff/shaper.toml ac --corner tt

# the sign-off and the integration benches run side by side, both after one drawing of the core
test: pytest rules
	$(MAKE) -j2 signoff interface-quick INTERFACE_JOBS=2

pytest:
	python3 -m pytest -q tests

# latch-up ties and wide-line spacing of the drawn core, measured apart from the kit's deck
rules: gds
	python3 layout/rules.py build/gds/mcc.gds

signoff: gds
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# every bench at the three corners, one after another, for design work
corners: gds
	@for bench in trim ac noise thd supply codes headroom function model stability startup; do \
	  for corner in tt slow fast; do signoff sim signoff/shaper.toml $$bench --corner $$corner; done; done

# noise by block at each corner's trimmed code; a corner whose run fails leaves no table and fails the target
NOISE_RUNS := build/signoff/shaper.sim.noise/spec/noise

noise-table: gds
	@status=0; for corner in tt slow fast; do \
	  rm -f $(NOISE_RUNS)/$$corner/noise_table.txt; \
	  signoff sim signoff/shaper.toml noise --corner $$corner && cat $(NOISE_RUNS)/$$corner/noise_table.txt || status=1; \
	  echo; done; exit $$status

# distortion by stage at each corner's trimmed code, the thd bench's own table; SIGNOFF_FLAGS=--schematic while iterating
# the thd row misses its limit today, so the table is printed whatever the run's status and fails only when it is missing
STAGE_RUNS := build/signoff/shaper.sim.thd/spec/thd

stage-budget: gds
	@status=0; for corner in tt slow fast; do \
	  rm -f $(STAGE_RUNS)/$$corner/stage_budget.txt; \
	  signoff sim signoff/shaper.toml thd --corner $$corner $(SIGNOFF_FLAGS); \
	  cat $(STAGE_RUNS)/$$corner/stage_budget.txt || status=1; \
	  echo; done; exit $$status

# generated parts of the datasheet from the last sign-off run, with the noise spectrum simulated at each corner
datasheet:
	python3 -m shaper.datasheet build/signoff/shaper

# benches of benches/interface.toml and their datasheet tables, every run below build/interface
# signoff sim empties its --out folder first, so the three-corner call and thd_level each get a subfolder of their own;
# thd_level runs its levels one at a time beside the other call, which holds INTERFACE_JOBS simulations
INTERFACE_JOBS ?= 4
INTERFACE_RUNS := build/interface
INTERFACE_BENCHES := pins code_inputs supply_blocks code_step power_up
INTERFACE_CORNERS := signoff sim benches/interface.toml $(INTERFACE_BENCHES) --corner tt,slow,fast --samples 0 \
  -j $(INTERFACE_JOBS) --out $(INTERFACE_RUNS)/corners

define interface_tables
python3 -m shaper.interface table --runs $(INTERFACE_RUNS) --out doc/interface_pins.rst
python3 -m shaper.placement table --runs $(INTERFACE_RUNS) --out doc/interface_supply.rst
python3 -m shaper.transients table --runs $(INTERFACE_RUNS) --out doc/interface_transients.rst $(1)
endef

interface: gds
	@mkdir -p $(INTERFACE_RUNS); \
	SHAPER_LEVEL_WORKERS=1 signoff sim benches/interface.toml thd_level --corner tt --samples 0 --out $(INTERFACE_RUNS)/level \
	  > $(INTERFACE_RUNS)/level.log 2>&1 & level=$$!; \
	status=0; $(INTERFACE_CORNERS) || status=1; \
	wait $$level || status=1; cat $(INTERFACE_RUNS)/level.log; exit $$status
	$(call interface_tables)

# the same without thd_level, keeping the THD table of doc/interface_transients.rst as it stands
interface-quick: gds
	$(INTERFACE_CORNERS)
	$(call interface_tables,--keep-level)

# shortest benches at the crossings that the sign-off corners leave out; a design check, not run by CI
CROSSINGS := ss_cold_high ff_hot_low ss_fast_rc ff_slow_rc

crossings: gds
	@mkdir -p build/crossings; status=0; for corner in $(CROSSINGS); do \
	  for bench in startup stability trim codes ac thd noise headroom function; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    grep "^$$bench $$corner" build/crossings/$$bench.$$corner.log || echo "$$bench $$corner: failed, see build/crossings/$$bench.$$corner.log"; \
	  done; done; exit $$status

# the model's parameter sets at the three corners and the two crossings of MOS against R and C, and the filter
# as built over them; a design check, not run by CI
DESIGN_SETS := tt:signoff/shaper.toml:tt slow:signoff/shaper.toml:slow fast:signoff/shaper.toml:fast \
  ss_fast_rc:benches/crossings.toml:ss_fast_rc ff_slow_rc:benches/crossings.toml:ff_slow_rc

design: gds
	@mkdir -p build/design; sets=""; for set in $(DESIGN_SETS); do \
	  name=$${set%%:*}; rest=$${set#*:}; config=$${rest%%:*}; corner=$${rest#*:}; stem=$$(basename $$config .toml); \
	  rm -f build/signoff/$$stem.sim.model/spec/model/$$corner/model_parameters.txt; \
	  signoff sim $$config model --corner $$corner --samples 0 > build/design/$$name.log 2>&1; \
	  cp build/signoff/$$stem.sim.model/spec/model/$$corner/model_parameters.txt build/design/$$name.txt || exit 1; \
	  sets="$$sets $$name=build/design/$$name.txt"; done; \
	python3 -m shaper.design $$sets --as-built > build/design/table.md && cat build/design/table.md

# records too long for sign-off, from the model and the spread that the yield bench of the last run of
# signoff/shaper.toml saved: 20,000 parts, the trim map at each corner in a mismatch run and a long spectrum
records:
	python3 -m shaper.records build/signoff/shaper/spec/yield/tt --out doc/records.rst

# drawn mcc core and its picture
gds:
	python3 layout/mcc.py build/gds/mcc.gds

layout-png: gds
	python3 layout/picture.py build/gds/mcc.gds doc/mcc-layout.png --facts doc/interface_layout.rst

clean:
	rm -rf build
