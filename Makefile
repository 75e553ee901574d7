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
GNUPLOT ?= gnuplot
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

.PHONY: sim coldstart offset quiescent bias restart model mismatch mismatch-tally crossings sweep datasheet curves plots gnuplot layout lvs pex picture test unit signoff clean

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Every bench simulates the drawn blocks with the compiled model loaded.

sim: model layout
	$(SIGNOFF) sim $(CONFIG) rectify --corner $(signoff_corner) --at amp=2.75 --at rload=20000 $(temperature)

coldstart: model layout
	$(SIGNOFF) sim $(CONFIG) coldstart --corner $(signoff_corner) $(temperature)

quiescent: model layout
	$(SIGNOFF) sim $(CONFIG) quiescent --corner $(signoff_corner) $(temperature)

bias: model layout
	$(SIGNOFF) sim $(CONFIG) bias --corner $(signoff_corner) $(temperature)

restart: model layout
	$(SIGNOFF) sim $(CONFIG) restart --corner $(signoff_corner) $(temperature)

offset: model layout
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

# The model over amplitude and frequency, and a sensor burst, from a fresh
# calibration at tt. Not part of CI.

sweep: model layout
	rm -rf build/sweep
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at amp=2.75 --at rload=20000 --out build/sweep/calibration
	@mkdir -p build/sweep/spice
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set ngbehavior=hsa' \
	  "osdi '$(CURDIR)/build/model/odiode.osdi'" > build/sweep/spice/.spiceinit
	printf '%s\n' 'command: make sweep' "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty)" \
	  "date: $$(date -u +%Y-%m-%d)" > build/sweep/run.txt
	SPICE_USERINIT_DIR=$(CURDIR)/build/sweep/spice $(TCLSH) model/sweep.tcl \
	  build/sweep/calibration/spec/model/tt_* build/sweep

# ------------------------------------------------------------------------------
# Mismatch guards
# ------------------------------------------------------------------------------
# The design review's guards run 30 fixed-seed mismatch samples of the
# extracted blocks at these points (about an hour on 8 cores, not part of CI):
#   every corner      1, 2.05 and 5 kOhm sources at both locked points
#   every corner      1 MOhm load at both amplitudes, and the offset bench
#   ss_cold, ff_hot   50 Hz, 2.75 V behind 5 kOhm into 20 kOhm
# and the nominal circuit at 50 Hz behind 5 kOhm at both locked points and
# every corner, where the anode moves most at each switch edge.
# `make mismatch-tally` reads their logs again into build/mismatch/summary.txt.
# Every point driven from a source must turn the switch on exactly twice a
# period, carry 95 % of its forward charge through the switch channel and
# reach the efficiency rows' 75 %. At 1 MOhm a half wave below the trip may
# fire none, so there the guards are at most two turn-ons and 5 % reverse
# charge. The turn-on trip must stay below the top of the offset ramp. The
# turn-off trips, the reverse charge at the sources and the forward share at
# 1 MOhm are tallied for information. A guard exceeded, or a sample that
# prints no figure, fails the target.

MISMATCH = build/mismatch
GUARD    = $(SIGNOFF) sim $(CONFIG) rectify --samples 30 --seed 0
points.source = amp=2.75,rload=20000 amp=2.0,rload=50000
points.light  = amp=2.75,rload=1e6,periods=8 amp=2.0,rload=1e6,periods=8
points.slow   = freq=50,rsrc=5000,amp=2.75,rload=20000
points.far    = freq=50,rsrc=5000,amp=2.75,rload=20000 freq=50,rsrc=5000,amp=2.0,rload=50000
mismatch.corners = tt ss_cold ff_hot
slow.corners     = ss_cold ff_hot

# Top of the offset bench's anode ramp above out, in mV. It must follow
# benches/offset.sp, because a sample that trips beyond it prints no figure.
OFFSET_RAMP_TOP_MV = 500

