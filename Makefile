# yuccabuck: build, unit decks and sign-off.
# Everything generated lands in build/ (never committed).

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK
KIT      := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
SPICEINIT:= $(KIT)/libs.tech/ngspice/.spiceinit
PYTHON   ?= python3

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist ctrl test signoff unit-% clean
all: netlist ctrl layout

# ---- controller: SystemVerilog -> sg13g2 cells (Yosys) -> SPICE of those cells ----
STDCELL  := $(KIT)/libs.ref/sg13g2_stdcell
ctrl: build/ctrl/yuccabuck_ctrl.spice

build/ctrl/yuccabuck_ctrl.v: rtl/yuccabuck_ctrl.sv flow/synth_ctrl.ys
	@mkdir -p build/ctrl
	cp $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/ctrl/typ.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log flow/synth_ctrl.ys

build/ctrl/yuccabuck_ctrl.spice: build/ctrl/yuccabuck_ctrl.v flow/v2spice.py
	$(PYTHON) flow/v2spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# ---- the controller's gate-level view: Icarus in d_cosim, kit cells at the pins ----
# build/ctrl/yuccabuck_ctrl_gl.spice has the transistor view's name and ports:
# a deck switches view by the file it includes (flow/v2gl.py)
CELLV    := $(STDCELL)/verilog
.PHONY: ctrl-gl
ctrl-gl: build/ctrl/yuccabuck_ctrl_gl.spice build/ctrl/yuccabuck_ctrl_gl.vvp

build/ctrl/yuccabuck_ctrl_gl.v build/ctrl/yuccabuck_ctrl_gl.spice &: build/ctrl/yuccabuck_ctrl.v flow/v2gl.py flow/v2spice.py
	$(PYTHON) flow/v2gl.py $< $(STDCELL)/spice/sg13g2_stdcell.spice \
	  $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/ctrl/yuccabuck_ctrl_gl

# the kit's models stop at specify paths Icarus cannot take ("sorry: ifnone
# with an edge-sensitive path"); any other message fails the build
build/ctrl/yuccabuck_ctrl_gl.vvp: build/ctrl/yuccabuck_ctrl_gl.v build/ctrl/yuccabuck_ctrl.v
	iverilog -g2012 -s yuccabuck_ctrl_gl -o $@ $^ $(CELLV)/sg13g2_stdcell.v $(CELLV)/sg13g2_udp.v \
	  2> build/ctrl/iverilog_gl.log || { cat build/ctrl/iverilog_gl.log >&2; rm -f $@; exit 1; }
	@if grep -v 'sorry: ifnone' build/ctrl/iverilog_gl.log | grep -q .; then \
	  grep -v 'sorry: ifnone' build/ctrl/iverilog_gl.log >&2; rm -f $@; exit 1; fi

# ---- the tests: build everything, then the project's own tests ----
test: all
	$(PYTHON) -m pytest -q tests

# ---- the main job: build (the drawn bridge too), then sign-off of every configuration ----
signoff: all layout
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done

# ---- xschem cells -> SPICE subcircuits (top level written as .subckt) ----
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o . ../../xschem/$*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; exit 1; }

# ---- a cell's own deck at tt: benches/cells/CELL_tb.sp, run in build/unit/CELL ----
unit-%:
	@$(MAKE) --no-print-directory $$(sed -n 's|^\.include \.\./\.\./xschem/\(.*\)\.spice.*|build/xschem/\1.spice|p' benches/cells/$*_tb.sp)
	rm -rf build/unit/$* && mkdir -p build/unit/$*
	cp $(SPICEINIT) build/unit/$*/.spiceinit
	cd build/unit/$* && ngspice -b ../../../benches/cells/$*_tb.sp > run.log 2>&1; \
	  rc=$$?; grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log | grep -v '^\.' ; \
	  if [ $$rc -ne 0 ] || grep -qiE 'error|aborted|singular|timestep too small' run.log; then \
	    echo "unit deck $* failed, see build/unit/$*/run.log" >&2; exit 1; fi

# ---- bridge widths: P and N stacks swept apart at 30 mA, VIN 2.2 V, tt (review L5) ----
.PHONY: sweep-bridge
sweep-bridge: build/xschem/drv.spice build/xschem/decap.spice
	$(PYTHON) flow/sweep_bridge.py --spiceinit $(SPICEINIT) --out build/sweep_bridge -j 3

clean:
	rm -rf build

