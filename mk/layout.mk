MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)
LAYOUT_SOURCES := $(wildcard layout/*.tcl) cells/haisram6_bitcell.spice cells/haisram6_rails.spice

.PHONY: layout layout-image

layout: build/layout/haisram6_column.gds build/lvs/haisram6_column.spice

build/layout/haisram6_column.mag build/layout/haisram6_column.gds &: $(LAYOUT_SOURCES)
	rm -rf build/layout
	LAYOUT_OUT=build/layout $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/haisram6_column.tcl </dev/null

layout-image: build/layout/haisram6_column.gds
	$(PYTHON_EXE) layout/plot.py build/layout/haisram6_column.gds haisram6_column doc/layout.png 1600

# lvs compares devices only, so the column's estimated wire loads stay out of its lvs schematic
build/lvs/haisram6_column.spice: cells/haisram6_column.spice
	mkdir -p build/lvs
	grep -v '^cw' $< > $@
