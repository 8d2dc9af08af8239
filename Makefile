CORNER ?= typical
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export OPENBLAS_NUM_THREADS := 1

.PHONY: all lib ibis model ami-eye channel test lane lane-behavioural signoff clean

all: lib ibis

lib:
	$(MAKE) -C model

ibis: lib
	$(PYTHON) model/configure.py

SJ ?= 0.3UI
FOFF ?= 200ppm
model: lib
	$(PYTHON) -m kresta.amirun link --sj $(SJ) --foff $(FOFF) --corner $(CORNER) --dir build/model-run/$(CORNER)

CHANNEL ?= ch14
ami-eye: lib
	$(PYTHON) -m kresta.amirun eye --channel $(CHANNEL) --corner $(CORNER) --dir build/ami-eye/$(CORNER)

channel:
	$(PYTHON) -m kresta.channel --write benches/ch14.sp --write benches/ch18.sp \
		--plot doc/figures/channel_loss.png --run-folder build/channel

test: lib
	$(PYTHON) -m pytest -q tests

lane: lib
	signoff sim signoff/kresta.toml lane --corner $(CORNER)

SWAP ?=
lane-behavioural: lib
	$(PYTHON) benches/lane.py --behavioural --swap "$(SWAP)" --corner $(CORNER) --dir build/lane-behavioural/$(CORNER)

signoff: lib
	signoff run signoff/kresta.toml

clean:
	rm -rf build
