# moolark_csa layout: Magic runs the drawing script, then EXTBlock is added over the rppd resistors

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := $(BUILD)/gds/moolark_csa.gds

.PHONY: layout
all: layout
layout: $(GDS)

# Magic writes rppd without EXTBlock (111/0), which the kit's deck requires over each resistor: it is
# copied from the resistor cells' pSD (14/0), which covers the body and both contact heads.
define ADD_EXTBLOCK
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd, extblock = layout.layer(14, 0), layout.layer(111, 0)
resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
for cell in resistors:
    cell.shapes(extblock).insert(cell.shapes(psd))
layout.write(sys.argv[1])
print(f"EXTBlock added in {len(resistors)} resistor cells")
endef
export ADD_EXTBLOCK

$(GDS): xschem/moolark_csa.tcl mk/layout.mk
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) xschem/moolark_csa.tcl < /dev/null > $(@D)/moolark_csa.log 2>&1
	@test -s $@ || { grep -v '^Moving label' $(@D)/moolark_csa.log | tail -40; echo "magic wrote no $@"; exit 1; }
	@grep '^Magic DRC' $(@D)/moolark_csa.log
	$(LAYOUT_PYTHON) -c "$$ADD_EXTBLOCK" $@

# plot of the drawn core for the documents; the PNG is committed, so CI need not draw it
.PHONY: layout-plot
layout-plot: $(GDS)
	$(LAYOUT_PYTHON) scripts/render_layout.py $(GDS) doc/moolark_csa_layout.png
