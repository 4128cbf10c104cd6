PYTHON ?= python3.11
VENV := .venv
ELEVA := PYTHONPATH=. $(VENV)/bin/python -m eleva
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
timed = /usr/bin/time -f "time $(1): %e s wall, %U s user, %S s system"
BLOCK ?= primitives
CONFIGS := primitives bias ifamp

.PHONY: venv views signoff test clean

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

# SIGN-OFF
signoff: views
	signoff run signoff/$(BLOCK).toml

test: views
	$(call timed,pytest) env PYTHONPATH=. $(VENV)/bin/python -m pytest -q
	for config in $(CONFIGS); do \
		$(call timed,signoff $$config) signoff run signoff/$$config.toml | tee build/signoff-$$config.out; \
	done
	tail -n 1 build/signoff-primitives.out | grep -q "^SIGNOFF PASS"
	@echo "OPEN ITEMS (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build
