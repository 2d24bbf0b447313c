PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
RTL := rtl/lunwl_ctrl.sv rtl/lunwl_ctrl_cosim.sv

.PHONY: all netlist rtl layout layout-png test signoff $(CONFIGS:%=signoff-%) check pattern plots clean crossings write-yield margin-yield
all: netlist rtl layout

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) xschem -n -s -q -x \
	  --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "unresolved symbol in $@"; rm -f $@; exit 1; }

netlist: $(NETLISTS)

$(BUILD)/rtl/lunwl_ctrl.vvp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s lunwl_ctrl_cosim $(RTL)

rtl: $(BUILD)/rtl/lunwl_ctrl.vvp $(BUILD)/benches/pattern_stimulus.spice $(BUILD)/benches/powerup_top.ic $(BUILD)/benches/powerup_macro.ic

test: all
	python3 -m unittest discover -s tests -t . -v

# the drawn blocks' and the levels configurations run beside the macro's, whose planted faults leave cores idle
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
signoff: all
	@status=0; $(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:%=signoff-%) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

signoff-%:
	signoff run signoff/$*.toml

check: test signoff

pattern: all
	signoff sim signoff/lunwl_selftrim.toml pattern --corner tt

clean:
	rm -rf $(BUILD)

$(BUILD)/benches/pattern_stimulus.spice: benches/pattern_stimulus.py
	@mkdir -p $(BUILD)/benches
	python3 benches/pattern_stimulus.py > $@

$(BUILD)/benches/powerup_top.ic: benches/powerup.py
	@mkdir -p $(BUILD)/benches
	python3 benches/powerup.py xdut.xmacro.xarray > $@

$(BUILD)/benches/powerup_macro.ic: benches/powerup.py
	@mkdir -p $(BUILD)/benches
	python3 benches/powerup.py xdut.xarray > $@

# drawn blocks: one Magic script each, run in build/layout; Magic leaves EXTBlock off rppd, so it is added after
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

layout-png: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) doc/layout_png.py $(BUILD)/layout/$$cell.gds doc/img/$${cell}_layout.png || exit 1; done

# records outside CI, each run with every core; results go into the design notes
JOBS ?= 8
export JOBS
crossings: all
	signoff sim records/crossings.toml levels write_trial -j $(JOBS) --out $(BUILD)/crossings
	python3 benches/record.py $(BUILD)/crossings

# The table is the record, so signoff's exit status is not allowed to stop these targets. A pattern
# run that stopped on too small a time step runs once more with reltol 1e-4, JOBS of them side by
# side, as the trim and rsnm searches do, and the table marks it; the trim bench repeats its own runs
# that way.
SAMPLES ?= 16
comma := ,
YIELD_CORNERS ?= sf_cold,fs_hot
YIELD_OUT = $(BUILD)/write_yield_$(subst $(comma),_,$(YIELD_CORNERS))
write-yield: all
	-signoff sim records/write_yield.toml pattern --corner $(YIELD_CORNERS) --samples $(SAMPLES) -j $(JOBS) --out $(YIELD_OUT)
	python3 benches/rerun.py $(YIELD_OUT) pattern python3 benches/pattern.py
	python3 benches/record.py $(YIELD_OUT)

MARGIN_SAMPLES ?= 8
MARGIN_OUT = $(BUILD)/margin_yield_$(subst $(comma),_,$(YIELD_CORNERS))
margin-yield: all
	-signoff sim records/margin_yield.toml trim --corner $(YIELD_CORNERS) --samples $(MARGIN_SAMPLES) -j $(JOBS) --out $(MARGIN_OUT)
	python3 benches/record.py $(MARGIN_OUT)

# datasheet plots from a sign-off run folder; matplotlib lives in a venv under build/
RUN ?= $(BUILD)/signoff
plots:
	@test -x $(BUILD)/venv/bin/python || { python3 -m venv $(BUILD)/venv && $(BUILD)/venv/bin/pip install -q matplotlib; }
	$(BUILD)/venv/bin/python doc/plots.py $(RUN)