# run folder and options of a point
point_tag = $$corner.$$(echo $$point | tr , .)
point_args = $$(echo $$point | sed 's/^/--at /; s/,/ --at /g')

# A run that exits with an error does not stop the others, because the
# tally fails on every figure that a run left out. The runs that the pending
# list waits for come first: 50 Hz, then 1 MOhm.
mismatch: model layout
	rm -rf $(MISMATCH)
	@mkdir -p $(MISMATCH)
	printf '%s\n' 'command: make mismatch' "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty)" \
	  "date: $$(date -u +%Y-%m-%d)" > $(MISMATCH)/run.txt
	-for corner in $(slow.corners); do for point in $(points.slow); do \
	  tag=$(point_tag); \
	  $(GUARD) --corner $$corner $(point_args) \
	    --out $(MISMATCH)/$$tag > $(MISMATCH)/$$tag.log 2>&1; \
	done; done
	-for corner in $(mismatch.corners); do for point in $(points.far); do \
	  tag=nominal.$(point_tag); \
	  $(SIGNOFF) sim $(CONFIG) rectify --samples 0 --corner $$corner $(point_args) \
	    --out $(MISMATCH)/$$tag > $(MISMATCH)/$$tag.log 2>&1; \
	done; done
	-for corner in $(mismatch.corners); do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 30 --seed 0 \
	    --out $(MISMATCH)/offset_$$corner > $(MISMATCH)/offset_$$corner.log 2>&1; \
	  for point in $(points.light); do \
	    tag=$(point_tag); \
	    $(GUARD) --corner $$corner $(point_args) \
	      --out $(MISMATCH)/$$tag > $(MISMATCH)/$$tag.log 2>&1; \
	  done; \
	done
	-for corner in $(mismatch.corners); do \
	  for rsrc in 1000 2050 5000; do for point in $(points.source); do \
	    tag=$(point_tag).rsrc=$$rsrc; \
	    $(GUARD) --corner $$corner $(point_args) --at rsrc=$$rsrc \
	      --out $(MISMATCH)/$$tag > $(MISMATCH)/$$tag.log 2>&1; \
	  done; done; \
	done
	$(MAKE) mismatch-tally

# tally LIMIT-OPTION NAME FOLDER: one line of samples.tcl into the summary;
# guard fails the target when a run is beyond the limit, tally only when a
# run prints no figure
tally = out=$$($(TCLSH) measure/samples.tcl $(1) $(2) $(3)/$(or $(4),*_sample_*)/post.log) || status=1; \
	echo "$$out" >> $(MISMATCH)/summary.txt
guard = $(call tally,$(1),$(2),$(3),$(4)); case "$$out" in *" 0 over "*|*" 0 under "*) ;; *) status=1 ;; esac

# guards of a point driven from a source, FOLDER
source_guards = $(call guard,-max 2,pulses,$(1),$(2)); \
	$(call guard,-min 2,pulses,$(1),$(2)); \
	$(call guard,-min 95,forward_on_pct,$(1),$(2)); \
	$(call guard,-min 75,efficiency_pct,$(1),$(2)); \
	$(call tally,-max 5,reverse_pct,$(1),$(2))

