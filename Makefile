PYTHON ?= python3
CORNER ?= typ
CONFIG = signoff/altinject.toml

.PHONY: setup loop osc detector injection blocks unit signoff test clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

loop: setup
	$(PYTHON) benches/loop.py --corner $(CORNER)

osc: setup
	$(PYTHON) benches/osc.py --corner $(CORNER)

detector: setup
	$(PYTHON) benches/detector.py --corner $(CORNER)

injection: setup
	$(PYTHON) benches/injection.py --corner $(CORNER)

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
