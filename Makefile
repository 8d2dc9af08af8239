CORNER ?= typical
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all model channel test lane lane-behavioural signoff clean

all: model

model:
	$(MAKE) -C model

channel:
	$(PYTHON) -m kresta.channel --write benches/ch14.sp
	$(PYTHON) -m kresta.channel --write benches/ch18.sp --length-of ch18

test: model
	$(PYTHON) -m pytest -q tests

lane: model
	signoff sim signoff/kresta.toml lane --corner $(CORNER)

lane-behavioural: model
	$(PYTHON) benches/lane.py --behavioural --corner $(CORNER) --dir build/lane-behavioural/$(CORNER)

signoff: model
	signoff run signoff/kresta.toml

clean:
	rm -rf build