mismatch-tally:
	test -f $(MISMATCH)/run.txt
	{ echo 'command: make mismatch-tally'; echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty)"; \
	  echo "date: $$(date -u +%Y-%m-%d)"; echo 'runs:'; sed 's/^/  /' $(MISMATCH)/run.txt; } > $(MISMATCH)/summary.txt
	@status=0; for corner in $(mismatch.corners); do \
	  dir=$(MISMATCH)/offset_$$corner/spec/offset; echo "== offset_$$corner" >> $(MISMATCH)/summary.txt; \
	  $(call guard,-max $(OFFSET_RAMP_TOP_MV),turnon_mv,$$dir); \
	  $(call tally,-min 0,offset_mv,$$dir); \
	  for rsrc in 1000 2050 5000; do for point in $(points.source); do \
	    tag=$(point_tag).rsrc=$$rsrc; dir=$(MISMATCH)/$$tag/spec/rectify; \
	    echo "== $$tag" >> $(MISMATCH)/summary.txt; \
	    $(call source_guards,$$dir); \
	  done; done; \
	  for point in $(points.light); do \
	    tag=$(point_tag); dir=$(MISMATCH)/$$tag/spec/rectify; \
	    echo "== $$tag" >> $(MISMATCH)/summary.txt; \
	    $(call guard,-max 5,reverse_pct,$$dir); \
	    $(call guard,-max 2,pulses,$$dir); \
	    $(call tally,-max 5,reverse_on_pct,$$dir); \
	    $(call tally,-min 95,forward_on_pct,$$dir); \
	  done; \
	done; \
	for corner in $(slow.corners); do for point in $(points.slow); do \
	  tag=$(point_tag); dir=$(MISMATCH)/$$tag/spec/rectify; \
	  echo "== $$tag" >> $(MISMATCH)/summary.txt; \
	  $(call source_guards,$$dir); \
	done; done; \
	for corner in $(mismatch.corners); do for point in $(points.far); do \
	  tag=nominal.$(point_tag); dir=$(MISMATCH)/$$tag/spec/rectify; \
	  echo "== $$tag" >> $(MISMATCH)/summary.txt; \
	  $(call source_guards,$$dir,$${corner}_*); \
	done; done; cat $(MISMATCH)/summary.txt; exit $$status

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# The design review's runs at the crossings that the specification's ranges
# allow beyond the locked corners (benches/crossings.toml): the offset,
# cold start and quiescent benches and both locked rectify points, one corner
# at a time, into build/crossings/summary.txt. A run that fails fails the
# target. About a quarter of an hour; not part of CI.

CROSSINGS = build/crossings
crossing.corners = ss_hot ff_cold_low ff_hot_low ss_high ff_rc_high ss_rc_low

crossings: model layout
	rm -rf $(CROSSINGS)
	@mkdir -p $(CROSSINGS)
	printf '%s\n' 'command: make crossings' "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty)" \
	  "date: $$(date -u +%Y-%m-%d)" > $(CROSSINGS)/summary.txt
	@status=0; for corner in $(crossing.corners); do \
	  for run in offset coldstart quiescent rectify:amp=2.75,rload=20000 rectify:amp=2.0,rload=50000; do \
	    bench=$${run%%:*}; points=$$(echo $$run | sed -n 's/^[^:]*://p'); \
	    tag=$$corner.$$(echo $$run | tr ':,' '..'); \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      $$(echo $$points | sed 's/^./--at &/; s/,/ --at /g') --out $(CROSSINGS)/$$tag \
	      > $(CROSSINGS)/$$tag.log 2>&1 || status=1; \
	    echo "== $$tag" >> $(CROSSINGS)/summary.txt; \
	    grep "^$$bench $$corner.*: " $(CROSSINGS)/$$tag.log >> $(CROSSINGS)/summary.txt \
	      || { echo "no figures" >> $(CROSSINGS)/summary.txt; status=1; }; \
	  done; \
	done; cat $(CROSSINGS)/summary.txt; exit $$status

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Each script draws one cell into build/layout and writes its .mag and .gds.
# Magic exits 0 after a script error, so a missing GDS is the failure.

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/odiode.gds build/layout/odiode.lef

build/layout/odiode.gds: $(BLOCKS:%=build/layout/%.gds)

# the LEF abstract of the top, from its .mag, with the four ports as pins
build/layout/odiode.lef: build/layout/odiode.gds layout/lef.tcl
	@rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lef.tcl > lef.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/lef.log; echo "error: no LEF was written" >&2; exit 1; }
	@for pin in inp inn out vss; do grep -qx "  PIN $$pin" $@ || { echo "error: $@ has no pin $$pin" >&2; exit 1; }; done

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
# Datasheet
# ------------------------------------------------------------------------------
# Every figure of the datasheet comes from the runs below, made afresh on one
# commit: the three sign-off runs, 300 offset samples and the sweep. It takes
# about a quarter of an hour on 8 cores.

