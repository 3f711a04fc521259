LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/olobiquad_ota.gds
LAYOUT_PNG := doc/figures/olobiquad_ota_layout.png
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png symmetry

# magic exits 0 when the script stops, so its log is searched for errors
# an old .mag in the folder makes every placement fail, so the folder starts empty
layout:
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/olobiquad_ota.tcl </dev/null >magic.log 2>&1
	@if grep -qi "error" $(LAYOUT_DIR)/magic.log; then grep -i "error" $(LAYOUT_DIR)/magic.log; exit 1; fi
	@test -s $(LAYOUT_GDS) || { echo "no GDS written"; exit 1; }

layout-png: layout
	@mkdir -p $(dir $(LAYOUT_PNG))
	klayout -zz -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG) -r layout/layout_png.py
	@test -s $(LAYOUT_PNG) || { echo "no PNG written"; exit 1; }

# mirrored pairs of wiring capacitance in the OTA extracted by the last run of $(OTA_CONFIG)
symmetry:
	tclsh scripts/wiring_symmetry.tcl build/signoff/olobiquad_ota/netlists/olobiquad_ota.spice
