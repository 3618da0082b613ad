# SENSING CORE LAYOUT

LAYOUT_DIR = build/layout
MAGIC_RC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/sense_pair.spice

$(LAYOUT_DIR)/sense_pair.gds: layout/sense_pair.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/sense_pair.py $@

# Magic exits with 0 whatever the script met, so the netlist is checked for.
$(LAYOUT_DIR)/sense_pair_magic.spice: $(LAYOUT_DIR)/sense_pair.gds layout/extract.tcl
	rm -f $@
	cd $(LAYOUT_DIR) && LAYOUT_GDS=sense_pair.gds LAYOUT_NETLIST=sense_pair_magic.spice \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1
	@grep -q '^\.ends' $@ 2>/dev/null || { tail -20 $(LAYOUT_DIR)/extract.log; echo "Magic made no $@"; exit 1; }

$(LAYOUT_DIR)/sense_pair.spice: $(LAYOUT_DIR)/sense_pair_magic.spice layout/merge_units.py cells/sense_pair.spice
	$(PYTHON) layout/merge_units.py $< --schematic cells/sense_pair.spice --name sense_pair -o $@

layout-png: doc/sense_pair_layout.png

doc/sense_pair_layout.png: $(LAYOUT_DIR)/sense_pair.gds layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/picture.py
