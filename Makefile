PYTHON ?= python3
CONFIG := signoff/mdll.toml
SIM := build/signoff/mdll.sim

.PHONY: run deps ring loop divider plots test pytest signoff clean

run: deps ring loop plots

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt matplotlib

ring:
	signoff sim $(CONFIG) ring --corner tt

loop:
	signoff sim $(CONFIG) loop --corner tt

divider:
	signoff sim $(CONFIG) divider --corner tt

plots:
	$(PYTHON) -m analysis.plots --ring $(SIM).ring/spec/ring/tt --loop $(SIM).loop/spec/loop/tt --out doc/plots

test: pytest signoff
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
