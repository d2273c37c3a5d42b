CARGO ?= cargo
RXBUILD := target/release/rxbuild

.PHONY: all views test signoff clean

all: signoff

views:
	$(CARGO) build --release --locked
	$(RXBUILD) views build

signoff: views
	signoff run signoff/qpmixer.toml

test: views
	$(CARGO) test --release --locked
	tests/test_lef_openroad.sh
	python3 tests/test_pair_values.py
	tests/test_run_sh.sh
	tests/test_mult_spread.sh
	signoff extract signoff/qpmixer.toml rx_pair_res rx_pair_cap
	python3 tests/pair_values.py
	$(RXBUILD) fit build/sizing/ekv_fit.tsv
	cmp build/sizing/ekv_fit.tsv tests/cases/sizing/ekv_fit.tsv
	$(RXBUILD) check-fit tests/cases/sizing/ekv_fit.tsv tests/cases/sizing/ekv_misses.txt
	$(RXBUILD) size --starts build/sizing/vg_start.tsv
	cmp build/sizing/vg_start.tsv benches/vg_start.tsv
	$(RXBUILD) check-gain

clean:
	rm -rf build
