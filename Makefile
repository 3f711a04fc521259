SIGNOFF ?= signoff
CONFIG := signoff/olobiquad.toml
OTA_CONFIG := signoff/olobiquad_ota.toml
CORNER ?= tt_1p20V_27C
WHOLE := response settling supply

include mk/seq.mk
include mk/crossings.mk
include mk/layout.mk
include mk/datasheet.mk
include mk/logic.mk
include mk/compare.mk

.PHONY: all sim $(addprefix sim-,$(WHOLE)) test unit signoff pending times clean

all: seq

sim: seq layout
	$(MAKE) -j3 $(addprefix sim-,$(WHOLE))

$(addprefix sim-,$(WHOLE)): sim-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

PENDING = echo "open items (signoff/pending):"; cat signoff/pending
TIMES = for name in olobiquad olobiquad_ota; do tclsh scripts/bench_times.tcl build/signoff/$$name; done

# the pending list and the run times are printed whatever the verdict
test: seq layout unit
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(SIGNOFF) run $(OTA_CONFIG) || status=$$?; \
	$(PENDING); $(TIMES); \
	exit $$status

unit:
	tclsh tests/all.tcl

signoff: seq layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(OTA_CONFIG)

pending:
	@$(PENDING)

times:
	@$(TIMES)

clean:
	rm -rf build
