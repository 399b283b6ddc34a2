# lynpll

PYTHON ?= python3
CONFIG := signoff/lynpll.toml
CORNER ?= tt_025C_1v80
JOBS ?= 8
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOOP_RUN := build/signoff/lynpll.sim.loop/spec/loop/$(CORNER)
FULL_RUN := build/signoff/lynpll.fullloop/spec/loop_full/$(CORNER)
FREQSTEP_CORNERS := ss_105C_1v71 ff_n40C_1v89
CORNERS := tt_025C_1v80,ss_105C_1v71,ff_n40C_1v89
OFFSET_RUN := build/signoff/lynpll.offset
ENDS_RUN := build/signoff/lynpll.ring_ends

.PHONY: all setup loop fullloop freqstep isf offset ring-tables plots test pytest signoff bench bringup crossings layout layout-plot flow clean

all: loop

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# Run the loop bench at one corner and plot it
loop: setup layout
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/lynpll.sim.loop
	$(PYTHON) model/plots.py $(LOOP_RUN)

# Run the whole top on transistors from the phase step until settled, outside CI
fullloop: setup layout
	signoff sim $(CONFIG) loop_full --corner $(CORNER) --out build/signoff/lynpll.fullloop
	$(PYTHON) model/plots.py $(FULL_RUN) --record loop_full.npz --name loop_full_lock.png

# Release the whole top on transistors from vmid at the band-edge level, at both corners at once,
# against the model, and record it in doc/freqstep.md, outside CI
freqstep: setup layout
	@mkdir -p build/freqstep
	@for corner in $(FREQSTEP_CORNERS); do \
	  rm -rf build/signoff/lynpll.freqstep.$$corner build/freqstep/$$corner.log build/freqstep/$$corner.status; \
	  echo "running loop_freqstep at $$corner, log in build/freqstep/$$corner.log"; \
	  ( signoff sim $(CONFIG) loop_freqstep --corner $$corner --out build/signoff/lynpll.freqstep.$$corner \
	      > build/freqstep/$$corner.log 2>&1; \
	    echo $$? > build/freqstep/$$corner.status; \
	    echo "loop_freqstep at $$corner ended with exit $$(cat build/freqstep/$$corner.status)" ) & \
	done; wait
	$(PYTHON) benches/freqstep_record.py $(FREQSTEP_CORNERS)

# Run the ring's kicks under the model bench's schedule and three others at one corner, outside CI
isf: setup layout
	signoff sim $(CONFIG) isf_schedules --corner $(CORNER) --out build/signoff/lynpll.isf

# Split the static offset's spread over 20 mismatch samples by its sources on the worst samples,
# and hold each corner's worst offset at the lock window for the lock flag, outside CI
offset: setup layout
	signoff sim $(CONFIG) cp_lock_mismatch lockwin -j $(JOBS) --corner $(CORNERS) --samples 20 --out $(OFFSET_RUN)
	$(PYTHON) benches/offset_split.py $(OFFSET_RUN) --jobs $(JOBS) --out build/offset_split
	$(PYTHON) benches/offset_lock.py $(OFFSET_RUN) build/offset_split/worst.json --out build/offset_lock

# Run the ring bench at both temperature ends of every corner, write the band tables of the logic
# bench's walks from it and fit the band choice's guard table again, outside CI
ring-tables: setup layout
	signoff sim $(CONFIG) ring -j $(JOBS) --corner $(CORNERS) --out $(ENDS_RUN)
	$(PYTHON) model/ring_tables.py $(ENDS_RUN)/spec/ring --run "make ring-tables ($(ENDS_RUN))"
	$(PYTHON) model/band_guard.py --write

plots:
	$(PYTHON) model/plots.py $(LOOP_RUN)

# Run one bench at one corner, e.g. make bench BENCH=ring
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Close the loop on the behavioural stand-ins
bringup:
	cd benches && ngspice -b loop_behavioural.sp

# Run each block's bench once at the crossings, outside CI, and record it in doc/crossings_drawn.md
crossings: setup layout
	$(PYTHON) benches/crossings.py --jobs $(JOBS)

pytest:
	$(PYTHON) -m pytest -q tests

# The logic through the stock OpenROAD flow ($FLOW_HOME, sky130hd), alone, into build/flow (doc/flow.md)
flow:
	$(PYTHON) flow/run_flow.py

# Draw the ring's layout into build/gds, and plot it
layout: setup
	$(PYTHON) layout/lynpll_ring.py

layout-plot: layout
	$(PYTHON) layout/plot_layout.py

# Every configuration in signoff/, whole, then the open items
signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep .; \
	exit $$status

test: setup
	$(MAKE) pytest
	$(MAKE) layout
	$(MAKE) signoff

clean:
	rm -rf build
