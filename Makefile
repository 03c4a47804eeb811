# buttile build and test

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the sky130A kit)
endif
PDK ?= sky130A
MAGICRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS = gallery_pair gallery_mirror gallery_mirror_p gallery_string gallery_mim gallery_cout gallery_pair_ring
# gallery_cout is one capacitor, so the centroid check has nothing to match in it
MATCHED = $(filter-out gallery_cout,$(CELLS))
SOURCES = $(wildcard buttile/*.tcl) $(wildcard leaf/*.mag)
CONFIGS = $(wildcard signoff/*.toml)
TOMLS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test test-own check-original check-centroid signoff clean $(CELLS)

all: $(CELLS)

$(CELLS): %: build/mag/%.mag

# Build one gallery cell, layout and netlist together
build/mag/%.mag build/netlist/%.spice &: gallery/gallery.tcl $(SOURCES)
	@mkdir -p build/log
	@echo "build $*"
	@GALLERY_CELL=$* $(MAGIC) $< < /dev/null > build/log/$*.log 2>&1 || { tail -20 build/log/$*.log; exit 1; }
	@test -s build/mag/$*.mag && test -s build/netlist/$*.spice

# Build a ring cell after the cell that it surrounds
build/mag/gallery_pair_ring.mag: build/mag/gallery_pair.mag

test: all test-own check-original check-centroid signoff

test-own:
	@tclsh tests/run.tcl

# Compare every leaf with the kit's own cells, because signoff makes no such check for analog cells
check-original:
	@echo "check-original"
	@tclsh tools/original.tcl leaf $(wildcard $(PDK_ROOT)/$(PDK)/libs.ref/*/mag)

# Prove from each built layout that the centroids of every matched group coincide
check-centroid: all
	@tclsh tools/centroid.tcl $(MATCHED:%=build/mag/%.mag)

# Run every signoff configuration whole
signoff: all
	@status=0; for config in $(TOMLS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
