CARGO ?= cargo
RXBUILD := target/release/rxbuild

.PHONY: all views test signoff clean

all: signoff

views:
	$(CARGO) build --release --locked
	$(RXBUILD) views build

signoff: views
	signoff run signoff/qpmixer.toml

test:
	$(CARGO) test --release --locked
	tests/test_lef_openroad.sh

clean:
	rm -rf build
