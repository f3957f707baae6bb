# oromixedloop: benches, co-simulation library and tests

CONFIG := signoff/oromixedloop.toml
CORE := signoff/core.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
CORNERS := tt,ss_cold,ss_hot,ff_cold
COSIM := build/cosim/selftest_cosim.so
BLOCK_BENCHES := ota1 settle noise vref timing
LOOP_BENCHES := sine dc selftest

.PHONY: typ dc selftest corners mc test cosim pytest signoff loop $(BLOCK_BENCHES) sine clean

# whole loop at typical: ones density, integrator swings, tone and power
typ: sine

sine:
	$(SIM) sine --corner tt

dc selftest: $(COSIM)
	$(SIM) $@ --corner tt

$(BLOCK_BENCHES):
	$(SIM) $@ --corner tt

# every bench at every corner, then the seeded mismatch runs
corners: $(COSIM)
	$(SIM) $(BLOCK_BENCHES) $(LOOP_BENCHES) --corner $(CORNERS) --samples 0

mc: $(COSIM)
	$(SIM) dc selftest --samples 4

# the self-test logic as a shared library for ngspice's d_cosim, built with vlnggen
cosim: $(COSIM)

$(COSIM): rtl/selftest.sv rtl/selftest_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module selftest_cosim \
	    ../../rtl/selftest.sv ../../rtl/selftest_cosim.sv > vlnggen.log 2>&1 || (tail -20 vlnggen.log; exit 1)
	mv build/cosim/.so $@

loop:
	$(PYTHON) -m oromixedloop.loop

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) layout
	signoff run $(CORE)
	signoff run $(CONFIG)

# Both configurations run even when the first fails; the pending list is printed last.
test: pytest $(COSIM) layout
	status=0; signoff run $(CORE) || status=$$?; signoff run $(CONFIG) || status=$$?; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

include layout/layout.mk
