# Layout of the drawn cells

DRAWN_CELLS := input_stage follower_p follower_n bias level_shifter trim_dac

.PHONY: layout
layout: $(foreach cell,$(DRAWN_CELLS),build/gds/$(cell).gds)

build/gds/%.gds: layout/%.py layout/cells.py | build/.requirements
	mkdir -p build/gds
	@echo "layout: drawing $*"
	$(PYTHON) layout/$*.py build/gds/$*.gds
