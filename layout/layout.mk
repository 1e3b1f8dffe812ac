# ----------------------------------------------------------------------------
# layout.mk
# Magic layout of the C-DAC array and its picture
# ----------------------------------------------------------------------------
#
# The top Makefile includes this file; every path is relative to the
# repository root, where make runs. It also runs alone from the root:
#   make -f layout/layout.mk layout
#
# Targets:
#   layout         build/layout/cdac_array.gds from the Magic script
#   layout-png     doc/cdac_array_layout.png, drawn by KLayout from the GDS
#   layout-clean   removes build/layout

# Default goal
# Alone, the file builds the GDS; included, it leaves the goal of the top
# Makefile as it was.
layout_saved_default_goal := $(.DEFAULT_GOAL)

# Tools
LAYOUT_MAGIC   ?= magic
LAYOUT_KLAYOUT ?= klayout
LAYOUT_MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LYP     ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# Files
LAYOUT_SCRIPT  := layout/cdac_array.tcl
LAYOUT_DRAWING := layout/cdac_array_png.py
LAYOUT_BUILD   := build/layout
LAYOUT_GDS     := $(LAYOUT_BUILD)/cdac_array.gds
LAYOUT_LOG     := $(LAYOUT_BUILD)/cdac_array.log
LAYOUT_PNG     := doc/cdac_array_layout.png

.PHONY: layout layout-png layout-clean

# GDS
# Magic reports a Tcl error on its console and still exits 0, so the target
# fails unless the script reached its last line and wrote the GDS.
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(LAYOUT_SCRIPT)
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	$(LAYOUT_MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $(LAYOUT_SCRIPT) \
	  < /dev/null > $(LAYOUT_LOG) 2>&1; \
	  grep 'cdac_array:' $(LAYOUT_LOG); \
	  if [ ! -s $@ ]; then cat $(LAYOUT_LOG); echo "magic wrote no $@"; exit 1; fi
	@echo "built $@"

# Picture for the documents
layout-png: $(LAYOUT_GDS)
	$(LAYOUT_KLAYOUT) -zz -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG) -rd lyp=$(LAYOUT_LYP) \
	  -r $(LAYOUT_DRAWING)

layout-clean:
	rm -rf $(LAYOUT_BUILD)

ifeq ($(firstword $(MAKEFILE_LIST)),$(lastword $(MAKEFILE_LIST)))
.DEFAULT_GOAL := layout
else
.DEFAULT_GOAL := $(layout_saved_default_goal)
endif
