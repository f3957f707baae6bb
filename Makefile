# oromixedloop: benches, co-simulation library and tests

CONFIG := signoff/oromixedloop.toml
CORE := signoff/core.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
COSIM := build/cosim/selftest_cosim.so
BLOCK_BENCHES := ota1 settle noise vref timing lines
LOOP_BENCHES := sine dc selftest

.PHONY: typ dc selftest corners mc test cosim pytest signoff loop overload $(BLOCK_BENCHES) sine clean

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

# a burst beyond full scale and back, recorded in runs/overload.md
overload:
	$(SIM) overload --corner tt --samples 0 --out build/overload

loop:
	$(PYTHON) -m oromixedloop.loop

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM) layout
	signoff run $(CORE)
	signoff run $(CONFIG)

# The drawn cells' configuration runs beside the modulator's, whose long loop runs leave cores
# idle towards their end; its log is printed once it has finished. The pending list is printed last.
test: pytest $(COSIM) layout
	mkdir -p build; status=0; \
	signoff run $(CORE) > build/signoff-core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$core || status=$$?; \
	echo "signoff run $(CORE):"; cat build/signoff-core.log; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

include layout/layout.mk

# block benches at the crossing corners, outside CI
CROSSINGS := ss_cold_rclow,ss_hot_rclow,ff_hot,fs_hot_low,ff_cold_rchigh,fs_cold,sf_cold

.PHONY: crossings
crossings:
	signoff sim runs/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings -j 2

# self-test logic: RTL bench and reset test, then the OpenROAD flow
.PHONY: logic flow
logic flow:
	$(SIM) $@
