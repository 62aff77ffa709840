# BALF build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/balf.toml
RTL := rtl/balf_cal.sv rtl/balf_cal_cosim.sv

.PHONY: all test pytest logic whole signoff trim-pvt crossings clean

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

signoff: all
	signoff run $(CONFIG)

# Long records outside CI; each writes its table under runs/

# trim step and range over supply and temperature at the three process corners
trim-pvt: all
	signoff sim $(CONFIG) ota --corner tt,ss_cold,ff_hot --samples 0 --at temp=0,27,70 \
		--at vdd=1.62,1.8,1.98 -j 2 --out build/trim_pvt > build/trim_pvt.log
	{ echo "F3: trim step and range of the nominal OTA over supply and temperature (make trim-pvt)"; \
	  echo "Each run is the ota bench without mismatch. A run's name gives the process and RC of a"; \
	  echo "sign-off corner (tt, ss of ss_cold, ff of ff_hot), then the temperature and the supply."; \
	  echo; grep '^row' build/trim_pvt.log; echo; \
	  $(PYTHON) runs/sweep_table.py build/trim_pvt/spec/ota dac_lsb_uv dac_range_mv offset_mv; \
	} > runs/f3_trim_pvt.txt

# each block's shortest bench at the crossed corners of runs/crossings/crossings.toml
CROSSING_BENCHES := ota loop clkgen comparator step
crossings: all
	for bench in $(CROSSING_BENCHES); do \
		signoff sim runs/crossings/crossings.toml $$bench --samples 0 -j 2 \
			--out build/crossings/$$bench > build/crossings_$$bench.log || exit 1; \
	done

clean:
	rm -rf build
