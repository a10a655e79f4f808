# ASSRA builds and runs. Sign-off is `signoff run`; these targets run pieces of it while designing.
CONFIG := signoff/assra.toml
CORNERS := tt slow_cold fast_hot
BLOCKS := prereference_block core_block handover_block buffer_block ladder_block

.PHONY: deps test typical signoff blocks layout extracted pictures brownout model yield noise-density trim-noise curves clean

# Python packages the project imports
deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests of the trim procedure and the measurements
test: deps
	python3 -m pytest -q tests

# Power-up and production trim of the typical die
typical: deps extracted
	signoff sim $(CONFIG) trim --corner tt --samples 0

# Tempco of the 30 mismatch samples at tt, each after its own trim, as the row tempco_mismatch
# reads it; doc/tempco_mismatch.rst records a run (9 minutes on 8 cores)
.PHONY: tempco-mismatch corner-curves contributions
tempco-mismatch: deps extracted
	signoff sim $(CONFIG) trim --corner tt --samples 30 --out build/signoff/tempco_mismatch
	python3 doc/plots/draw_tempco_mismatch.py

# Shares of the pre-trim spread and of the tempco spread by device group: 10 samples at tt with
# only that group's mismatch drawn, in copies of the cells under build/mismatch (assra/contributions.py);
# doc/mismatch.rst records a run (about 25 minutes on 8 cores)
GROUPS = $(shell python3 -m assra.contributions groups)
contributions: deps extracted
	signoff extract signoff/error_amp.toml error_amp
	python3 -m assra.contributions setup
	@for group in $(GROUPS); do \
	  signoff sim build/mismatch/$$group.toml trim --corner tt --samples 10 --out build/mismatch/$$group/run || exit 1; done
	signoff sim $(CONFIG) trim --corner tt --samples 10 --out build/mismatch/all/run
	python3 -m assra.contributions table

# Power-up and VREF against temperature at the three corners, with the plots into doc/plots
# (4 minutes on 3 cores)
corner-curves: deps extracted
	signoff sim $(CONFIG) startup --corner tt,slow_cold,fast_hot -j 3
	signoff sim $(CONFIG) tempco --corner tt,slow_cold,fast_hot -j 3
	python3 doc/plots/draw_powerup.py
	python3 doc/plots/draw_vref_temp.py

# The whole sign-off (minutes)
signoff: extracted
	signoff run $(CONFIG)

# Every block bench at every corner
blocks: extracted
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner | head -n 1 || exit 1; done; done

# Brown-out at the three corners (minutes); doc/brownout.rst records a run
brownout: deps extracted
	signoff sim $(CONFIG) brownout --corner $(subst $(space),$(comma),$(CORNERS))

# Trim yield on the model over 500 mismatch draws (4 minutes); doc/trim_yield.rst records a run
yield: deps extracted
	signoff sim $(CONFIG) model_fit --corner tt --samples 30
	python3 -m assra.trim_yield build/signoff/assra.sim.model_fit/spec/model_fit/tt_sample_* --draws 500 --seed 1 --out build/trim_yield
	python3 doc/plots/draw_yield.py --runs build/trim_yield

# VREF noise density at tt for the trim's settling rule, written to tests/cases/ from a fresh run
# of the noise bench (1 minute)
NOISE_RUN ?= build/signoff/noise_density
noise-density: deps extracted
	signoff sim $(CONFIG) noise --corner tt -j 1 --out $(NOISE_RUN)
	python3 -m assra.noise $(NOISE_RUN)/spec/noise/tt tests/cases/noise_density_tt.txt --corner tt

# Trims against that density: 1000 of the nominal die and the 500 yield draws, at the old and the
# new settling rule, on the model. The block fits, nominal and 30 samples at tt, run on one core
# (23 minutes) and are kept in NOISE_FITS; the trims take 3 minutes. doc/trim_yield.rst records a run.
NOISE_FITS ?= build/signoff/trim_noise
trim-noise: deps extracted $(NOISE_FITS)/nominal/spec/values.csv $(NOISE_FITS)/samples/spec/values.csv
	python3 -m assra.trim_noise tests/cases/noise_density_tt.txt $(NOISE_FITS)/nominal/spec/model_fit/tt \
	  $(NOISE_FITS)/samples/spec/model_fit/tt_sample_* --trims 1000 --draws 500 --seed 1 --out build/trim_noise

$(NOISE_FITS)/nominal/spec/values.csv:
	signoff sim $(CONFIG) model_fit --corner tt -j 1 --out $(NOISE_FITS)/nominal

$(NOISE_FITS)/samples/spec/values.csv:
	signoff sim $(CONFIG) model_fit --corner tt --samples 30 -j 1 --out $(NOISE_FITS)/samples

# Datasheet curves in doc/plots/, drawn by doc/plots/draw.py from fresh runs of their benches
# at the three corners, two benches at a time (7 minutes on this 8-core machine)
CURVE_BENCHES := vref_vdd ladder psrr loop noise
CURVES := psrr loop vref_code vref_vdd noise
comma := ,
space := $(subst ,, )

curves: deps extracted
	$(MAKE) --no-print-directory -j2 $(CURVE_BENCHES:%=curve-runs-%)
	@for name in $(CURVES); do python3 doc/plots/draw.py $$name || exit 1; done

# One run for all corners, because every run of a bench empties its folder
curve-runs-%:
	signoff sim $(CONFIG) $* --corner $(subst $(space),$(comma),$(CORNERS)) -j 1

# Drawn blocks: one KLayout script each writes build/gds/CELL.gds
DRAWN := bandgap_core error_amp prereference trim_ladder handover buffer
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(DRAWN:%=build/gds/%.gds)

# Every drawn block's GDS, and bandgap_core as signoff extracts it without the array's shorted dummy
# npn, for the rows of $(CONFIG). Never committed.
extracted: layout build/netlist/bandgap_core.spice

build/netlist/bandgap_core.spice: build/gds/bandgap_core.gds assra/extraction.py cells/bandgap_core.spice
	signoff extract signoff/bandgap_core.toml bandgap_core
	python3 -m assra.extraction build/extracted/bandgap_core.spice $@

build/gds/%.gds: layout/%.py layout/primitives.py
	@mkdir -p build/gds
	klayout -zz -r $< -rd output=$@

# Pictures of the drawn blocks in doc/, written by layout/snapshot.py
pictures: layout
	@for cell in $(DRAWN); do klayout -zz -r layout/snapshot.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; done

# Behavioural model for ngspice's OSDI interface
model: build/model/assra.osdi

build/model/assra.osdi: model/assra.va
	@mkdir -p build/model
	openvaf $< -o $@

clean:
	rm -rf build
