# sopquint make targets

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/sopquint.toml
CORNER ?= tt
MODE ?= x5
BLOCK ?=

CORNERS := tt ss ff
MODES := x5 fallback
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
BLOCK_BENCHES := $(sort $(patsubst benches/%_tb.spice,%,$(wildcard benches/*_tb.spice)))
SIGNOFF_BENCHES := loop_x5 loop_fb iref_tempco ilfm_trim model area
BLOCK_SIGNOFF := tuning ilfm spur bias_events
SAMPLES ?=
CORE := build/layout/ilfm.pex.spice

# xschem needs a writable .xschem folder in HOME
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all deps netlist headers loop bench check test rtl rtl-synth budget layout layout-gds datasheet pdk-check clean
.PHONY: cosim-demo top-netlist top-tt calibrate

all: netlist headers

deps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

pdk-check:
	@if [ -z "$(PDK_ROOT)" ] || [ ! -d "$(PDK_ROOT)/sky130A" ]; then \
	  echo "error: PDK_ROOT must name the folder that holds sky130A (now '$(PDK_ROOT)')"; exit 2; fi

netlist: pdk-check $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch) | pdk-check
	@mkdir -p build/netlist "$(XSCHEM_HOME)/.xschem"
	HOME="$(XSCHEM_HOME)" xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist -N $*.spice \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# LVS netlist: the same schematic without the wire-load capacitors marked lvs_ignore
build/netlist/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sch) | pdk-check
	@mkdir -p build/netlist/lvs "$(XSCHEM_HOME)/.xschem"
	HOME="$(XSCHEM_HOME)" xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist/lvs -N $*.spice \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

headers: pdk-check
	@$(PYTHON) scripts/model_header.py build/hdr $(CORNERS)

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown CORNER '$(CORNER)'; allowed: $(CORNERS)"; exit 2;; esac

check-mode:
	@case " $(MODES) " in *" $(MODE) "*) ;; \
	  *) echo "error: unknown MODE '$(MODE)'; allowed: $(MODES)"; exit 2;; esac

loop: deps pdk-check check-corner check-mode netlist $(CORE)
	@$(PYTHON) scripts/run_loop.py --config $(CONFIG) --corner $(CORNER) --mode $(MODE)

check-block:
	@case " $(BLOCK_BENCHES) $(SIGNOFF_BENCHES) $(BLOCK_SIGNOFF) " in *" $(BLOCK) "*) ;; \
	  *) echo "error: unknown BLOCK '$(BLOCK)'; allowed: $(BLOCK_BENCHES) $(SIGNOFF_BENCHES) $(BLOCK_SIGNOFF)"; exit 2;; esac

bench: pdk-check check-corner check-block netlist headers $(CORE)
	@if [ -n "$(filter $(BLOCK),$(BLOCK_SIGNOFF))" ]; then \
	  $(PYTHON) scripts/run_bench.py --config $(CONFIG) --bench $(BLOCK) --corner $(CORNER) \
	    $(if $(SAMPLES),--samples $(SAMPLES)); \
	elif [ -n "$(filter $(BLOCK),$(SIGNOFF_BENCHES))" ]; then \
	  signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER); \
	else \
	  $(PYTHON) scripts/run_block.py $(BLOCK) $(CORNER); fi

check: deps
	$(PYTHON) -m pytest -q tests

test: netlist headers check layout-gds
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

rtl:
	$(PYTHON) tb/run_rtl.py
	$(PYTHON) tb/run_top.py

cosim-demo: deps pdk-check netlist headers
	$(PYTHON) benches/cosim_demo.py

top-tt: deps pdk-check netlist headers top-netlist
	$(PYTHON) benches/top_tt.py

rtl-synth:
	@mkdir -p build/synth
	cd build/synth && TMPDIR=/tmp yosys -q -l synth.log -p "read_slang $(addprefix ../../,$(wildcard rtl/*.sv)) --top sopquint_logic; \
	  synth -top sopquint_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH*; stat"

# control logic through the kit's stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# the logic in kit cells for the SPICE top, mapped at tt with the kit's tie cells, the cells
# copied in with devices of one model bin each
HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIBERTY = $(HD_LIBS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE = $(HD_LIBS)/spice/sky130_fd_sc_hd.spice

top-netlist: build/top/sopquint_logic.spice

build/top/sopquint_logic.spice: $(wildcard rtl/*.sv) scripts/logic_spice.py | pdk-check
	@mkdir -p build/top
	cd build/top && TMPDIR=/tmp yosys -q -l synth.log -p "read_liberty -lib $(HD_LIBERTY); \
	  read_slang $(addprefix ../../,$(wildcard rtl/*.sv)) --top sopquint_logic; \
	  synth -flatten -top sopquint_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH*; \
	  dfflibmap -liberty $(HD_LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(HD_LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	  setundef -zero; hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  splitnets -ports; opt_clean -purge; stat -liberty $(HD_LIBERTY); write_json sopquint_logic.json"
	$(PYTHON) scripts/logic_spice.py build/top/sopquint_logic.json $(HD_SPICE) $@ \
	  --models $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice

# model bench at the corner, then the phase-noise plots of its estimate
MODEL_RUN = build/signoff/sopquint.sim.model/spec/model/$(CORNER)

# a whole calibration on transistors with the logic acting, beside the model on the same design's
# parameters (about an hour of CPU in fallback mode; build/calibrate/CORNER_MODE/summary.txt is
# rewritten as it runs)
$(MODEL_RUN)/params.txt: $(NETLISTS) $(CORE)
	signoff sim $(CONFIG) model --corner $(CORNER)

calibrate: deps pdk-check check-corner check-mode netlist headers $(CORE) $(MODEL_RUN)/params.txt
	$(PYTHON) benches/calibrate.py --corner $(CORNER) --mode $(MODE) --params $(MODEL_RUN)/params.txt

budget: deps pdk-check check-corner netlist headers $(CORE)
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) model/budget.py --params $(MODEL_RUN)/params.txt --noise $(MODEL_RUN)/noise.txt \
	  --plot doc/img --tag $(CORNER) --title "model bench at $(CORNER), schematic"

# Every bench of a configuration that lists the drawn core needs its GDS, LVS netlist and
# extraction first, so the targets that run such benches build it when it is missing or stale.
$(CORE): layout/ilfm.tcl layout/ilfm_pex.tcl scripts/pex_names.py xschem/ilfm.sch
	$(MAKE) layout-gds

KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# ILFM core: Magic script and our own extraction with the schematic's net names,
# then DRC, LVS and signoff's extraction, then the picture
layout-gds: pdk-check build/netlist/lvs/ilfm.spice
	@rm -rf build/layout; mkdir -p build/layout
	$(MAGIC) layout/ilfm.tcl > build/magic_ilfm.log 2>&1 || { tail -20 build/magic_ilfm.log; exit 1; }
	@grep -q 'ilfm written' build/magic_ilfm.log || { tail -20 build/magic_ilfm.log; exit 1; }
	$(MAGIC) layout/ilfm_pex.tcl > build/magic_ilfm_pex.log 2>&1 || { tail -20 build/magic_ilfm_pex.log; exit 1; }
	@grep -q 'ilfm.pex.spice written' build/magic_ilfm_pex.log || { tail -20 build/magic_ilfm_pex.log; exit 1; }
	$(PYTHON) scripts/pex_names.py build/layout/ilfm.pex.spice build/netlist/lvs/ilfm.spice ilfm

layout: layout-gds
	signoff run signoff/sopquint_ilfm.toml --only drc,lvs,pex
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/ilfm.gds doc/img/ilfm_layout.png

# datasheet from the sign-off runs in SIGNOFF_RUNS, a clean clone's build/signoff for example
SIGNOFF_RUNS ?= build/signoff

datasheet: deps
	$(PYTHON) scripts/datasheet.py --runs $(SIGNOFF_RUNS)

clean:
	rm -rf build
