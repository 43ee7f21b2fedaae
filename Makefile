# ------------------------------------------------------------------------------
# Makefile   netlists, tests and sign-off for Rumba-Gain
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
CELLS   := inbuf srn curamp cmfb bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN   := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
BLOCKS  := $(filter-out rumba_gain,$(DRAWN))
LAYOUTS := $(DRAWN:%=build/layout/%.mag)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON  ?= python3
comma   := ,
empty   :=
space   := $(empty) $(empty)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ci setup netlists layout reduced extracted model layout-plots headroom crossings noise-table records im3 im3-anchor thd burst test pytest signoff clean

all: netlists layout model

ci: test

netlists: $(NETLISTS) build/lvs/rumba_gain.spice

# the macro's schematic hierarchy in one file, for the macro's own LVS
build/lvs/rumba_gain.spice: spice/rumba_gain.spice $(NETLISTS)
	@mkdir -p build/lvs
	cat $(NETLISTS) spice/rumba_gain.spice > $@

# xschem needs a ~/.xschem, and comments out the top .subckt without top_is_subckt
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

# Magic reads any stale view of the same name from its folder, so each script
# runs in build/layout and starts from an empty cell
layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null
	@test -s $@

# the macro places the drawn blocks, and its script writes the LEF beside it
build/layout/rumba_gain.mag: $(CELLS:%=build/layout/%.mag)

# The rows simulate reduced copies of Magic's extraction (dummies left out,
# fingers merged, coupling under 1 fF moved to ground): the whole macro and
# srn alone for its own testbench. The loop testbench's core, the macro with
# the common-mode loops cut, keeps every coupling. See rumba/reduce.py.
reduced: build/reduced/srn.spice build/reduced/rumba_gain.spice

build/reduced/srn.spice: build/netlist/srn.spice build/layout/srn.mag rumba/reduce.py
	@mkdir -p build/reduced
	signoff extract signoff/srn.toml srn
	$(PYTHON) -m rumba.reduce build/extracted/srn.spice $@

build/reduced/rumba_gain.spice: build/lvs/rumba_gain.spice build/layout/rumba_gain.mag rumba/reduce.py
	@mkdir -p build/reduced
	signoff extract signoff/macro.toml rumba_gain
	$(PYTHON) -m rumba.reduce build/extracted/rumba_gain.spice $@ --core build/reduced/rumba_gain_core.spice

# Verilog-A model, compiled for ngspice
model: build/model/rumba_gain.osdi

build/model/rumba_gain.osdi: model/rumba_gain.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# doc/layout_CELL.png from the GDS that signoff extract writes
layout-plots: netlists layout
	for cell in $(BLOCKS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/macro.toml rumba_gain
	klayout -zz -r doc/layout_png.py -rd cells=$(subst $(space),$(comma),$(DRAWN))

# Python packages of the measurement code and its tests
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	@mkdir -p $(HOME)/.xschem

# measurement code, then every sign-off configuration, whole
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# rumba_gain.toml, the long one, runs beside the drawn blocks' and the macro's
# configurations, whose DRC runs on one thread
signoff: setup netlists layout reduced model
	@echo "open items (signoff/pending):"; cat signoff/pending
	@mkdir -p build/logs
	@status=0; \
	signoff run signoff/rumba_gain.toml > build/logs/rumba_gain.log 2>&1 & models=$$!; \
	for config in $(filter-out signoff/rumba_gain.toml,$(CONFIGS)); do \
	  signoff run $$config || status=1; \
	done; \
	wait $$models || status=1; \
	cat build/logs/rumba_gain.log; \
	for config in $(CONFIGS); do \
	  table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
	  test -f $$table && cat $$table || { echo "no table from $$config"; status=1; }; \
	done; exit $$status

# Records outside CI: least saturation margin of every device over a 2 Vpp
# cycle, and the block testbenches at the range crossings. With EXTRACTED=1
# both run on the drawn views: the reduced macro and each block's extraction.
CROSSING_BENCHES := buffer switch_arm amp_loop amp_hd3 startup pdown_held latch
VIEWS := $(if $(EXTRACTED),extracted,netlists)
DRAWN_FLAG := $(if $(EXTRACTED),--extracted,)

extracted: netlists layout reduced
	for cell in inbuf curamp cmfb bias; do signoff extract signoff/$$cell.toml $$cell || exit 1; done

headroom: $(VIEWS)
	$(PYTHON) -m rumba.headroom $(DRAWN_FLAG)

crossings: $(VIEWS)
	$(PYTHON) -m rumba.crossing $(DRAWN_FLAG) $(CROSSING_BENCHES)

# Ten largest input-referred noise contributors at ss_hot, 18 dB code
noise-table: $(VIEWS)
	$(PYTHON) -m rumba.noise_table $(DRAWN_FLAG)

# Records on the fitted model, outside CI: two-tone IM3, THD against
# frequency and duty-cycled bursts at tt and at ss_hot, the corner of the
# worst THD. Each corner's parameters come from a fresh run of the model
# testbench there. The IM3 record states its difference from one two-tone
# run of the extracted core at tt (im3-anchor), taken on that run's netlists.
RECORD_CORNERS := tt ss_hot

records: im3 thd burst

build/records/params_%.txt: netlists layout reduced model
	@mkdir -p build/records
	signoff sim signoff/rumba_gain.toml model --corner $* --out build/records/fit_$*
	cp build/records/fit_$*/spec/model/$*/params.txt $@
	echo "signoff sim signoff/rumba_gain.toml model --corner $* on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with local changes')" > build/records/params_$*.run

im3-anchor: build/records/im3_anchor.txt

build/records/im3_anchor.txt: build/records/params_tt.txt benches/im3_anchor.sp
	$(PYTHON) -m rumba.records anchor --corners tt

im3: build/records/im3_anchor.txt
im3 thd burst: $(RECORD_CORNERS:%=build/records/params_%.txt)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m rumba.records $@ --corners $(subst $(space),$(comma),$(RECORD_CORNERS))

clean:
	rm -rf build
