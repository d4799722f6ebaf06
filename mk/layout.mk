# Layout of the drawn cells and the macro

DRAWN_CELLS := input_stage follower_p follower_n bias level_shifter trim_dac ambient_loop
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: $(foreach cell,$(DRAWN_CELLS),build/gds/$(cell).gds) build/gds/sutiva.gds build/lef/sutiva.lef

build/gds/%.gds: layout/%.py layout/cells.py | build/.requirements
	mkdir -p build/gds
	@echo "layout: drawing $*"
	$(PYTHON) layout/$*.py build/gds/$*.gds

# the macro places the leaves' drawings as they are
build/gds/sutiva.gds: $(foreach cell,$(DRAWN_CELLS),build/gds/$(cell).gds)

build/lef/sutiva.lef: build/gds/sutiva.gds layout/sutiva_lef.tcl
	mkdir -p build/lef
	@echo "layout: writing the macro's LEF"
	rm -f $@
	cd build/lef && $(MAGIC) ../../layout/sutiva_lef.tcl > lef.log 2>&1
	@grep -q "MACRO sutiva" $@ || { echo "layout: no MACRO sutiva in $@, see build/lef/lef.log"; exit 1; }