# ---- benches that do not fit CI yet (benches/long.toml): one corner a run ----
CORNER ?= tt
long-%: all
	signoff sim benches/long.toml $* --corner $(CORNER)

# ---- loss table (review L11): the function run with each block probed ----
# ngspice's .probe reaches only deck-level instances: the deck reads the top's
# body without its .subckt and .ends lines, with FB named OUT, the output node
# of benches/converter.inc
.PHONY: loss
build/loss/yuccabuck_flat.spice: spice/yuccabuck.spice
	@mkdir -p build/loss
	sed -e '/^\.subckt yuccabuck /d' -e '/^\.ends yuccabuck/d' -e '/^\*/!s/\<FB\>/OUT/g' $< > $@
long-loss: build/loss/yuccabuck_flat.spice
loss: long-loss

# ---- layout: the bridge in Magic (layout/bridge.tcl) ----
# make layout      build/layout/bridge.{mag,gds} from the script, and the netlist
#                  the converter decks simulate (build/layout/bridge_sim.spice)
# make layout-drc  the kit's KLayout deck on one thread (reports in build/layout/drc)
# make layout-png  docs/bridge_layout.png from the GDS (layout/png.py)
# The LVS reference is the schematic's own netlist (build/xschem/bridge.spice):
# with the bridge drawn, its wire loads come from the extraction, not estimates.
# Magic's flat extraction (signoff extract: build/extracted/bridge.spice, one
# transistor a finger) is merged finger by finger into the schematic's devices
# by layout/merge_extracted.py, with every extracted capacitor kept.
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLDRC    := $(KIT)/libs.tech/klayout/tech/drc/run_drc.py
PYTHON_EXE ?= python3
.PHONY: layout layout-drc layout-png
layout: build/layout/bridge.gds build/layout/bridge_sim.spice

build/layout/bridge.gds: layout/bridge.tcl
	@mkdir -p build/layout
	rm -f build/layout/bridge.gds build/layout/bridge.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bridge.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep 'magic DRC count' build/layout/magic.log
	@test -s $@ || { echo "magic wrote no GDS, see build/layout/magic.log" >&2; exit 1; }

build/extracted/bridge.spice: build/layout/bridge.gds build/xschem/bridge.spice signoff/bridge.toml
	signoff extract signoff/bridge.toml bridge

build/layout/bridge_sim.spice: build/extracted/bridge.spice build/xschem/bridge.spice layout/merge_extracted.py
	$(PYTHON) layout/merge_extracted.py --schematic build/xschem/bridge.spice $< $@

layout-drc: build/layout/bridge.gds
	rm -rf build/layout/drc && mkdir -p build/layout/drc
	$(PYTHON_EXE) $(KLDRC) --path=build/layout/bridge.gds --run_dir=build/layout/drc \
	  --run_mode=deep --no_density --mp=1 > build/layout/drc.log 2>&1; \
	  rc=$$?; tail -3 build/layout/drc.log; exit $$rc

layout-png: docs/bridge_layout.png
docs/bridge_layout.png: build/layout/bridge.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/layout/bridge.gds -rd png=$@

# ---- the merged bridge against Magic's flat extraction (layout/check_merged.py) ----
# R_P, R_N, the node capacitances and the gate charges of both netlists at one
# hand corner (CORNER=tt|ss_cold|ff_hot); fails where R or C differ by over 1 %
.PHONY: check-bridge
check-bridge: build/layout/bridge_sim.spice
	$(PYTHON) layout/check_merged.py build/extracted/bridge.spice $< --corner $(CORNER) --qg

# ---- the crossings: every unit deck at crossed corners (outside CI) ----
# slow/cold/VCTL 1.1 V, fast/hot/VCTL 1.3 V (VIN 2.0 V), and R/C at their worst
# against fast transistors and at their best against slow ones, with tt beside
# them; two ngspice at a time; writes build/crossings/table.md
.PHONY: crossings
crossings: netlist
	mkdir -p build/crossings
	$(PYTHON) flow/crossings.py --spiceinit $(SPICEINIT) -j 2

# ---- the controller's netlist through the stock flow (flow/ctrl, into build/flow) ----
.PHONY: flow logic
flow: ctrl
	sh flow/ctrl_flow.sh

# ---- the controller's reset test in Icarus, netlist and RTL ----
logic: ctrl
	$(PYTHON) flow/reset_test.py build/ctrl/yuccabuck_ctrl.v rtl/yuccabuck_ctrl.sv
