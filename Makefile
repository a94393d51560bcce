XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl layout seqtest test tcltest signoff top clean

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

# SEQUENCER
# The d_cosim view that the cal testbench loads, and the sequencer's own Icarus testbench
SEQ_RTL := rtl/pithue_seq.sv

rtl: build/rtl/pithue_seq.vvp

build/rtl/pithue_seq.vvp: rtl/pithue_seq_cosim.sv $(SEQ_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/pithue_seq_tb.vvp: rtl/tb/pithue_seq_tb.sv $(SEQ_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

seqtest: build/rtl/pithue_seq_tb.vvp
	vvp -n $<

top: all
	signoff sim signoff/pithue.toml top --corner tt

tcltest:
	tclsh tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: tcltest signoff

clean:
	rm -rf build
