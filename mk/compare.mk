COMPARE_RUN := build/compare
CLASSA_CONFIG := design/olobiquad_classa.toml
COMPARE_SLOW := ss_1p08V_85C
COMPARE_CORNERS := tt_1p20V_27C,$(COMPARE_SLOW)

.PHONY: compare

# filter settling at the slow hot corner and the static current of one ota, with the project's
# ota as signed off (extracted) and with the class-a reference in its place
compare: seq layout
	rm -rf $(COMPARE_RUN)
	$(SIGNOFF) sim $(CROSSING_CONFIG) settling --corner $(COMPARE_SLOW) -j 2 --out $(COMPARE_RUN)/project
	$(SIGNOFF) sim $(CROSSING_CONFIG) ota_idle --corner $(COMPARE_CORNERS) -j 2 --out $(COMPARE_RUN)/project_idle
	$(SIGNOFF) sim $(CLASSA_CONFIG) settling --corner $(COMPARE_SLOW) -j 2 --out $(COMPARE_RUN)/classa
	$(SIGNOFF) sim $(CLASSA_CONFIG) ota_idle --corner $(COMPARE_CORNERS) -j 2 --out $(COMPARE_RUN)/classa_idle
	tclsh scripts/compare_table.tcl $(COMPARE_RUN)
