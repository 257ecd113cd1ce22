PYTHON ?= python3
CORNER ?= tt
BLOCK_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot

.PHONY: check lane lane-rc-off model channel figures blocks signoff clean

check:
	$(PYTHON) -m pytest -q tests

# typical-corner lane: block runs, model codes, transistor lane and its figures
lane:
	$(PYTHON) -m vetra.bench lane --corner $(CORNER) --out build/runs/lane/$(CORNER)
	$(PYTHON) -m vetra.plots build/runs/lane/$(CORNER) doc/figures

# the same lane with the RC taps' gains at zero, to show the tail that they cancel
lane-rc-off:
	$(PYTHON) -m vetra.bench lane --rc-off --corner $(CORNER) --out build/runs/lane_rc_off/$(CORNER)
	$(PYTHON) -m vetra.plots tail build/runs/lane/$(CORNER) build/runs/lane_rc_off/$(CORNER) doc/figures

model:
	$(PYTHON) -m vetra.bench model --corner $(CORNER) --out build/runs/model/$(CORNER)
	$(PYTHON) -m vetra.plots bathtub build/runs/model/$(CORNER) doc/figures

channel:
	$(PYTHON) channel/generate.py

figures:
	$(PYTHON) -m vetra.channel --figures doc/figures

# block benches named by the design review, at every corner
blocks:
	$(PYTHON) -m vetra.blockbench $(BLOCK_CORNERS)

signoff:
	signoff run signoff/vetra.toml

clean:
	rm -rf build
