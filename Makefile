# gunmetal-iq: netlists, benches and sign-off
CORNER ?= tt
BLOCK ?= vco
MISMATCH ?= 0
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml

SCHEMATICS := $(wildcard circuits/*.sch)
NETLISTS := $(patsubst circuits/%.sch,build/netlist/%.spice,$(SCHEMATICS))
MODELS := $(patsubst model/%.va,build/osdi/%.osdi,$(wildcard model/*.va))
BENCHES := vco vco_temp stress amp_step divider pump lockdet

.PHONY: all netlists symbols osdi cosim loop loop-transistors bench model logic budget layout sweeps datasheet test signoff clean

all: netlists osdi cosim

netlists: $(NETLISTS)

build/netlist/%.spice: circuits/%.sch tools/netlist.sh
	tools/netlist.sh build/netlist $<

# Symbols are written by xschem from each schematic's pins
symbols:
	cd circuits && for sch in *.sch; do \
	  xschem -q -x --no_x --rcfile $$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
	    --command 'xschem make_symbol; xschem exit closewindow force' $$sch >/dev/null 2>&1 || exit 1; done

osdi: $(MODELS)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf -o $@ $<

# Logic for d_cosim, built by Verilator through ngspice's vlnggen
cosim:
	$(MAKE) -C rtl cosim

# The settling run and ten transistor cycles at the corner; the whole transistor loop at typical
loop: netlists osdi cosim
	$(SIGNOFF) sim $(CONFIG) settle --corner $(CORNER)

loop-transistors: netlists osdi cosim
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

bench: netlists osdi
ifeq ($(MISMATCH),0)
	@if echo " $(BENCHES) " | grep -q " $(BLOCK) "; then \
	  $(SIGNOFF) sim $(CONFIG) $(BLOCK) --corner $(CORNER); \
	else echo "make bench BLOCK=$(BLOCK): no such bench yet (signoff/pending lists what is not built)" >&2; exit 1; fi
else
	@echo "make bench MISMATCH=1: the mismatch benches are not built yet (pending rows iq_error_mismatch, duty_mismatch, ref_spur_mismatch)" >&2; exit 1
endif

model: netlists osdi cosim
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# The RTL bench of pll_ctrl alone, then the Icarus reset test and the self-checking cases around the
# model at its design values
logic: netlists osdi cosim
	$(SIGNOFF) sim $(CONFIG) logic_rtl --corner tt
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

budget:
	@echo "make budget: the noise budget is not built yet (pending rows jitter, phase_noise_1mhz, tap_gain)" >&2; exit 1

layout:
	@echo "make layout: the I/Q divider layout is not drawn yet (pending cell div2_iq layout)" >&2; exit 1

sweeps:
	@echo "make sweeps: the long sweeps are not built yet (signoff/pending)" >&2; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet (signoff/pending)" >&2; exit 1

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists osdi cosim
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
