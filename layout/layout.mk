# Drawn first integrator: make layout pex (included by the main Makefile)

LAYOUT_CONFIG := signoff/core.toml
LAYOUT_GDS := build/layout/integrator1.gds
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout pex layout_png

layout: $(LAYOUT_GDS)

# Magic keeps going after a script error, so the GDS is removed first and must come back.
$(LAYOUT_GDS): layout/integrator1.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/integrator1.tcl < /dev/null > build/layout/integrator1.log 2>&1
	@grep -E "^integrator1 bounding box|rror" build/layout/integrator1.log || true
	test -s $@

# extraction matched against the schematic, then the drawn integrator's bench at typical
pex: $(LAYOUT_GDS)
	signoff extract $(LAYOUT_CONFIG) integrator1
	signoff sim $(LAYOUT_CONFIG) ota1 --corner tt

layout_png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/render.py $(LAYOUT_GDS) doc/integrator1_layout.png 900
