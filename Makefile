# ==============================================================================
# Makefile   Benches, tests and sign-off of odiode
# ==============================================================================

CONFIG  ?= signoff/odiode.toml
CORNER  ?= tt
TEMP    ?=
SIGNOFF ?= signoff
TCLSH   ?= tclsh
MAGIC   ?= magic
OPENVAF ?= openvaf
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS   = converter pass_switch comparator gate_driver bias

# corner names of the sign-off configuration
corner.tt = tt
corner.ss = ss_cold
corner.ff = ff_hot
corner.ss_cold = ss_cold
corner.ff_hot  = ff_hot
signoff_corner = $(or $(corner.$(CORNER)),$(error unknown CORNER '$(CORNER)': use tt, ss or ff))
temperature = $(if $(TEMP),--at temp=$(TEMP))

.PHONY: sim coldstart offset quiescent bias restart model layout lvs pex picture test unit signoff clean

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

sim:
	$(SIGNOFF) sim $(CONFIG) rectify --corner $(signoff_corner) --at amp=2.75 --at rload=20000 $(temperature)

coldstart:
	$(SIGNOFF) sim $(CONFIG) coldstart --corner $(signoff_corner) $(temperature)

quiescent:
	$(SIGNOFF) sim $(CONFIG) quiescent --corner $(signoff_corner) $(temperature)

bias:
	$(SIGNOFF) sim $(CONFIG) bias --corner $(signoff_corner) $(temperature)

restart:
	$(SIGNOFF) sim $(CONFIG) restart --corner $(signoff_corner) $(temperature)

offset:
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 300 --seed 0
	$(TCLSH) measure/samples.tcl offset_mv build/signoff/odiode.sim.offset/spec/offset/*/post.log

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# Every simulation of the sign-off loads the compiled model.

model: build/model/odiode.osdi

build/model/odiode.osdi: model/odiode.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Each script draws one cell into build/layout and writes its .mag and .gds.
# Magic exits 0 after a script error, so a missing GDS is the failure.

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/odiode.gds

build/layout/odiode.gds: $(BLOCKS:%=build/layout/%.gds)

# DRC and LVS of every drawn cell, by the sign-off's own checks
lvs: layout
	$(SIGNOFF) run signoff/odiode_blocks.toml --only drc,lvs
	$(SIGNOFF) run signoff/odiode_top.toml --only drc,lvs

# extracted netlists in build/extracted, and the whole drawn rectifier rerun
pex: layout
	$(SIGNOFF) extract signoff/odiode_blocks.toml $(BLOCKS)
	$(SIGNOFF) extract signoff/odiode_top.toml odiode
	$(SIGNOFF) sim signoff/odiode_top.toml rectify --corner tt --at amp=2.75 --at rload=20000

# the committed picture of the top layout
picture: build/layout/odiode.gds
	$(PYTHON_EXE) doc/plots/layout.py build/layout/odiode.gds doc/layout.png

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; echo "error: $* wrote no GDS" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit layout model signoff

unit:
	$(TCLSH) tests/all.tcl

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
