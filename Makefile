PYTHON ?= python3
CONFIG := signoff/mdll.toml
SIM := build/signoff/mdll.sim
CORNER ?= tt
# make run and make loop draw here, so a fresh clone stays clean; make doc_plots redraws the
# committed plots under doc/plots
PLOTS ?= build/plots

.PHONY: run doc_plots deps ring model crossings loop divider logic deck_u step step_replay slow50 slow150 gap1 pump bias counter sampler_long inject detector phase_check window ref_timer plots registers flow test pytest signoff clean

# the model fitted from the ring bench and the typed block figures at tt, in a few minutes
run: deps ring
	MDLL_CORNER=tt MDLL_WORKER=typed $(PYTHON) -m benches.model --typed tests/cases/blocks_tt.toml --ring $(SIM).ring/spec/ring/tt/ring.csv
	$(PYTHON) -m analysis.plots --ring $(SIM).ring/spec/ring/tt --model build/model/tt/typed --out $(PLOTS)

# the committed plots: tuning curves and the model's lock (make run), deck L at tt (make loop)
# and the routed logic (make flow)
doc_plots:
	$(MAKE) run loop flow PLOTS=doc/plots

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt matplotlib

ring:
	signoff sim $(CONFIG) ring --corner tt

model:
	signoff sim $(CONFIG) model --corner tt

# outside CI: the model bench (block benches, fit, band search at every N, bandwidth) at each
# crossing of 0.665 and 0.735 V with -40 and 125 C, at tt, ss and ff, with the rows of
# signoff/extra_rows/crossings.toml, about 3 CPU-hours
JOBS ?= 2
crossings:
	signoff sim $(CONFIG) model -D extra_rows=crossings -j $(JOBS) --corner tt,ss,ff --at vdd=0.665,0.735 --at temp=-40,125 --out build/model/crossings/main

loop:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m analysis.plots --ring $(SIM).ring/spec/ring/tt --loop $(SIM).loop/spec/loop/tt --out $(PLOTS)

divider:
	signoff sim $(CONFIG) divider --corner tt

logic:
	signoff sim $(CONFIG) logic --corner tt

# outside CI, at CORNER: deck U (trim held at 32, dj_pretrim), deck L with the +20 ps step
# against the model as sign-off runs it, the whole pump bench (window, long pulses, enable)
# and the injected-cycle decks
deck_u:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m benches.loop --deck-u

step:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m benches.loop --step

# the model's step run again against the deck L of a make step run (RUN=build/loop/CORNER/WORKER)
step_replay:
	$(PYTHON) -m benches.step_replay $(RUN)

# outside CI: deck L's netlist and length with the ring started 50 or 150 ps slow, each
# ending in lock (START gives BAND,RANGE,TRIM,VCTRL in place of the model's calibration)
slow50:
	MDLL_CORNER=$(CORNER) MDLL_WORKER=slow50 $(PYTHON) -m benches.loop --slow 50 $(if $(START),--start $(START))

slow150:
	MDLL_CORNER=$(CORNER) MDLL_WORKER=slow150 $(PYTHON) -m benches.loop --slow 150 $(if $(START),--start $(START))

# outside CI: deck L's netlist with one reference edge removed at comparison 28, three or four
# comparisons after lock rises in deck L (24 or 25), run until lock falls; it fails if lock was
# still low before the gap (START as for slow50)
gap1:
	MDLL_CORNER=$(CORNER) MDLL_WORKER=gap1 $(PYTHON) -m benches.loop --gap 28,1 $(if $(START),--start $(START))

pump:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m benches.pump_bench

# outside CI: pump_bias from rest at tt, ss and ff, its start time and settled current
bias:
	@status=0; for corner in tt ss ff; do echo "pump_bias at $$corner"; \
	MDLL_CORNER=$$corner $(PYTHON) -m benches.pump_bias_bench || status=1; done; exit $$status

# outside CI, at CORNER: the whole counter bench (period pattern, N = 20, the fastest ring and
# the stall run, beside the cases that the model's fit reads), and the sampler bench at its
# former 2 ns cycle
counter:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m benches.select_counter_bench

sampler_long:
	MDLL_CORNER=$(CORNER) MDLL_WORKER=long $(PYTHON) -m benches.sampler_bench --period-ns 2

inject:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m benches.inject_bench

# outside CI, at CORNER: the PFD and its neighbours as the core places them, with the ring's
# edges from sources, over a schedule of leads (signoff, step, history, zero or sweep)
SCHEDULE ?= signoff
detector:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m benches.detector_bench --schedule $(SCHEDULE)

# the lock detector's phase check on the product PFD, outside CI, at CORNER
phase_check:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m benches.phase_check_bench

# the window comparator's trip points against the loop filter's preset taps, at CORNER
window:
	MDLL_CORNER=$(CORNER) $(PYTHON) -m benches.window_bench

# the reference-loss timer's trip and clear times at tt, ss and ff, outside CI
ref_timer:
	@status=0; for corner in tt ss ff; do echo "ref_timer at $$corner"; \
	MDLL_CORNER=$$corner $(PYTHON) -m benches.ref_timer_bench || status=1; done; exit $$status

plots:
	$(PYTHON) -m analysis.plots --ring $(SIM).ring/spec/ring/tt --model $(SIM).model/spec/model/tt --out $(PLOTS)

registers:
	$(PYTHON) rtl/registers.py

# the logic through the stock OpenROAD flow as the flow bench runs it, then its routed layout;
# the drawing needs the klayout module of the flow's own Python
FLOW_RUN := build/flow/tt/main
PYTHON_EXE ?= python3

flow:
	MDLL_CORNER=tt MDLL_WORKER=main $(PYTHON) -m benches.flow
	$(PYTHON_EXE) flow/plot_layout.py render $(FLOW_RUN)/orfs/results/asap7/mdll_logic/base/6_final.gds $(FLOW_RUN)/layout.png
	$(PYTHON) flow/plot_layout.py title $(FLOW_RUN)/layout.png $(PLOTS)/routed_logic.png --run "make flow"

test: pytest signoff
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'

pytest:
	$(PYTHON) rtl/registers.py --check
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
