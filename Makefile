CORNER ?= typical
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export OPENBLAS_NUM_THREADS := 1

.PHONY: all lib ibis gds layout model ami-eye rtl logic flow channel test lane lane-behavioural rl crossed signoff clean

all: lib ibis gds

gds:
	$(PYTHON) layout/rx_frontend.py build/gds/rx_frontend.gds

layout: gds
	signoff run signoff/rx_frontend.toml
	signoff extract signoff/rx_frontend.toml rx_frontend

lib:
	$(MAKE) -C model

VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)
RTL_SOURCES = $(wildcard rtl/kr_*.sv)

rtl: build/rtl/libkresta_rtl.so

build/rtl/libkresta_rtl.so: $(RTL_SOURCES) rtl/verilator/kr_harness.cpp
	mkdir -p build/rtl
	verilator --cc --build -j 2 -O3 -Mdir build/rtl/obj --top-module kr_top -Wno-fatal -Wno-lint -Wno-style \
		-CFLAGS "-fPIC -O1" $(RTL_SOURCES) > build/rtl/build.log
	$(CXX) -shared -fPIC -O1 -std=c++17 -I build/rtl/obj -I $(VERILATOR_ROOT_DIR)/include \
		-I $(VERILATOR_ROOT_DIR)/include/vltstd rtl/verilator/kr_harness.cpp \
		-Wl,--whole-archive build/rtl/obj/libVkr_top.a build/rtl/obj/libverilated.a -Wl,--no-whole-archive \
		-pthread -o $@

logic: lib
	signoff sim signoff/kresta.toml logic

DESIGN ?= kr_top
flow:
	$(PYTHON) flow/run.py --design $(DESIGN)

# C_comp is the rl measurement at typical on this front-end netlist
FRONTEND_NETLIST = build/extracted/rx_frontend.spice
FRONTEND_VIEW = extracted
ibis: lib $(FRONTEND_NETLIST)
	$(PYTHON) model/configure.py --frontend $(FRONTEND_NETLIST) --frontend-view $(FRONTEND_VIEW)

# Extracted again on every build, because it takes seconds and gds always redraws.
build/extracted/rx_frontend.spice: gds
	signoff extract signoff/rx_frontend.toml rx_frontend

SJ ?= 0.3UI
FOFF ?= 200ppm
model: lib
	$(PYTHON) -m kresta.amirun link --sj=$(SJ) --foff=$(FOFF) --corner $(CORNER) --dir build/model-run/$(CORNER)

CHANNEL ?= ch14
ami-eye: lib
	$(PYTHON) -m kresta.amirun eye --channel $(CHANNEL) --foff=$(FOFF) --corner $(CORNER) --dir build/ami-eye/$(CORNER)

channel:
	$(PYTHON) -m kresta.channel --write benches/ch14.sp --write benches/ch18.sp \
		--plot doc/figures/channel_loss.png --run-folder build/channel

test: lib rtl
	$(PYTHON) -m pytest -q tests

lane: lib
	signoff sim signoff/kresta.toml lane --corner $(CORNER)

rl:
	signoff sim signoff/kresta.toml rl --corner $(CORNER)

SWAP ?=
lane-behavioural: lib
	$(PYTHON) benches/lane.py --behavioural --swap "$(SWAP)" --corner $(CORNER) --dir build/lane-behavioural/$(CORNER)

DECKS ?= bias,clock_buffer,demux_cml,divider_cml,retimer,rx_frontend_ac,comparator,encoder
crossed:
	$(PYTHON) -m kresta.crossed --decks $(DECKS)

signoff: lib
	signoff run signoff/kresta.toml

clean:
	rm -rf build
