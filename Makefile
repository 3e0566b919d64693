# UMBRA: benches, tests and sign-off

CONFIG := signoff/umbra.toml
CORNER ?= tt
# empty: the bench runs at every sample rate its rows ask for
FSAMPLE ?=
AT := $(if $(FSAMPLE),--at fsample=$(FSAMPLE))

CROSSINGS := signoff/crossings/crossings.toml
CROSSING_BENCHES := msb offset cmpdelay bitcycle sampler

.PHONY: ramp meta powerup trim test tcltest signoff pending crossings clean

ramp:
	signoff sim $(CONFIG) ramp --corner $(CORNER) $(AT)

meta:
	signoff sim $(CONFIG) meta --corner $(CORNER) $(AT)

powerup:
	signoff sim $(CONFIG) powerup --corner $(CORNER) $(AT)

trim:
	signoff sim $(CONFIG) trim --corner $(CORNER)

test: tcltest signoff pending

tcltest:
	tclsh tests/all.tcl

# every configuration in signoff/, whole
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# once, outside CI: each block's shortest bench at the crossings of the
# specification's ranges, then doc/crossings.rst from their tables
crossings:
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim $(CROSSINGS) $$bench --out build/crossings/$$bench || status=1; \
	done; \
	tclsh doc/crossings.tcl build/crossings $(CROSSING_BENCHES) > build/crossings/crossings.rst \
	  && cp build/crossings/crossings.rst doc/crossings.rst || status=1; \
	exit $$status

clean:
	rm -rf build
