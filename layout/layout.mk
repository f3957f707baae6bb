# Drawn first integrator and DAC: make layout pex (included by the main Makefile)

LAYOUT_CONFIG := signoff/core.toml
LAYOUT_CELLS := integrator1 dac_rtz
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout pex layout_png

layout: $(LAYOUT_GDS)

# Magic keeps going after a script error, so the GDS is removed first and must come back.
build/layout/%.gds: layout/%.tcl layout/paint.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep -E "^$* bounding box|rror" build/layout/$*.log || true
	test -s $@

# extraction matched against the schematic, then the drawn integrator's bench at typical
pex: $(LAYOUT_GDS)
	signoff extract $(LAYOUT_CONFIG) $(LAYOUT_CELLS)
	signoff sim $(LAYOUT_CONFIG) ota1 --corner tt

layout_png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/render.py build/layout/integrator1.gds doc/integrator1_layout.png 900
	$(PYTHON_EXE) layout/render.py build/layout/dac_rtz.gds doc/dac_rtz_layout.png 900
