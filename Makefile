# BALF build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/balf.toml
RTL := rtl/balf_cal.sv rtl/balf_cal_cosim.sv

.PHONY: all layout layout-picture test pytest logic whole signoff clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT ?= klayout

all: build/balf_cal_cosim.vvp layout

# calibration logic for ngspice's d_cosim
build/balf_cal_cosim.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ -s balf_cal_cosim $(RTL)

# OTA with its trim DAC, drawn by Magic from the kit's generators
layout: build/layout/balf_ota.gds

build/layout/balf_ota.gds: layout/balf_ota.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/balf_ota.tcl < /dev/null > build/layout/balf_ota.log 2>&1
	@# Magic exits 0 after an error in its script, so the GDS itself is the check
	test -s $@ || { tail -5 build/layout/balf_ota.log; exit 1; }

# picture of the drawn OTA for the docs, committed
layout-picture: doc/balf_ota_layout.png

doc/balf_ota_layout.png: build/layout/balf_ota.gds layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=build/layout/balf_ota.gds -rd png=$@

test: pytest logic

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run.sh

# whole circuit at the typical corner, figures printed
whole: all
	signoff sim $(CONFIG) whole --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
