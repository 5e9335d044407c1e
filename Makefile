# DEVIS receiver lane

PYTHON ?= python3
CONFIG := signoff/devis.toml
CORNER ?= typ

.PHONY: setup lane model logic check test signoff plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: setup
	$(PYTHON) tb/run.py

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

plots: setup
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) devis/plot_eye.py

clean:
	rm -rf build
