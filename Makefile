PYTHON ?= python3
CONFIG := signoff/pecsamp.toml
STAMP := build/setup.stamp

.PHONY: all loop test unit signoff setup headers clean ring-temperature crossings fault-model

# MAIN JOB
all: loop

loop: $(STAMP)
	signoff sim $(CONFIG) loop --corner tt

# CI
test: unit logic-test logic-reset signoff

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

# Two cores are left to the loop bench's second worker and the model runs,
# because with a run on every core each bench took 10 to 70% more CPU time
# than alone. Two runs at the least, so a 2-core machine still overlaps them.
CORES := $(shell nproc)
JOBS := $(shell n=$(CORES); echo $$(( n > 4 ? n - 2 : 2 )))

signoff: $(STAMP)
	signoff run $(CONFIG) -j $(JOBS)

# SET-UP
setup: $(STAMP)

$(STAMP): scripts/setup.sh
	bash scripts/setup.sh
	@mkdir -p build && touch $@

# OUTSIDE CI
# Each corner's ring plateau at both temperature ends, behind the vref law
ring-temperature: $(STAMP)
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) ring_plateau --corner $$corner --at temp=-40,125 --out build/ring_temperature/$$corner || exit 1; \
	done

# Each block's shortest bench at the crossings of the corners. A failing
# crossing does not stop the others; the target fails at the end.
crossings: $(STAMP)
	status=0; for corner in ss_cold ff_hot_low ss_passives_low ff_passives_high ss_passives_low_1v89; do \
	  signoff sim benches/crossings.toml bias ldo dco divider release --corner $$corner --samples 0 \
	    --out build/crossings/$$corner > build/crossings_$$corner.log 2>&1 || status=1; \
	  tail -n 20 build/crossings_$$corner.log; \
	done; exit $$status

# The fine-unit fault on a copy of the project, through the model bench at tt
fault-model: $(STAMP)
	rm -rf build/fault_model && mkdir -p build/fault_model/copy
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C build/fault_model/copy
	patch -p1 -d build/fault_model/copy < tests/faults/fine_unit_double.patch
	cd build/fault_model/copy && signoff sim signoff/pecsamp.toml model --corner tt -j 1 --out ../model_tt \
	  > ../model_tt.log 2>&1; status=$$?; grep '^row\|^dj_pp\|^fine_step' ../model_tt.log; exit $$status

headers:
	@mkdir -p build/dev
	for corner in tt ss ff; do scripts/dev_header.sh $$corner > build/dev/header_$$corner.spice; done

clean:
	rm -rf build spec

include rtl/rtl.mk
include benches/loop/loop.mk
