# UMBRA: benches, tests and sign-off

CONFIG := signoff/umbra.toml
CORNER ?= tt

.PHONY: ramp meta test tcltest signoff pending clean

ramp:
	signoff sim $(CONFIG) ramp --corner $(CORNER) --at fsample=25e6

meta:
	signoff sim $(CONFIG) meta --corner $(CORNER)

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

clean:
	rm -rf build
