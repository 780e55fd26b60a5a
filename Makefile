PYTHON ?= python3
CONFIG := signoff/pecsamp.toml
STAMP := build/setup.stamp

.PHONY: all loop test unit signoff setup headers clean

# MAIN JOB
all: loop

loop: $(STAMP)
	signoff sim $(CONFIG) loop --corner tt

# CI
test: unit logic-test logic-reset signoff

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run $(CONFIG)

# SET-UP
setup: $(STAMP)

$(STAMP): scripts/setup.sh
	bash scripts/setup.sh
	@mkdir -p build && touch $@

headers:
	@mkdir -p build/dev
	for corner in tt ss ff; do scripts/dev_header.sh $$corner > build/dev/header_$$corner.spice; done

clean:
	rm -rf build spec

include rtl/rtl.mk
-include benches/loop/loop.mk
