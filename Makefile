# Menvig build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc),)
$(error the IHP SG13G2 PDK is not under PDK_ROOT=$(PDK_ROOT); set PDK_ROOT to the folder that holds ihp-sg13g2)
endif

# the OpenROAD flow that sequencer_flow runs
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

# xschem quits with no netlist when HOME is unset, unwritable or has no .xschem folder
ifeq ($(shell test -n "$$HOME" -a -w "$$HOME" && echo ok),)
HOME := $(CURDIR)/build/home
export HOME
endif

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
STIMULI := build/benches/harness.inc build/benches/read_access_coupled.inc build/benches/idle.save build/benches/checkerboard.mem build/benches/checkerboard.check build/benches/array.force \
  $(foreach bench,checkerboard full_array read_access supply_current reset_access,build/benches/$(bench).hex) \
  $(foreach bench,checkerboard full_array read_access supply_current reset_access idle,build/benches/$(bench).ic build/benches/$(bench).force)

.PHONY: all netlists seq stimuli generated layout checkerboard test pytest signoff clean

all: netlists seq stimuli layout checkerboard

# Leaves are netlisted on every build, and netlists of leaves that are gone
# are removed, so a stale or hand-edited netlist never reaches a bench.
netlists:
	@mkdir -p build/xschem $(HOME)/.xschem
	@for stale in $(filter-out $(NETLISTS),$(wildcard build/xschem/*.spice)); do rm -f $$stale; done
	@set -e; for cell in $(CELLS); do \
	  rm -f build/xschem/$$cell.spice; \
	  (cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $$cell.sch >/dev/null); \
	  test -s build/xschem/$$cell.spice || { echo "no netlist of $$cell"; exit 1; }; \
	done

seq: build/rtl/menvig_drive.vvp

build/rtl/menvig_drive.vvp: rtl/menvig_seq.sv tb/menvig_drive.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

stimuli: $(STIMULI)

$(STIMULI) &: menvig/stimulus.py
	$(PYTHON) -m menvig.stimulus build/benches
	@touch $(STIMULI)

# regular netlists and benches are typed out by scripts; this
# keeps each in step with its script
# spice/array_lines.json is measured on the drawn core, so a moved line
# fails here until the file is measured again and committed
generated: spice/menvig_macro.py spice/array_netlists.py benches/margin_benches.py \
  spice/row_decoder.py benches/model_benches.py menvig/measure_lines.py layout
	@mkdir -p build/spice build/margin build/model_benches
	$(PYTHON) -m menvig.measure_lines build/layout build/spice/array_lines.json
	cmp build/spice/array_lines.json spice/array_lines.json
	$(PYTHON) benches/model_benches.py build/model_benches
	cmp build/model_benches/model_blocks.sp benches/model_blocks.sp
	cmp build/model_benches/model_read.sp benches/model_read.sp
	$(PYTHON) benches/margin_benches.py build/margin
	$(PYTHON) spice/row_decoder.py build/spice/row_decoder.sp
	cmp build/spice/row_decoder.sp spice/row_decoder.sp
	cmp build/margin/hold_margin.sp benches/hold_margin.sp
	cmp build/margin/read_margin.sp benches/read_margin.sp
	$(PYTHON) spice/menvig_macro.py build/spice/menvig_macro.sp
	$(PYTHON) spice/array_netlists.py build/spice
	cmp build/spice/menvig_macro.sp spice/menvig_macro.sp
	cmp build/spice/sram_row.sp spice/sram_row.sp
	cmp build/spice/sram_array.sp spice/sram_array.sp
	cmp build/spice/sram_array_lvs.sp spice/sram_array_lvs.sp

# Magic waits on stdin after a Tcl error and then exits 0, so the script
# catches its own errors and exits 1
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# drawn on every build, like the netlists, in about a second
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sram_core.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@for cell in sram_cell row_footer sram_array; do \
	  test -s build/layout/$$cell.gds || { echo "no layout of $$cell"; exit 1; }; \
	done

doc/sram_array_layout.png: layout layout/render.py
	klayout -zz -r layout/render.py -rd gds=build/layout/sram_array.gds -rd png=$@

checkerboard: netlists seq stimuli generated layout
	signoff sim signoff/menvig.toml checkerboard --corner tt -j 2

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists seq stimuli generated layout
	@set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf build

# Each block's shortest bench at the corner crossings, with the drawn core
# extracted, outside CI. signoff sim judges every row at the given corner,
# stretch rows and rows stated for other corners too, so a failure is read
# against each row's own scope in build/crossings/*/spec/table.md. Every
# crossing runs even after a miss.
CROSSING_BENCHES := write_margin hold_margin read_margin footer idle decoder column sense_offset read_access
CROSSING_JOBS ?= 3

.PHONY: crossings idle-split

crossings: netlists seq stimuli generated layout
	@status=0; \
	for run in "slow_cold ss_cold temp=-40" "fast_hot_low ff_hot temp=125" \
	  "ff_wcs ff_wcs temp=125" "ss_bcs ss_bcs temp=-40"; do \
	  set -- $$run; \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$2 --at vdd=1.08 --at $$3 \
	    --samples 0 -j $(CROSSING_JOBS) --out build/crossings/$$1 || status=1; \
	done; \
	exit $$status

# Idle and footers-on current by block and leakage path at 125 C, outside CI
idle-split: netlists seq stimuli generated layout
	$(PYTHON) benches/idle_split.py spice/menvig_macro.sp build/benches/menvig_macro_split.sp
	signoff sim benches/idle_split.toml idle_split --corner ff_hot,fs,tt,ss_cold,sf --at temp=125 \
	  -j $(CROSSING_JOBS) --out build/idle_split
