# BALF build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/balf.toml
RTL := rtl/balf_cal.sv rtl/balf_cal_cosim.sv

.PHONY: all test pytest logic whole whole-long signoff clean

all: build/balf_cal_cosim.vvp

# calibration logic for ngspice's d_cosim
build/balf_cal_cosim.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ -s balf_cal_cosim $(RTL)

test: pytest logic

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run.sh

# whole circuit at the typical corner, figures printed
whole: all
	signoff sim $(CONFIG) whole --corner tt

# whole with long windows, outside CI, for the settled values and the settling (records under runs/)
CORNER ?= tt
SAMPLES ?= 3
JOBS ?= 3
AT ?=
NAME ?= $(CORNER)
LONG_FLAGS ?=
whole-long: all
	PYTHONPATH=. $(PYTHON) runs/whole_long.py --corner $(CORNER) --samples $(SAMPLES) --jobs $(JOBS) $(LONG_FLAGS) \
		$(foreach setting,$(AT),--at $(setting)) --out build/whole_long/$(NAME) --record runs/whole_long_$(NAME).txt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
