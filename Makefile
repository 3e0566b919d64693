# UMBRA: benches, tests and sign-off

CONFIG := signoff/umbra.toml
CORNER ?= tt

.PHONY: ramp meta test tcltest signoff pending clean layout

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

# drawn cells into build/layout; Magic exits 0 even when a script fails
layout:
	@mkdir -p build/layout
	@for script in layout/*.tcl; do \
	  cell=$$(basename $$script .tcl); \
	  echo "== magic $$script"; \
	  magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    $$script < /dev/null > build/layout/$$cell.log 2>&1 || exit 1; \
	  if grep -q "^Error" build/layout/$$cell.log || [ ! -s build/layout/$$cell.gds ]; then \
	    grep -A3 "^Error" build/layout/$$cell.log; echo "no build/layout/$$cell.gds"; exit 1; \
	  fi; \
	done

clean:
	rm -rf build
