PYTHON ?= python3
CORNER ?= typ
CONFIG = signoff/altinject.toml

.PHONY: setup loop loop-agreement osc ampmap drift detector injection blocks logic params unit signoff test clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

loop: setup
	$(PYTHON) benches/loop.py --corner $(CORNER)

loop-agreement: setup
	$(PYTHON) benches/loop.py --corner $(CORNER) --agreement

osc: setup
	$(PYTHON) benches/osc.py --corner $(CORNER)

ampmap: setup
	status=0; for corner in typ slow fast; do $(PYTHON) benches/ampmap.py --corner $$corner || status=1; done; exit $$status

drift: setup
	$(PYTHON) benches/osc.py --corner typ --drift

detector: setup
	$(PYTHON) benches/detector.py --corner $(CORNER)

injection: setup
	$(PYTHON) benches/injection.py --corner $(CORNER)

blocks: setup
	for block in div2_cml tspc_div8 tspc_div4; do $(PYTHON) benches/blocks/dividers.py $$block --corner $(CORNER) || exit 1; done
	for bench in cp_lpf outbuf sampler vbias inj detector_cell afl; do $(PYTHON) benches/blocks/$$bench.py --corner $(CORNER) || exit 1; done

logic:
	$(PYTHON) benches/logic.py

params:
	$(PYTHON) model/default_params.py

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
