CARGO ?= cargo
RXBUILD := target/release/rxbuild

.PHONY: all views extracted test signoff check-offset check-rings check-geometry study clean

all: signoff

views:
	$(CARGO) build --release --locked
	$(RXBUILD) views build

# Magic's flat extraction of the block, and the same with parallel fingers merged, which signoff judges
extracted: views
	signoff extract -D merged= signoff/qpmixer.toml qpmixer
	$(RXBUILD) merge build/extracted/qpmixer.spice build/extracted/qpmixer_merged.spice

signoff: extracted
	signoff run signoff/qpmixer.toml

# Guard rings of every built GDS. No views prerequisite, so that a fault's damaged copy is judged as it is.
check-rings:
	$${PYTHON_EXE:-python3} checks/guard_rings.py build/gds/*.gds

# LO path resistance, RF gate network loss over the five corners and the pairs' wiring capacitance.
# A figure past its bound must have its row in signoff/pending, as for every own check below.
check-geometry: extracted
	$(RXBUILD) listed geometry -- $${PYTHON_EXE:-python3} checks/geometry.py build/gds/qpmixer.gds build/extracted/qpmixer_merged.spice

# after a signoff run, which leaves the offset samples and the gain runs in build/signoff/qpmixer
check-offset:
	$(RXBUILD) check-offset build/signoff/qpmixer

# Input resistance against LO duty cycle over six LO amplitudes and nine duty cycles, both columns,
# at tt and the two extremes: doc/rin_duty.md and its plot
study: extracted
	$(RXBUILD) study-rin --corners tt,ss_cold,ff_hot

test: extracted
	$(CARGO) test --release --locked
	tests/test_merge.sh
	tests/test_listed.sh
	python3 tests/test_guard_rings.py
	$(MAKE) check-rings
	$(RXBUILD) merge --check build/extracted/qpmixer.spice build/extracted/qpmixer_merged.spice
	python3 tests/test_merge_tran_compare.py
	$(RXBUILD) listed merge_tran -- tests/test_merge_tran.sh build/extracted/qpmixer.spice build/extracted/qpmixer_merged.spice
	tests/test_rxmeas.sh
	tests/test_lef_openroad.sh
	python3 tests/test_pair_values.py
	python3 tests/test_geometry.py
	$(RXBUILD) listed geometry -- $${PYTHON_EXE:-python3} checks/geometry.py build/gds/qpmixer.gds build/extracted/qpmixer_merged.spice
	tests/test_run_sh.sh
	tests/test_mult_spread.sh
	signoff extract signoff/qpmixer.toml rx_pair_res rx_pair_cap
	python3 tests/pair_values.py
	$(RXBUILD) fit build/sizing/ekv_fit.tsv
	cmp build/sizing/ekv_fit.tsv tests/cases/sizing/ekv_fit.tsv
	$(RXBUILD) check-fit tests/cases/sizing/ekv_fit.tsv
	$(RXBUILD) size --starts build/sizing/vg_start.tsv
	cmp build/sizing/vg_start.tsv benches/vg_start.tsv
	$(RXBUILD) check-gain
	$(RXBUILD) check-card build/extracted/qpmixer_merged.spice
	$(RXBUILD) check-rin

clean:
	rm -rf build
