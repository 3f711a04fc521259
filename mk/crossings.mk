CROSSING_CONFIG := design/olobiquad_design.toml
CROSSINGS := ss_1p08V_m20C ff_1p08V_85C ss_1p08V_85C_bcs ff_1p32V_m20C_wcs
CROSSING_BENCHES := offset loop_dm loop_cm clkgen fvf ota_gain

.PHONY: crossings

# each block's shortest testbench at the crossings of the ranges, outside sign-off
# every log is kept, failures too, and the run goes on past a failing bench
crossings: seq
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        $(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $$corner --out build/crossings/run \
	            > build/crossings/$${bench}_$$corner.log 2>&1 || status=1; \
	        cat build/crossings/$${bench}_$$corner.log; \
	    done; \
	    $(SIGNOFF) sim $(CROSSING_CONFIG) margins --schematic --corner $$corner --out build/crossings/run \
	        > build/crossings/margins_$$corner.log 2>&1 || status=1; \
	    cat build/crossings/margins_$$corner.log; \
	done; exit $$status

# the design review's R5 cross-check: loop_dm's operating points against a clocked
# start-up run at $(CORNER), on the filter configuration; fails over 1 mV
R5_RUN := build/r5/run

.PHONY: r5-check

r5-check: seq layout
	rm -rf build/r5
	$(SIGNOFF) sim $(CONFIG) loop_dm startup --corner $(CORNER) -j 2 --out $(R5_RUN)
	tclsh scripts/r5_check.tcl $(R5_RUN)/spec/loop_dm/$(CORNER) $(R5_RUN)/spec/startup/$(CORNER)_rail_0

# the long response record with and without the bench sar, at the corner of the dc gain's
# margin; each run takes about half an hour
DC_GAIN_CORNER ?= ss_1p08V_m20C

.PHONY: dc-gain-sar

dc-gain-sar: seq layout
	$(SIGNOFF) sim $(CROSSING_CONFIG) response_long response_long_nosar --corner $(DC_GAIN_CORNER) \
	    -j 2 --out build/dc_gain_sar
