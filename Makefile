CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tt test pytest signoff corners gds layout-png clean

# main job at the typical corner: trim search, then the response figures
tt:
	signoff sim signoff/shaper.toml trim --corner tt
	signoff sim signoff/shaper.toml ac --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: gds
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# every bench at the three corners, one after another, for design work
corners:
	@for bench in trim ac noise thd supply codes headroom function model stability startup; do \
	  for corner in tt slow fast; do signoff sim signoff/shaper.toml $$bench --corner $$corner; done; done

# drawn mcc core and its picture
gds:
	python3 layout/mcc.py build/gds/mcc.gds

layout-png: gds
	python3 layout/picture.py build/gds/mcc.gds doc/mcc-layout.png

clean:
	rm -rf build
