# nowra-integrator build and test

CELLS := nowra_bias nowra_stage1 nowra_stage2 nowra_cmfb1 nowra_cmfb2 nowra_rin nowra_bank
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics netlists check-schematics test unit signoff integrate plots clean crossings

all: netlists

# every leaf is drawn by hand except the bank, which its script writes
schematics: xschem/nowra_bank.sch

xschem/nowra_bank.sch: xschem/gen_bank.tcl
	tclsh xschem/gen_bank.tcl > $@.tmp && mv $@.tmp $@

netlists: $(NETLISTS) build/ctrl/nowra_ctrl.spice

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# routed nowra_ctrl, hold and clock buffers included, as SPICE of the kit's cells
FLOW_FINAL := build/flow/results/sky130hd/nowra_ctrl/base/6_final.v

$(FLOW_FINAL): rtl/nowra_ctrl.sv flow/config.mk flow/nowra_ctrl.sdc flow/padding.tcl flow/run.tcl flow/slack.tcl flow/figures.tcl
	@mkdir -p build/flow
	tclsh flow/run.tcl build/flow > build/flow/run.log || { tail -20 build/flow/run.log >&2; exit 1; }

build/ctrl/nowra_ctrl.spice: $(FLOW_FINAL) spice/nowra_ctrl.tcl
	@mkdir -p build/ctrl
	tclsh spice/nowra_ctrl.tcl $< $@

# the committed bank schematic must match its script
check-schematics:
	@mkdir -p build/check
	@tclsh xschem/gen_bank.tcl > build/check/nowra_bank.sch
	@cmp -s build/check/nowra_bank.sch xschem/nowra_bank.sch || { echo "xschem/nowra_bank.sch is stale: run make schematics" >&2; exit 1; }

unit:
	tclsh tests/all.tcl

# both configurations; a FAIL in the first still lets the second run, and fails the target
signoff: netlists layout
	@status=0; \
	for config in signoff/nowra.toml signoff/nowra_ota.toml; do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

test: check-schematics netlists unit signoff

# main job: the integrator's transient at typical
integrate: netlists layout
	signoff sim signoff/nowra.toml integrate --corner tt_1v80_27c

# drawn op-amp core: layout, its LVS schematic and the bias subcircuit for its deck
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OTA_LEAVES := nowra_stage1 nowra_stage2 nowra_cmfb1 nowra_cmfb2

.PHONY: layout lvs-netlist layout-plot

layout: build/layout/nowra_ota.gds lvs-netlist

build/layout/nowra_ota.gds: layout/nowra_ota.tcl spice/nowra_ota.spice
	@mkdir -p build/layout
	@rm -f $@ build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/nowra_ota.tcl < /dev/null > magic.log 2>&1 \
	  || { grep -v '^Diagnostic' magic.log | tail -20 >&2; exit 1; }
	@test -s $@ || { echo "Magic wrote no GDS; see build/layout/magic.log" >&2; exit 1; }
	@! grep 'must be at least' build/layout/magic.log >&2 || { echo "a via was left out; see build/layout/magic.log" >&2; exit 1; }

lvs-netlist: build/lvs/nowra_ota.spice build/lvs/cells/nowra_bias.spice

# xschem writes a top cell's .subckt as a comment unless top_is_subckt is set
build/lvs/cells/%.spice: xschem/%.sch
	@mkdir -p build/lvs/cells $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/lvs/cells $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $<" >&2; exit 1; }

build/lvs/nowra_ota.spice: spice/nowra_ota.spice $(OTA_LEAVES:%=build/lvs/cells/%.spice)
	cat $^ > $@

layout-plot: build/layout/nowra_ota.gds
	$(or $(PYTHON_EXE),python3) doc/plots/layout.py build/layout/nowra_ota.gds doc/plots/nowra_ota_layout.png

# every bench at the crossing corners, outside CI, into doc/crossings.md
crossings: netlists layout
	tclsh crossings/run.tcl

clean:
	rm -rf build

# datasheet plots (needs matplotlib), from the last signoff run of signoff/nowra.toml
plots:
	python3 doc/plots/plots.py build/signoff/nowra/spec build/plots doc/plots
