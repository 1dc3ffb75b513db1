# Menvig build and test

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists seq stimuli generated checkerboard test pytest signoff clean

all: netlists seq stimuli checkerboard

netlists: $(NETLISTS)

# xschem quits with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@test -s $@

seq: build/rtl/menvig_drive.vvp

build/rtl/menvig_drive.vvp: rtl/menvig_seq.sv tb/menvig_drive.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

stimuli: build/benches/harness.inc

build/benches/harness.inc: menvig/stimulus.py
	$(PYTHON) -m menvig.stimulus build/benches

# regular netlists, schematics and benches are typed out by scripts; this
# keeps each in step with its script
generated: spice/menvig_macro.py spice/array_netlists.py benches/margin_benches.py xschem/column_cells.py \
  xschem/logic_cells.py spice/row_decoder.py
	@mkdir -p build/spice build/margin
	$(PYTHON) benches/margin_benches.py build/margin
	@mkdir -p build/cells
	$(PYTHON) xschem/column_cells.py build/cells
	$(PYTHON) xschem/logic_cells.py build/cells
	for f in write_driver sense_amp out_latch nand2 nand3 sl_driver wl_driver; do \
	  cmp build/cells/$$f.sch xschem/$$f.sch && cmp build/cells/$$f.sym xschem/$$f.sym || exit 1; \
	done
	cmp build/cells/inv.sch xschem/inv.sch
	$(PYTHON) spice/row_decoder.py build/spice/row_decoder.sp
	cmp build/spice/row_decoder.sp spice/row_decoder.sp
	cmp build/margin/hold_margin.sp benches/hold_margin.sp
	cmp build/margin/read_margin.sp benches/read_margin.sp
	$(PYTHON) spice/menvig_macro.py build/spice/menvig_macro.sp
	$(PYTHON) spice/array_netlists.py build/spice
	cmp build/spice/menvig_macro.sp spice/menvig_macro.sp
	cmp build/spice/sram_row.sp spice/sram_row.sp
	cmp build/spice/sram_array.sp spice/sram_array.sp

checkerboard: netlists seq stimuli generated
	signoff sim signoff/menvig.toml checkerboard --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists seq stimuli generated
	@set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf build
