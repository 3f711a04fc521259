DATASHEET_RUN ?= build/signoff/olobiquad
NOISE_RUN := build/datasheet/noise
DATASHEET_FIGURES := doc/figures

.PHONY: datasheet-plots datasheet-figures

# curves of the datasheet from a sign-off run folder at typical, by default the last make test
datasheet-plots:
	SIGNOFF_VDD=1.2 tclsh scripts/datasheet_plots.tcl $(DATASHEET_RUN) $(DATASHEET_FIGURES)

# noise and figures of merit; the noise density comes from its own design-time testbench
datasheet-figures:
	$(SIGNOFF) sim design/olobiquad_design.toml noise --corner tt_1p20V_27C --out $(NOISE_RUN)
	tclsh scripts/datasheet_figures.tcl $(DATASHEET_RUN) $(NOISE_RUN)
