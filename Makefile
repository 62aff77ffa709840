# BALF build, tests and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/balf.toml
RTL := rtl/balf_cal.sv rtl/balf_cal_cosim.sv

.PHONY: all venv layout layout-picture test pytest logic whole whole-long signoff trim-pvt ota-mismatch-dac load-mode crossings model-records datasheet clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT ?= klayout

all: venv build/balf_cal_cosim.vvp layout build/merged/balf_sc.spice

# Python environment for the scripts, the tests and signoff's post scripts and command benches.
# Remade when requirements.txt is newer; the machine's own python3 lacks scipy and pytest.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@python3 -c 'import venv, ensurepip' 2>/dev/null || { \
		echo "make: python3 has no venv or ensurepip module (Debian: apt-get install python3-venv)" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# calibration logic for ngspice's d_cosim
build/balf_cal_cosim.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ -s balf_cal_cosim $(RTL)

# OTA with its trim DAC, the comparator and the switched-capacitor core, drawn by Magic from the
# kit's generators
LAYOUTS := balf_ota balf_comparator balf_sc
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@# Magic exits 0 after an error in its script, so the GDS itself is the check
	test -s $@ || { tail -5 build/layout/$*.log; exit 1; }

# The core as Magic extracts it, then each array's parallel MIM units as one device: Magic
# gives one device a unit, about 10,000 in all, which the benches would otherwise carry.
# balf.merge_units needs only the standard library, so a planted fault's copy can run it without
# the virtual environment.
build/merged/balf_sc.spice: build/layout/balf_sc.gds cells/balf_sc.spice layout/balf_sc_extract.toml balf/merge_units.py
	signoff extract layout/balf_sc_extract.toml balf_sc --to build/magic_extracted
	python3 -m balf.merge_units build/magic_extracted/balf_sc.spice $@

# pictures of the drawn blocks for the docs, committed
layout-picture: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=$< -rd png=$@

test: pytest logic

pytest: venv
	$(PYTHON) -m pytest -q tests

logic: venv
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

# Long records outside CI; each writes its table under runs/

# trim step and range over supply and temperature at the three process corners, and at the
# crossed corners of runs/crossings/crossings.toml (slow transistors with low resistors, fast with high).
# signoff sim exits with 1 for a missed row, here the range away from tt, and 2 for an error;
# a miss of any other row fails the target.
trim-pvt: all
	signoff sim $(CONFIG) ota --corner tt,ss_cold,ff_hot --samples 0 --at temp=0,27,70 \
		--at vdd=1.62,1.8,1.98 -j 2 --out build/trim_pvt > build/trim_pvt.log || test $$? -eq 1
	! grep '^row [a-z_0-9]*, missed' build/trim_pvt.log | grep -v '^row dac_range,' \
		|| { echo "trim-pvt: a row other than dac_range missed (build/trim_pvt.log)" >&2; exit 1; }
	signoff sim runs/crossings/crossings.toml ota --corner ss_cold_lowrc,ff_hot_highrc --samples 0 \
		--at temp=0,27,70 --at vdd=1.62,1.8,1.98 -j 2 --out build/trim_pvt_crossed > build/trim_pvt_crossed.log \
		|| test $$? -eq 1
	{ echo "F3 and G6: trim step and range of the nominal OTA over supply and temperature (make trim-pvt)"; \
	  echo "Each run is the ota bench without mismatch, on the drawn OTA's extracted netlist. A run's"; \
	  echo "name gives the process and RC of a corner (tt, ss with high R and C of ss_cold, ff with low"; \
	  echo "R and C of ff_hot, and crossed, ss with low R and C of ss_cold_lowrc, ff with high R and C of"; \
	  echo "ff_hot_highrc), then the temperature and the supply. Made on $$(date +%F). The row lines say"; \
	  echo "\"on the schematic\" because the bench's CMFB and kit cells are schematics; the OTA itself is"; \
	  echo "extracted. The dac_range row is judged at tt, 27 C and 1.8 V alone; it is printed for all, and"; \
	  echo "its misses elsewhere make signoff sim exit with 1, which the target accepts. A run that printed"; \
	  echo "no figures fails the tables below."; \
	  echo; echo "Sign-off corners:"; grep '^row' build/trim_pvt.log; \
	  echo; echo "Crossed corners: runs/crossings/crossings.toml holds no rows, so their figures are in the"; \
	  echo "second table below."; echo; \
	  $(PYTHON) runs/sweep_table.py build/trim_pvt/spec/ota dac_lsb_uv dac_range_mv offset_mv && echo && \
	  $(PYTHON) runs/sweep_table.py build/trim_pvt_crossed/spec/ota dac_lsb_uv dac_range_mv offset_mv; \
	} > runs/f3_trim_pvt.txt

