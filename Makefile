# yermo-vband build and benches

CELLS := lna mixer_gm quad lo_buffer offset_dac comparator bias_gen
CORE_CELLS := quad lo_buffer offset_dac comparator
# core cells that have a layout script
DRAWN := $(sort $(notdir $(basename $(wildcard layout/*.tcl))))
CORNER ?= tt_1v20_27
CONFIG := signoff/vband.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the kit's PCells need a Python with the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
COSIM := build/cosim/cal_sar.so
OSDI := build/model/vband_rx.osdi

CROSSED := crossed/crossed.toml
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' $(CROSSED))
CROSSED_BENCHES ?= frontend switching latch sarloop dac stress startup stability
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(CROSSINGS:%=crossed-$(bench)-%))

.PHONY: all netlists cosim osdi layouts layout-plots rx cal-mc calbench flow test crossed $(CROSSED_RUNS) core-lvs core-pex model sweep-p1db powerup datasheet-runs plots clean

all: netlists cosim osdi core-pex

netlists: $(NETLISTS)

# netlist a leaf cell
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.raw.spice $<
	@# xschem comments out the top cell's .subckt and .ends: restore them
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/$*.raw.spice > $@
	@rm -f build/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# build the SAR as a Verilator library for d_cosim
cosim: $(COSIM)

$(COSIM): rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module cal_sar_cosim ../../rtl/cal_sar_cosim.sv ../../rtl/cal_sar.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@# vlnggen names the library after a .v source; with .sv sources only it writes .so
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# compile the channel's Verilog-A model
osdi: $(OSDI)

$(OSDI): model/vband_rx.va
	@mkdir -p build/model
	openvaf $< -o $@

# run the whole channel at one corner
rx: all
	signoff sim $(CONFIG) rx --corner $(CORNER)

# run calibration over the 20 mismatch samples
cal-mc: all
	signoff sim $(CONFIG) cal --corner ss_1v08_m20 --samples 20

# run the cocotb bench of the SAR in Icarus on the model's fitted parameters
calbench:
	$(PYTHON) -m vband.calbench --params model/params/$(CORNER).json

# take cal_sar through the stock OpenROAD flow into build/flow
flow:
	flow/run

# run the tests, then sign off every configuration
test: all
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep .
	$(PYTHON) -m pytest -q tests
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config; \
	done

# draw a core cell from its Magic script, with the kit's PCells as devices
layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/pcell.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set KLAYOUT_PYTHON (or PYTHON_EXE) to a Python with the klayout module"; exit 1; }
	@mkdir -p build/layout/devices
	cd build/layout && KLAYOUT_PYTHON="$(KLAYOUT_PYTHON)" magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -f $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# check and extract the drawn core
core-lvs: netlists layouts
	signoff run signoff/core.toml --only drawn

core-pex: netlists layouts
	signoff extract signoff/core.toml $(DRAWN)
	@for cell in $(DRAWN); do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# draw the layout pictures of the documentation
layout-plots: layouts
	@for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/plot.py build/layout/$$cell.gds $$cell doc/layout_$$cell.png || exit 1; done

# run each block's shortest bench at every crossed corner, outside CI
# (make -j2 crossed runs two at once)
crossed: $(CROSSED_RUNS)
	@crossed/summary $(CROSSED_BENCHES)

$(CROSSED_RUNS): all
	@crossed/run $(word 2,$(subst -, ,$@)) $(word 3,$(subst -, ,$@))

# record calibration after a supply ramp at the three corners (outside CI)
powerup: all
	$(PYTHON) -m vband.record powerup --command "make powerup"

# record the channel's output against input power at the three corners (outside CI)
SWEEP_DBM := -50,-48,-46,-44,-42,-40,-38,-36,-34,-32,-30,-28,-26,-24,-22,-20
sweep-p1db: all
	$(PYTHON) -m vband.record sweep --serial --at tone_dbm=$(SWEEP_DBM) --output runs/sweep_p1db.csv --command "make sweep-p1db"
	$(PYTHON) -m vband.p1db runs/sweep_p1db.csv

# record the datasheet's curves at the three corners, the band at typical (outside CI)
BAND_LO := 56.9e9,57.9e9,58.9e9,59.9e9,60.9e9,61.9e9,62.9e9,63.9e9,64.9e9,65.9e9
datasheet-runs: all
	$(PYTHON) -m vband.record s11 --command "make datasheet-runs"
	$(PYTHON) -m vband.record noise --command "make datasheet-runs"
	$(PYTHON) -m vband.record dactransfer --command "make datasheet-runs"
	$(PYTHON) -m vband.record sweep --corner tt_1v20_27 --at lo_hz=$(BAND_LO) --output runs/gain_band.csv --command "make datasheet-runs"

# draw the datasheet's curves from the recorded runs
plots:
	$(PYTHON) doc/plots.py

# fit the model at one corner and keep its parameters
model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	$(PYTHON) -m vband.model build/model/$(CORNER)/spec/model/$(CORNER)/params.json model/params/$(CORNER).json \
	  --corner $(CORNER) --made-by "make model CORNER=$(CORNER)"

clean:
	rm -rf build
