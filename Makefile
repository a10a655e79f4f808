# ASSRA builds and runs. Sign-off is `signoff run`; these targets run pieces of it while designing.
CONFIG := signoff/assra.toml
CORNERS := tt slow_cold fast_hot
BLOCKS := prereference_block core_block handover_block buffer_block ladder_block

.PHONY: deps test typical signoff blocks layout pictures brownout curves clean

# Python packages the project imports
deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests of the trim procedure and the measurements
test: deps
	python3 -m pytest -q tests

# Power-up and production trim of the typical die
typical: deps
	signoff sim $(CONFIG) trim --corner tt --samples 0

# The whole sign-off (minutes)
signoff:
	signoff run $(CONFIG)

# Every block bench at every corner
blocks:
	@for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner | head -n 1 || exit 1; done; done

# Brown-out at the three corners (minutes); doc/brownout.rst records a run
brownout: deps layout
	@for corner in $(CORNERS); do signoff sim $(CONFIG) brownout --corner $$corner || exit 1; done

# Datasheet curves in doc/plots/, drawn by doc/plots/draw.py from fresh runs of their benches
# at the three corners, two benches at a time (7 minutes on this 8-core machine)
CURVE_BENCHES := vref_vdd ladder psrr loop noise
CURVES := psrr loop vref_code vref_vdd noise
comma := ,
space := $(subst ,, )

curves: deps layout
	$(MAKE) --no-print-directory -j2 $(CURVE_BENCHES:%=curve-runs-%)
	@for name in $(CURVES); do python3 doc/plots/draw.py $$name || exit 1; done

# One run for all corners, because every run of a bench empties its folder
curve-runs-%:
	signoff sim $(CONFIG) $* --corner $(subst $(space),$(comma),$(CORNERS)) -j 1

# Drawn blocks: one KLayout script each writes build/gds/CELL.gds
DRAWN := bandgap_core error_amp
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	klayout -zz -r $< -rd output=$@

# Pictures of the drawn blocks in doc/, written by layout/snapshot.py
pictures: layout
	@for cell in $(DRAWN); do klayout -zz -r layout/snapshot.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build
