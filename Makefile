CORNER ?= typical
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all model channel test lane lane-behavioural signoff clean

all: model

model:
	$(MAKE) -C model

channel:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m kresta.channel --write benches/ch14.sp --write benches/ch18.sp \
		--plot doc/figures/channel_loss.png --run-folder build/channel

test: model
	$(PYTHON) -m pytest -q tests

lane: model
	signoff sim signoff/kresta.toml lane --corner $(CORNER)

SWAP ?=
lane-behavioural: model
	$(PYTHON) benches/lane.py --behavioural --swap "$(SWAP)" --corner $(CORNER) --dir build/lane-behavioural/$(CORNER)

signoff: model
	signoff run signoff/kresta.toml

clean:
	rm -rf build
