CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tt test pytest signoff corners clean

# main job at the typical corner: trim search, then the response figures
tt:
	signoff sim signoff/shaper.toml trim --corner tt
	signoff sim signoff/shaper.toml ac --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# every bench at the three corners, one after another, for design work
corners:
	@for bench in trim ac noise thd supply codes headroom function model stability startup; do \
	  for corner in tt slow fast; do signoff sim signoff/shaper.toml $$bench --corner $$corner; done; done

clean:
	rm -rf build