DATASHEET = build/datasheet
RESULT    = $(DATASHEET)/odiode/spec
PLOTS     = doc/transient.png doc/efficiency.png doc/coldstart.png doc/offset.png doc/load.png doc/source.png

datasheet: gnuplot model layout
	rm -rf $(DATASHEET)
	@mkdir -p $(DATASHEET)
	printf '%s\n' 'command: make datasheet' "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty)" \
	  "date: $$(date -u +%Y-%m-%d)" > $(DATASHEET)/run.txt
	for name in odiode odiode_blocks odiode_top; do \
	  $(SIGNOFF) run signoff/$$name.toml --out $(DATASHEET)/$$name > $(DATASHEET)/$$name.log 2>&1; \
	  tail -1 $(DATASHEET)/$$name.log; \
	done
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 300 --seed 0 --out $(DATASHEET)/offset > $(DATASHEET)/offset.log
	$(MAKE) curves
	$(MAKE) sweep
	$(TCLSH) doc/plots/samples.tcl $(DATASHEET)/offset/spec/offset $(DATASHEET)/offset.dat
	$(MAKE) plots
	$(TCLSH) doc/datasheet.tcl doc/datasheet.rst.in doc/datasheet.rst \
	  $(foreach name,odiode odiode_blocks odiode_top,-values $(name)=$(DATASHEET)/$(name)/spec/values.csv) \
	  -run $(DATASHEET)/run.txt -loss $(RESULT)/loss/tt_amp_2.75_rload_20000/command.log \
	  -model $(RESULT)/model/tt_amp_2.75_rload_20000/command.log \
	  -sweep build/sweep/sweep.csv -burst build/sweep/burst.csv -check build/sweep/check.csv \
	  -sweeprun build/sweep/run.txt -failures build/sweep/failures.csv \
	  -offset $(DATASHEET)/offset/spec/offset -report $(DATASHEET)/odiode_top/report.json \
	  -load $(CURVES)/load.csv -source $(CURVES)/source.csv -lowest $(CURVES)/lowest.csv \
	  -hold $(CURVES)/hold.csv -burstcheck build/sweep/burst_check.csv

# The datasheet's curves and tables against load, source and amplitude, and
# the buffer's hold time, from runs of the extracted blocks at each corner's
# own temperature. The load runs measure eight periods, as the light-load
# rows do, because out moves too little in one period at 1 MOhm to tell
# settling from drift. The amplitude search steps down by AMPLITUDE_STEP
# from 2.0 V into 50 kOhm; a point there may print no figure, which counts
# as not working. signoff sim's exit status also counts the sign-off's rows
# that these points miss, such as 85 % efficiency at 1 MOhm, so it is not
# taken; collect fails on any figure that a run other than the search's
# left out.
CURVES         = $(DATASHEET)/curves
CURVE_CORNERS  = tt ss_cold ff_hot
# each corner at its own temperature, in C
CORNER_TEMPS   = tt:27 ss_cold:-20 ff_hot:85
LOADS          = 5000,10000,20000,50000,100000,200000,500000,1000000
SOURCES        = 1000,2000,3000,4000,5000
AMPLITUDES     = 2.0,1.9,1.8,1.7,1.6,1.5,1.4,1.3,1.2,1.1,1.0
AMPLITUDE_STEP = 0.1
HOLD_VDD       = 1.6,1.8,2.0,2.2
curve_runs     = $(foreach corner,$(CURVE_CORNERS),$(corner)=$(CURVES)/$(1)_$(corner))

