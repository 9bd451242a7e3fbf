# UWB LNA: netlists, benches at typical, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna_cg lna_cascode lna_feedback lna_follower lna_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := ac noise sparam step iip3 wake power pd gainstep gainstep_sp wakestep gainchange
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/lna_core.gds
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MODEL := build/model/lna_model.osdi
WIRING_CONFIG := signoff/lna_core.toml

.DELETE_ON_ERROR:

.PHONY: all netlists venv layout model benches design wiring wiring-table wiring-hr crossings frame frame-fault datasheet \
  records-linearity records-wideband test pytest signoff clean

all: model benches

netlists: $(NETLISTS)

# The benches' post steps and the tests run in this venv. The stamp stands
# for it, because touching .venv/bin/python would touch the interpreter that
# it links to and make every later target look stale.
VENV := .venv/requirements.stamp

venv: $(VENV)

$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# xschem wants a writable ~/.xschem, and runs that start together need the
# undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no .subckt $* in $@"; exit 1; }

# Magic draws the core and writes its GDS, then EXTBlock goes over the rppd bodies.
# Stale .mag files in the folder would be read back in place of the new cells.
layout: $(LAYOUT)

$(LAYOUT): layout/lna_core.tcl layout/extblock.py $(VENV)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl \
	  < /dev/null > magic.log 2>&1 || { grep -v '^ ' magic.log | tail -20; exit 1; }
	@grep '^lna_core:' $(@D)/magic.log
	$(PYTHON) layout/extblock.py $@ $@

# The behavioural model, compiled from source
model: $(MODEL)

$(MODEL): model/lna_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }

doc/lna_core_layout.png: $(LAYOUT) doc/lna_core_layout.py
	klayout -zz -r doc/lna_core_layout.py -rd gds=$(LAYOUT) -rd png=$@

benches: netlists venv
	@echo "Figures at tt, schematic"
	@for bench in $(BENCHES); do \
	  signoff sim signoff/lna.toml $$bench --corner tt --samples 0 | grep ' tt: ' || exit 1; \
	done

# Design runs at typical, outside CI. The S11 plot in doc/ is written here.
# The feedback run takes M3 out by its schematic name, which the extracted
# netlist renumbers, so it runs on the schematic. The others run on the
# extracted core.
design: netlists venv layout
	signoff sim design/lna_design.toml feedback --corner tt --samples 0 --schematic | grep ' tt: '
	@for run in stability noise_shares; do \
	  signoff sim design/lna_design.toml $$run --corner tt --samples 0 | grep ' tt: ' || exit 1; \
	done
	@cat build/signoff/lna_design.sim.noise_shares/spec/noise_shares/tt/post.log
	cp build/signoff/lna_design.sim.feedback/spec/feedback/tt/s11_feedback.png doc/

# ac, noise and sparam at the three corners on the core extracted with its wire
# resistance, into build/wiring for the wiring table.
wiring: netlists venv layout
	signoff sim $(WIRING_CONFIG) ac noise sparam -j 3 --samples 0 --out build/wiring | grep -e ' tt: ' -e ' ss_cold: ' -e ' ff_hot: '

# The wiring table of the layout notes, on the run of make wiring (made again
# when the GDS is newer): wire resistance by a DC solve, wiring capacitance
# against each device extracted alone, and ac and noise at tt and ff_hot with
# each net's wires shorted. About 10 minutes.
wiring-table: netlists venv layout
	@test build/wiring/netlists/lna_core.spice -nt $(LAYOUT) || $(MAKE) wiring
	$(PYTHON) design/wiring_table.py --run build/wiring --config $(WIRING_CONFIG)

# ac and noise at ff_hot on the core extracted with Magic's high-resistance,
# high-capacitance style, beside the same flow at the typical style and the
# run of make wiring. Once, outside CI.
wiring-hr: netlists venv layout
	@test build/wiring/netlists/lna_core.spice -nt $(LAYOUT) || $(MAKE) wiring
	$(PYTHON) design/wiring_hr.py --run build/wiring

# The shortest benches at every crossing of the specification's ranges,
# outside CI: ac, noise and sparam on the rc netlist, the transients on the
# capacitance-only one. doc/crossings.md is written here.
crossings: netlists venv layout
	$(PYTHON) design/crossings.py

# Radar frames on the model fitted at tt, outside CI. frame-fault runs the
# same on a copy of the tree with the IREF-switch fault patched in.
frame: netlists venv layout model
	signoff sim design/frame.toml frame --corner tt --samples 0 --out build/frame/run | grep ' tt: '
	@grep '^note' build/frame/run/spec/frame/tt/command.log

frame-fault: frame
	model/frame_fault.sh tests/faults/iref_switch.patch build/frame_fault

# The datasheet from the sign-off run of signoff/lna.toml and the frame run,
# each made here when it is missing. The generator refuses a run whose inputs
# differ from the tree.
datasheet: netlists venv layout model doc/lna_core_layout.png
	@test -f build/signoff/lna/report.json || signoff run signoff/lna.toml
	@test -f build/frame/frame.json || $(MAKE) frame
	$(PYTHON) scripts/datasheet.py --run build/signoff/lna --frame build/frame/frame.json --out doc/datasheet.md --png doc/datasheet

# Linearity sweeps in every gain setting and the wideband response on the
# extracted core, outside CI. Each writes its own section of doc/records.md.
# The linearity sweeps are 141 transients and take hours on three workers.
records-linearity: netlists venv layout
	$(PYTHON) design/records.py linearity

records-wideband: netlists venv layout
	$(PYTHON) design/records.py wideband

pytest: netlists venv model
	$(PYTHON) -m pytest -q tests

# The rc sign-off of the core runs beside the main one on two more cores,
# because the main run's length is set by a few long transients and not by
# its cores. Each run's output is printed once both have ended.
signoff: netlists venv layout model
	@test "$(sort $(CONFIGS))" = "signoff/lna.toml signoff/lna_core.toml" || { echo "signoff: unexpected configurations $(CONFIGS)"; exit 1; }
	@mkdir -p build/signoff
	@signoff run signoff/lna_core.toml -j 2 > build/signoff/lna_core.out 2>&1 & core=$$!; \
	  signoff run signoff/lna.toml > build/signoff/lna.out 2>&1; main=$$?; \
	  wait $$core; rest=$$?; \
	  cat build/signoff/lna.out build/signoff/lna_core.out; \
	  test $$main -eq 0 -a $$rest -eq 0
	@echo "Open items (signoff/pending):"
	@grep -v -e '^#' -e '^$$' signoff/pending

# The unit tests run beside the sign-off, whose length is set by a few long
# transients; each one's output is printed once both have ended, the
# sign-off's last.
test: netlists venv layout model
	@mkdir -p build
	@$(MAKE) --no-print-directory pytest > build/pytest.out 2>&1 & tests=$$!; \
	  $(MAKE) --no-print-directory signoff > build/signoff.out 2>&1; checks=$$?; \
	  wait $$tests; unit=$$?; \
	  cat build/pytest.out build/signoff.out; \
	  test $$checks -eq 0 -a $$unit -eq 0

clean:
	rm -rf build
