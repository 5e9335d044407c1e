# DEVIS receiver lane

PYTHON ?= python3
CONFIG := signoff/devis.toml
CORNER ?= typ
STATEYE_CORNER ?= slow
STATEYE := build/signoff/devis/spec/model/$(STATEYE_CORNER)

.PHONY: setup lane model logic model-case carry-check check test signoff plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: setup
	$(PYTHON) tb/run.py

# Regenerate the typical model parameters that the logic bench uses
model-case: setup
	signoff sim $(CONFIG) model --corner typ --out build/model-case
	cp build/model-case/spec/model/typ/parameters.json tests/cases/model_typ.json

# Rerun two slicer_offset samples at converged settings, reading the carries by decisions there
CARRY_CHECK := build/carry-check
carry-check: setup
	signoff sim $(CONFIG) slicer_offset --corner $(CORNER) --samples 30 -j 2 --out $(CARRY_CHECK)
	$(PYTHON) benches/slicer_offset.py --carry-check $(CARRY_CHECK) 14 26

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

plots: setup
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) devis/plot_eye.py
	$(PYTHON) devis/plot_stateye.py $(STATEYE)/parameters.json \
		$$(sed -n 's/^even_code = //p' $(STATEYE)/command.log) $$(sed -n 's/^odd_code = //p' $(STATEYE)/command.log) \
		doc/stateye_$(STATEYE_CORNER).png
	$(PYTHON) tb/plot_training.py build/signoff/devis/spec/model/typ/bringup/training_trace.csv doc/training_typ.png

clean:
	rm -rf build