# trim step and range of every tt mismatch sample of the ota bench
ota-mismatch-dac: all
	$(PYTHON) runs/ota_mismatch_dac/make_deck.py
	signoff sim runs/ota_mismatch_dac/ota_mismatch.toml ota_steps --corner tt --samples 30 -j 2 \
		--out build/ota_mismatch_dac > build/ota_mismatch_dac.log
	{ echo "The trim DAC's step and range over the 30 tt mismatch samples of the ota bench (make ota-mismatch-dac)"; \
	  echo; echo "Each sample is the ota bench with the DAC measured as at nominal (runs/ota_mismatch_dac/ota_steps.sp),"; \
	  echo "on the drawn OTA's extracted netlist. Made on $$(date +%F)."; echo; \
	  $(PYTHON) runs/ota_mismatch_dac.py build/ota_mismatch_dac/spec/ota_steps; \
	} > runs/ota_mismatch_dac.txt

# codes of a calibration at 27 C loaded from the NVM word at 0 C and 70 C, tt mismatch samples
load-mode: all
	PYTHONPATH=. $(PYTHON) runs/load_mode.py --samples 4 --jobs 4 --out build/load_mode --record runs/load_mode.txt

# each block's shortest bench at the crossed corners of runs/crossings/crossings.toml
CROSSING_BENCHES := ota loop clkgen comparator step
crossings: all
	for bench in $(CROSSING_BENCHES); do \
		signoff sim runs/crossings/crossings.toml $$bench --samples 0 -j 2 \
			--out build/crossings/$$bench > build/crossings_$$bench.log || exit 1; \
	done
	{ echo "Crossed corners: each block's shortest bench, the OTA, comparator and core extracted from their layouts, no mismatch (make crossings)"; \
	  echo "ff_hot_low is ff, 70 C, 1.62 V, low R and C; ss_cold_lowrc is ss, 0 C, 1.62 V, low R and C;"; \
	  echo "ff_hot_highrc is ff, 70 C, 1.98 V, high R and C."; \
	  echo; $(PYTHON) runs/sweep_table.py build/crossings/ota/spec/ota dac_lsb_uv dac_range_mv offset_mv; \
	  echo; $(PYTHON) runs/sweep_table.py build/crossings/loop/spec/loop pm1_deg pm2_deg cmpm1_deg cmpm2_deg; \
	  echo; $(PYTHON) runs/sweep_table.py build/crossings/clkgen/spec/clkgen gap_ns gap_fall_ns off_lead1_ns off_lead2_ns; \
	  echo; $(PYTHON) runs/sweep_table.py build/crossings/comparator/spec/comparator offset_mv decision_ns; \
	  echo; $(PYTHON) runs/sweep_table.py build/crossings/step/spec/step rise_150_cycles dc_gain_db; \
	  echo; $(PYTHON) runs/cpu_table.py $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)); \
	} > runs/crossings/crossings.txt

# the model at every corner, then its long records: repeated calibration (S1), tones near fs (R9)
# and THD over amplitude
MODEL_RUN := build/model_records/signoff
model-records: all
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(MODEL_RUN) > build/model_records.log
	PYTHONPATH=. $(PYTHON) runs/model_records.py --jobs $(JOBS) --out build/model_records/runs --record runs/model_records.txt \
		$(foreach corner,tt ss_cold ff_hot,--parameters $(corner)=$(MODEL_RUN)/spec/model/$(corner)/model_parameters.txt)

# datasheet plots from a sign-off run's folders (CI's by default) and the layout picture
RUNS ?= build/signoff/balf/spec
datasheet: venv layout-picture
	$(PYTHON) -m balf.plots --runs $(RUNS) --out doc

clean:
	rm -rf build

# calibration logic through the stock ORFS flow, figures and size recorded under runs/
.PHONY: flow
flow: venv
	$(PYTHON) -m balf.flow --work build/flow --record runs/flow.txt
