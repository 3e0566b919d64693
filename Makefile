# UMBRA: benches, tests and sign-off

CONFIG := signoff/umbra.toml
CORNER ?= tt
# empty: the bench runs at every sample rate its rows ask for
FSAMPLE ?=
AT := $(if $(FSAMPLE),--at fsample=$(FSAMPLE))

CROSSINGS := signoff/crossings/crossings.toml
CROSSING_BENCHES := msb offset cmpdelay bitcycle sampler

.PHONY: ramp meta powerup trim model mc offset-mc test tcltest layout signoff pending crossings clean

ramp: layout
	signoff sim $(CONFIG) ramp --corner $(CORNER) $(AT)

meta: layout
	signoff sim $(CONFIG) meta --corner $(CORNER) $(AT)

powerup: layout
	signoff sim $(CONFIG) powerup --corner $(CORNER) $(AT)

trim: layout
	signoff sim $(CONFIG) trim --corner $(CORNER)

model: layout
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT)

# outside CI: the model at its worst corner over 200 fixed-seed samples
MC_CORNER ?= ff_hot
MC_SAMPLES ?= 200
MC_JOBS ?= 8
mc: layout
	signoff sim $(CONFIG) model --corner $(MC_CORNER) --samples $(MC_SAMPLES) -j $(MC_JOBS) --out build/mc
	tclsh model/mc.tcl build/mc $(MC_SAMPLES)

# outside CI: comparator offset at cm 0.057 over 200 fixed-seed samples,
# each corner into its own folder. The shift rows have no figure at cm 0.057,
# so their lines are left out and the offset row alone sets the status.
OFFSET_MC_CORNERS ?= ff_hot tt
OFFSET_MC_SAMPLES ?= 200
OFFSET_MC_JOBS ?= 8
offset-mc: layout
	@mkdir -p build/offset_mc; status=0; for corner in $(OFFSET_MC_CORNERS); do \
	  echo "== offset at cm 0.057, $$corner, $(OFFSET_MC_SAMPLES) samples"; \
	  signoff sim $(CONFIG) offset --corner $$corner --at cm=0.057 --samples $(OFFSET_MC_SAMPLES) \
	    -j $(OFFSET_MC_JOBS) --out build/offset_mc/$$corner > build/offset_mc/$$corner.log 2>&1; \
	  grep -v "^row offset_shift" build/offset_mc/$$corner.log; \
	  grep -q "^row offset, met" build/offset_mc/$$corner.log || status=1; \
	done; exit $$status

test: tcltest layout signoff pending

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
crossings: layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim $(CROSSINGS) $$bench --out build/crossings/$$bench || status=1; \
	done; \
	tclsh doc/crossings.tcl build/crossings $(CROSSING_BENCHES) > build/crossings/crossings.rst \
	  && cp build/crossings/crossings.rst doc/crossings.rst || status=1; \
	exit $$status

# drawn cells into build/layout; Magic exits 0 even when a script fails
layout:
	@mkdir -p build/layout
	@for script in layout/umbra_*.tcl; do \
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
