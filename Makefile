PYTHON ?= python3
CORNER ?= tt
STAGE ?= slicer_even
CLOCKED ?= Nreg_p,Nin_p,Ntrack,Nhold
BLOCK_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot

.PHONY: check lane lane-rc-off model offset sensitivity channel figures blocks crossed drift logic trace mismatch lint signoff clean

check: lint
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

# 30 mismatch seeds calibrated by the RTL on the transistors (not in CI yet)
offset:
	$(PYTHON) -m vetra.offset --corner $(CORNER) --out build/runs/offset/$(CORNER)

# each transistor's share of one stage's offset; clocked devices apply to slicers only
sensitivity:
	$(PYTHON) -m vetra.sensitivity --stage $(STAGE) --corner $(CORNER) $(if $(findstring slicer,$(STAGE)),--clocked $(CLOCKED))

channel:
	$(PYTHON) channel/generate.py

figures:
	$(PYTHON) -m vetra.channel --figures doc/figures

# block benches named by the design review, at every corner
blocks:
	$(PYTHON) -m vetra.blockbench $(BLOCK_CORNERS)

# each block's shortest bench at the crossings of supply, temperature and passives that the
# locked corners leave out (not in CI)
crossed:
	$(PYTHON) -m vetra.crossed --out build/runs/crossed

# codes trained at one end of the temperature range, held at the other (model, not in CI)
drift:
	$(PYTHON) -m vetra.drift --out build/runs/drift

# the RTL's cocotb bench around the model, every case
logic:
	$(PYTHON) -m vetra.training logic --out build/runs/logic

# the RTL's training at tt and its trace
trace:
	$(PYTHON) -m vetra.training train logic/corners/tt.json build/runs/trace
	$(PYTHON) -m vetra.training trace build/runs/trace doc/figures/training_tt.png

# 200 lanes with drawn offsets, calibrated and trained by the RTL on the model at tt (not in CI)
mismatch:
	$(PYTHON) -m vetra.mismatch --corner-file logic/corners/tt.json --lanes 200 --jobs $(shell nproc) --out build/runs/mismatch

RTL = rtl/vetra_pkg.sv $(filter-out rtl/vetra_pkg.sv,$(wildcard rtl/*.sv))

lint:
	iverilog -g2012 -Wall -o /dev/null $(RTL)
	yosys -q -p "read_slang $(RTL); hierarchy -check -top vetra_rx; proc; check -assert"
	yosys -q -p "read_slang $(RTL); hierarchy -check -top vetra_tx; proc; check -assert"

signoff:
	signoff run signoff/vetra.toml

clean:
	rm -rf build
