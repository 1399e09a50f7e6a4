
CORNER ?= tt
MODE ?= fast
CONFIG := signoff/dulbq.toml
CORNERS := tt ss ff
MODES := fast slow

TONE_RECORD := build/signoff/dulbq.sim.tone/spec/tone/tt_narrow_0.0/tone.txt

.PHONY: plots sim trim switches crossings logic flow test tcltest signoff pending caps layout lvs model datasheet check-corner check-mode clean
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make: unknown CORNER '$(CORNER)', use one of: $(CORNERS)" >&2; exit 2;; esac

check-mode:
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "make: unknown MODE '$(MODE)', use fast (wide, 4 MHz) or slow (narrow, 1 MHz)" >&2; exit 2;; esac

NARROW = $(if $(filter slow,$(MODE)),1,0)

# WHOLE FILTER ON THE CORNER TONE
# The source is read from the cell netlists that the run itself used.
sim: check-corner check-mode
	@echo "tone bench, corner $(CORNER), mode $(MODE) (narrow=$(NARROW)), every block as transistors"
	signoff sim $(CONFIG) tone --corner $(CORNER) --at narrow=$(NARROW)
	@echo "tone bench figures from: $$(tclsh doc/datasheet.tcl source build/signoff/dulbq.sim.tone tone)"

# BIAS TRIM SEARCH
trim: check-corner
	@echo "trim search, corner $(CORNER): bias with op-amp loads"
	signoff sim $(CONFIG) trim --corner $(CORNER)
	@echo "trim figures from: $$(tclsh doc/datasheet.tcl source build/signoff/dulbq.sim.trim trim)"

# CONTROL LOGIC
# Neither bench has analog corners. The flow runs on two threads.
logic:
	@echo "logic: control register and model in Icarus"
	signoff sim $(CONFIG) logic --corner tt

flow:
	@echo "flow: control register through the stock OpenROAD flow, sky130hd, slow and fast corners"
	signoff sim $(CONFIG) flow --corner tt

# SWITCH ON-RESISTANCE SWEEP
switches:
	tclsh benches/switches.tcl

# CROSSINGS OUTSIDE CI
crossings:
	tclsh benches/crossings.tcl

# PLOTS FOR THE DOCS
plots: switches
	signoff sim $(CONFIG) tone --corner tt --at narrow=0
	label="make plots, $$(tclsh doc/datasheet.tcl source build/signoff/dulbq.sim.tone tone)" && \
	  gnuplot -e "record='$(TONE_RECORD)'; output='doc/tone_tt_wide.png'; label='$$label'" doc/plots/tone.gp
	gnuplot -e "cold='build/switches/ss_-40/ron.txt'; hot='build/switches/ss_85/ron.txt'; output='doc/switches.png'" doc/plots/switches.gp

# CAPACITOR ARRAYS
caps:
	tclsh cells/caps.tcl

# DRAWN CORE
# The generators name their device cells afresh on every run, so the folder is emptied first.
layout:
	@echo "layout: bias and opamp drawn from layout/core.tcl into build/layout"
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 </dev/null
	@test -s build/layout/bias.gds && test -s build/layout/opamp.gds || { echo "layout: no GDS written, see build/layout/magic.log" >&2; exit 1; }

lvs: layout
	@echo "lvs: extracted core against the schematic"
	signoff extract signoff/core.toml

# TESTS
test: layout tcltest signoff pending

tcltest:
	tclsh tests/all.tcl

# Both configurations run side by side; each log is printed whole once its run ends.
signoff:
	@mkdir -p build/logs; status=0; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  wait $$pid || status=1; \
	  echo "== signoff run signoff/$$name.toml"; cat build/logs/$$name.log; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# MODEL AGAINST THE TRANSISTORS
# The core is drawn only if build/layout lacks it, because a fresh GDS no longer matches the one
# that the last make test signed off, which make datasheet checks.
model: check-corner check-mode
	@test -s build/layout/bias.gds && test -s build/layout/opamp.gds || $(MAKE) layout
	@echo "model bench, corner $(CORNER), mode $(MODE) (narrow=$(NARROW))"
	@echo "  from block runs on the extracted core (bias, op-amp with integrator 1's load): a0_db, a0_low_db, a0_high_db, gbw_mhz, slew_v_us; with integrator 2's load: gbw2_mhz"
	@echo "  from .noise of the same op-amp run (estimates): noise_nv_rthz_1khz, noise_nv_rthz_1mhz; of VREFA against VREF: ref_nv_rthz_1khz, ref_nv_rthz_1mhz; both together: noise_nv_rthz, flicker_nv_rthz_1khz"
	@echo "  from a run of one capacitor unit and the unit counts in the netlist: cunit_ff, units_*"
	@echo "  from the whole filter with the extracted core, second tone period from rest: tone_gain_fc_db"
	@echo "  from the model in Icarus, fed by the above: gain_fc_db, window_gain_fc_db, sdr_db, sndr_db_seed1 to 3 and their worst sndr_db (estimates)"
	@echo "  err_db compares window_gain_fc_db (model) with tone_gain_fc_db (transistors); hd3_model_db and hd3_tone_db are the same window's third harmonic"
	signoff sim $(CONFIG) model --corner $(CORNER) --at narrow=$(NARROW)

# DATASHEET
# Figures come from the last full sign-off runs in build/signoff; the response plot from the model's
# sweep with typical parameters.
SHEET_RUN := build/signoff/dulbq
SHEET_CORE := build/signoff/core
SHEET_TONE := $(SHEET_RUN)/spec/tone/tt_narrow_0/tone.txt
SWEEP_WIDE := build/datasheet/sweep_wide.txt
SWEEP_NARROW := build/datasheet/sweep_narrow.txt

datasheet:
	@tclsh doc/datasheet.tcl runs
	@command -v gnuplot >/dev/null || { echo "make datasheet: gnuplot is not installed (apt-get install gnuplot-nox)" >&2; exit 1; }
	@test -f $(SHEET_TONE) || { echo "make datasheet: no tone record $(SHEET_TONE) in the sign-off run" >&2; exit 1; }
	label=$$(tclsh doc/datasheet.tcl label $(SHEET_RUN) tone) && \
	  gnuplot -e "record='$(SHEET_TONE)'; output='doc/tone_tt_wide.png'; label='$$label'" doc/plots/tone.gp
	tclsh doc/datasheet.tcl layout $(SHEET_CORE)
	klayout -zz -r doc/plots/core_layout.py
	mkdir -p build/datasheet
	tclsh model/sweep.tcl 0 $(SWEEP_WIDE)
	tclsh model/sweep.tcl 1 $(SWEEP_NARROW)
	tclsh doc/datasheet.tcl sweep $(SWEEP_WIDE) 0
	tclsh doc/datasheet.tcl sweep $(SWEEP_NARROW) 1
	gnuplot -e "wide='$(SWEEP_WIDE)'; narrow='$(SWEEP_NARROW)'; output='doc/response.png'" doc/plots/response.gp
	tclsh doc/datasheet.tcl

clean:
	rm -rf build
