PYTHON ?= python3.11
VENV := .venv
ELEVA := PYTHONPATH=. $(VENV)/bin/python -m eleva
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
timed = /usr/bin/time -f "time $(1): %e s wall, %U s user, %S s system"
BLOCK ?= primitives
CONFIGS := primitives bias ifamp

.PHONY: venv views save-views signoff check-tc test clean

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q ".[test]"
	touch $@

# VIEWS
views: venv
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 1:1:1:1 --unit-w 2 --l 0.5 --dummies --out build/
	$(ELEVA) cell ring --kind ptap --around build/mirror.gds
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 6:6:6:6:6 --unit-w 8 --l 5 --dummies --name branch_mirror --out build/
	$(ELEVA) cell ring --kind ptap --around build/branch_mirror.gds
	$(ELEVA) cell mirror --device pfet_01v8_lvt --ratio 1:1:1:1 --unit-w 2 --l 0.5 --dummies --name mirror_p --out build/
	$(ELEVA) cell ring --kind ntap --around build/mirror_p.gds
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 4:2:2:2:2 --unit-w 12.5 --l 10 --dummies --rows 2 --name bias_mirror --out build/
	$(ELEVA) cell ring --kind ptap --around build/bias_mirror.gds

	$(ELEVA) cell pair --device nfet_01v8_lvt --w 4 --l 0.5 --placement ABBA/BAAB --name pair_n --out build/
	$(ELEVA) cell ring --kind ptap --around build/pair_n.gds
	$(ELEVA) cell pair --device pfet_01v8_lvt --w 4 --l 0.35 --placement ABBA --name pair_p --out build/
	$(ELEVA) cell ring --kind ntap --around build/pair_p.gds
	$(ELEVA) cell cascode --device nfet_03v3_nvt --w 4 --l 0.5 --m 2 --out build/
	$(ELEVA) cell ring --kind ptap --around build/cascode.gds

	# further sizes, held to DRC and LVS only
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 1:1 --unit-w 0.42 --l 0.15 --dummies --name mirror_shortest --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/mirror_shortest.gds >/dev/null
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 2:1:3 --unit-w 1 --l 0.25 --dummies --name mirror_uneven --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/mirror_uneven.gds >/dev/null
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 1:4 --unit-w 0.42 --l 8 --dummies --name mirror_long --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/mirror_long.gds >/dev/null
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 1:1:1 --unit-w 5 --l 0.35 --name mirror_bare --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/mirror_bare.gds >/dev/null
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 3:3 --unit-w 0.6 --l 0.18 --dummies --name mirror_pairs --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/mirror_pairs.gds >/dev/null
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 1:2 --unit-w 7 --l 20 --dummies --name mirror_longest --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/mirror_longest.gds >/dev/null
	$(ELEVA) cell mirror --device nfet_01v8_lvt --ratio 2:1:3 --unit-w 1 --l 0.25 --dummies --rows 2 --name mirror_rows --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/mirror_rows.gds >/dev/null
	$(ELEVA) cell mirror --device pfet_01v8_lvt --ratio 1:4 --unit-w 1 --l 0.35 --dummies --rows 2 --name mirror_p_rows --out build/ >/dev/null
	$(ELEVA) cell ring --kind ntap --around build/mirror_p_rows.gds >/dev/null
	$(ELEVA) cell mirror --device pfet_01v8_lvt --ratio 1:1 --unit-w 0.42 --l 0.35 --dummies --name mirror_p_shortest --out build/ >/dev/null
	$(ELEVA) cell ring --kind ntap --around build/mirror_p_shortest.gds >/dev/null
	$(ELEVA) cell mirror --device pfet_01v8_lvt --ratio 1:2:1 --unit-w 5 --l 4 --rows 2 --name mirror_p_bare --out build/ >/dev/null
	$(ELEVA) cell ring --kind ntap --around build/mirror_p_bare.gds >/dev/null
	$(ELEVA) cell pair --device nfet_01v8_lvt --w 0.42 --l 0.155 --placement ABBA/BAAB --m 8 --name pair_odd --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/pair_odd.gds >/dev/null
	$(ELEVA) cell pair --device pfet_01v8_lvt --w 1 --l 0.35 --placement AB/BA --no-dummies --name pair_p_rows --out build/ >/dev/null
	$(ELEVA) cell ring --kind ntap --around build/pair_p_rows.gds >/dev/null
	$(ELEVA) cell pair --device nfet_01v8_lvt --w 1 --l 0.25 --placement ABAB --allow-offset --name pair_skewed --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/pair_skewed.gds >/dev/null
	$(ELEVA) cell pair --device nfet_01v8_lvt --w 2 --l 1 --placement AABB --allow-offset --name pair_split --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/pair_split.gds >/dev/null
	$(ELEVA) cell pair --device nfet_01v8_lvt --w 1 --l 0.5 --placement AA/BB --allow-offset --name pair_stacked --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/pair_stacked.gds >/dev/null
	$(ELEVA) cell cascode --device nfet_03v3_nvt --w 0.42 --l 0.905 --m 3 --name cascode_longest --out build/ >/dev/null
	$(ELEVA) cell ring --kind ptap --around build/cascode_longest.gds >/dev/null

	# blocks, written as schematics until their layouts are drawn
	$(ELEVA) block bias --vdd 0.6 --branches 4 --out build/ >/dev/null
	$(ELEVA) block ifamp_stage --vdd 0.6 --out build/ >/dev/null

save-views: views
	cp build/*.spice build/*.lef views/

# OWN CHECKS
check-tc: views
	PYTHONPATH=. $(VENV)/bin/python -m eleva.checks.tc

# SIGN-OFF
signoff: views
	signoff run signoff/$(BLOCK).toml

test: views
	$(call timed,pytest) env PYTHONPATH=. $(VENV)/bin/python -m pytest -q
	for config in $(CONFIGS); do \
		$(call timed,signoff $$config) signoff run signoff/$$config.toml | tee build/signoff-$$config.out; \
	done
	tail -n 1 build/signoff-primitives.out | grep -q "^SIGNOFF PASS"
	$(call timed,check-tc) env PYTHONPATH=. $(VENV)/bin/python -m eleva.checks.tc | tee build/check-tc.out
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build
