XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl layout pictures seqtest seq-params test tcltest signoff top reference crossings cal-top-clock clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is checked for its subcircuit line
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# LAYOUT
# Each layout/CELL.tcl draws one block in Magic, run from build/gds, and writes
# the GDS named by OUT.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(wildcard layout/*.tcl)
GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(LAYOUTS))

layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds && rm -f $@
	cd build/gds && OUT=$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	  < /dev/null > $*.log 2>&1
	@test -s $@ || { cat build/gds/$*.log; exit 1; }

# Pictures of the drawn blocks for the documents, committed as doc/layout/CELL.png
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

pictures: $(GDS)
	@mkdir -p doc/layout
	for gds in $(GDS); do \
	  klayout -zz -r scripts/layout_png.py -rd gds=$$gds -rd lyp=$(LYP) \
	    -rd png=doc/layout/$$(basename $$gds .gds).png || exit 1; \
	done

# SEQUENCER
# The d_cosim view that the cal testbench loads, and the sequencer's own Icarus testbench
SEQ_RTL := rtl/pithue_seq.sv

rtl: build/rtl/pithue_seq.vvp

build/rtl/pithue_seq.vvp: rtl/pithue_seq_cosim.sv $(SEQ_RTL) rtl/pithue_seq_params.svh
	@mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ $(filter %.sv,$^)

build/rtl/pithue_seq_tb.vvp: rtl/tb/pithue_seq_tb.sv $(SEQ_RTL) rtl/pithue_seq_params.svh
	@mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ $(filter %.sv,$^)

seqtest: build/rtl/pithue_seq_tb.vvp
	vvp -n $<

# NODE AND PLATE CONSTANTS
# rtl/pithue_seq_params.svh is generated from the nodes testbench at tt and committed.
# Rerun this after a change to the core, the switches or calcap.
seq-params: all
	signoff sim signoff/pithue.toml nodes --corner tt --samples 0 --out build/seq_params
	tclsh scripts/seq_params.tcl build/seq_params/spec/nodes/tt/run.log rtl/pithue_seq_params.svh \
	  "the nodes testbench at tt (make seq-params)"

top: all
	signoff sim signoff/pithue.toml top --corner tt

# FINE-STEP REFERENCE
# The top testbench at a 5 ns step and at its usual step, at each corner, outside
# CI. Each run prints every measured cycle's duty and A and C at the start of T_u.
REFERENCE_CORNERS := tt,ss_cold,ff_hot

reference: all
	signoff sim reference/fine.toml top_fine --corner $(REFERENCE_CORNERS) --samples 0 \
	  --at max_step=5n --out build/reference/fine -j 3
	signoff sim signoff/pithue.toml top --corner $(REFERENCE_CORNERS) --samples 0 \
	  --out build/reference/usual -j 3

# CROSSINGS
# The shortest testbenches of the blocks at the crossings of the ranges, outside CI.
# ss_cold is slow and cold at 3.0 V.
CROSSING_CORNERS := ss_cold,ss_hot_high,ff_hot_low,tt_passives_wcs,tt_passives_bcs

crossings: all
	-signoff sim reference/crossings.toml startup noise reset nodes park --corner $(CROSSING_CORNERS) \
	  --samples 0 --out build/crossings -j 4
	tclsh scripts/crossings.tcl build/crossings/spec/values.csv doc/crossings.rst

# CAL AT THE TOP CLOCK RATE
# The cal testbench at 50 MHz, outside CI: moves land 38 ticks (0.76 us) after the
# synchronised rise of pwm, against 7.6 us at 5 MHz. It prints the code, the plates'
# extremes and A at the start of T_u in each set.
cal-top-clock: all
	signoff sim reference/top_clock.toml cal_top_clock --corner tt --samples 0 \
	  --at fclk=50e6 --at iph=200n --at cosim_delay=50n --out build/top_clock

tcltest:
	tclsh tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: tcltest signoff

clean:
	rm -rf build