curves: model layout
	rm -rf $(CURVES)
	@mkdir -p $(CURVES)
	for pair in $(CORNER_TEMPS); do \
	  corner=$${pair%%:*}; temp=$${pair#*:}; \
	  $(SIGNOFF) sim $(CONFIG) rectify --corner $$corner --samples 0 --at amp=2.75 --at rload=$(LOADS) \
	    --at periods=8 --at temp=$$temp --out $(CURVES)/load_$$corner > $(CURVES)/load_$$corner.log 2>&1 || true; \
	  $(SIGNOFF) sim $(CONFIG) rectify --corner $$corner --samples 0 --at amp=$(AMPLITUDES) --at rload=50000 \
	    --at periods=1 --at temp=$$temp --out $(CURVES)/amplitude_$$corner > $(CURVES)/amplitude_$$corner.log 2>&1 || true; \
	  $(SIGNOFF) sim $(CONFIG) quiescent --corner $$corner --samples 0 --at vdd=$(HOLD_VDD) --at temp=$$temp \
	    --out $(CURVES)/hold_$$corner > $(CURVES)/hold_$$corner.log 2>&1 || true; \
	done
	$(SIGNOFF) sim $(CONFIG) rectify --corner tt --samples 0 --at amp=2.75 --at rload=20000 --at rsrc=$(SOURCES) \
	  --at periods=1 --at temp=27 --out $(CURVES)/source_high > $(CURVES)/source_high.log 2>&1 || true
	$(SIGNOFF) sim $(CONFIG) rectify --corner tt --samples 0 --at amp=2.0 --at rload=50000 --at rsrc=$(SOURCES) \
	  --at periods=1 --at temp=27 --out $(CURVES)/source_low > $(CURVES)/source_low.log 2>&1 || true
	$(TCLSH) measure/curves.tcl collect $(CURVES)/load.csv -params rload -figures "efficiency_pct vout_v" \
	  $(call curve_runs,load)
	$(TCLSH) measure/curves.tcl collect $(CURVES)/source.csv -params "amp rload rsrc" -figures efficiency_pct \
	  tt=$(CURVES)/source_high tt=$(CURVES)/source_low
	$(TCLSH) measure/curves.tcl collect $(CURVES)/amplitude.csv -params amp -figures "pulses reverse_pct" -optional \
	  $(call curve_runs,amplitude)
	$(TCLSH) measure/curves.tcl lowest $(CURVES)/amplitude.csv $(CURVES)/lowest.csv -step $(AMPLITUDE_STEP)
	$(TCLSH) measure/curves.tcl collect $(CURVES)/quiescent.csv -params vdd -figures iq_ua \
	  $(call curve_runs,hold)
	$(TCLSH) measure/curves.tcl hold $(CURVES)/quiescent.csv $(CURVES)/hold.csv -cbuf 10e-6 -from 2.2 -to 1.6

# the plots of the last datasheet runs
plots:
	$(GNUPLOT) -e "input='$(RESULT)/rectify/tt_amp_2.75_rload_20000/rectify.dat'; output='doc/transient.png'" doc/plots/transient.gp
	$(GNUPLOT) -e "input='build/sweep/sweep.csv'; output='doc/efficiency.png'" doc/plots/efficiency.gp
	$(GNUPLOT) -e "input='$(RESULT)/coldstart/tt/coldstart.dat'; output='doc/coldstart.png'" doc/plots/coldstart.gp
	$(GNUPLOT) -e "input='$(DATASHEET)/offset.dat'; output='doc/offset.png'" doc/plots/offset.gp
	$(GNUPLOT) -e "input='$(CURVES)/load.csv'; output='doc/load.png'" doc/plots/load.gp
	$(GNUPLOT) -e "input='$(CURVES)/source.csv'; output='doc/source.png'" doc/plots/source.gp

# gnuplot from Debian, where it is missing
gnuplot:
	@command -v $(GNUPLOT) >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }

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
	done; \
	echo "== open items of the project's own in signoff/pending"; \
	grep -v '^#' signoff/pending | grep . || echo "none"; \
	exit $$status

clean:
	rm -rf build spec
