# ----------------------------------------------------------------------------
# layout/Makefile: builds the drawn bcd_msb_array into build/layout
# ----------------------------------------------------------------------------

ROOT    := $(abspath ..)
OUT     := $(ROOT)/build/layout
MAGIC   ?= magic
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all png clean
all: $(OUT)/bcd_msb_array.gds

# GDS, .mag cells and the flat C-only extraction; the script reads the trims'
# stacks and switch sizes from the schematic. Magic exits 0 on a Tcl error:
# the written netlist is the check.
$(OUT)/bcd_msb_array.gds: bcd_msb_array.tcl $(ROOT)/cells/bcd_trim.spice
	rm -rf $(OUT)
	mkdir -p $(OUT)
	cd $(OUT) && $(MAGIC) -dnull -noconsole -rcfile $(RC) \
	  $(ROOT)/layout/bcd_msb_array.tcl < /dev/null > magic.log 2>&1
	@grep -q '^.subckt bcd_msb_array ' $(OUT)/bcd_msb_array.spice || \
	  { tail -20 $(OUT)/magic.log; echo "layout: the array was not built"; exit 1; }

# doc/bcd_msb_array.png from the GDS
png: $(OUT)/bcd_msb_array.gds
	$(KLAYOUT) -zz -rd gds=$(OUT)/bcd_msb_array.gds \
	  -rd png=$(ROOT)/doc/bcd_msb_array.png -r render_png.py

# build/layout only
clean:
	rm -rf $(OUT)
