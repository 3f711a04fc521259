SIGNOFF ?= signoff
CONFIG := signoff/olobiquad.toml
CORNER ?= tt_1p20V_27C
WHOLE := response settling supply

include mk/seq.mk
include mk/crossings.mk
include mk/layout.mk

.PHONY: all sim $(addprefix sim-,$(WHOLE)) test unit signoff pending times clean

all: seq

sim: seq
	$(MAKE) -j3 $(addprefix sim-,$(WHOLE))

$(addprefix sim-,$(WHOLE)): sim-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

PENDING = echo "open items (signoff/pending):"; cat signoff/pending
TIMES = tclsh scripts/bench_times.tcl build/signoff/olobiquad

# the pending list and the run times are printed whatever the verdict
test: seq unit
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(PENDING); $(TIMES); \
	exit $$status

unit:
	tclsh tests/all.tcl

signoff: seq
	$(SIGNOFF) run $(CONFIG)

pending:
	@$(PENDING)

times:
	@$(TIMES)

clean:
	rm -rf build
