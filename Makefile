# daplaneclock make targets

CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/daplaneclock.toml
# simulations a bench runs at once while designing one bench at one corner;
# a whole sign-off run gives every bench one core and runs benches side by side
WORKERS ?= 4

osc loop plots bringup: export DAPLANECLOCK_WORKERS = $(WORKERS)

.PHONY: test loop osc pump supply phases drift pflag model rail inject jitter relock logic flow crossings \
	signoff plots block layout drc lvs ring datasheet noisecheck

test:
	$(PYTHON) -m pytest -q

# every bench simulates the extracted ring, so draw it first
loop osc pump supply phases drift pflag model rail inject jitter relock plots bringup signoff noisecheck: layout

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

osc pump supply phases drift pflag model rail:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# bias-line injection against the model's ring noise path, held to the slow corner
inject:
	signoff sim $(CONFIG) inject --corner ss

# phase noise by source and its integral at the slow corner, with its plot
jitter:
	signoff sim $(CONFIG) model --corner ss
	$(PYTHON) tools/plot_noise.py build/signoff/daplaneclock.sim.model/spec/model/ss plots/noise_ss.png

# standby on transistors at 110 C, then the model from the measured restart
STANDBY_US ?= 100
relock:
	DAPLANECLOCK_STANDBY_US=$(STANDBY_US) signoff sim $(CONFIG) relock --corner $(CORNER) --at temp=110

logic:
	$(PYTHON) benches/run.py logic

# controller through the stock OpenROAD flow, work in build/flow
flow:
	$(PYTHON) benches/run.py flow

# each block's shortest bench once at the crossing corners, outside sign-off
CROSSINGS := ss_cold ff_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := pflag phases pump osc rail
JOBS ?= 4
crossings:
	status=0; for corner in $(CROSSINGS); do \
	    signoff sim -j $(JOBS) --samples 0 benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	        --out build/crossings/$$corner || status=1; \
	done; exit $$status

signoff:
	signoff run $(CONFIG)

# the ring's noise in a transient against the model at ss, outside sign-off
noisecheck:
	signoff sim benches/noisecheck.toml noisecheck --corner ss --out build/noisecheck

# drawn ring, its checks and its own bench
RING_CONFIG := signoff/daplaneclock_ring.toml
layout:
	$(PYTHON) layout/ring.py build/layout/ring.gds

drc: layout
	signoff run $(RING_CONFIG) --only drc

lvs: layout
	signoff run $(RING_CONFIG) --only lvs

ring: layout
	signoff sim $(RING_CONFIG) ring --corner $(CORNER)

plots:
	signoff sim $(CONFIG) osc --corner tt
	$(PYTHON) tools/plot_tuning.py build/signoff/daplaneclock.sim.osc/spec/osc/tt plots/tuning_tt.png
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/daplaneclock.sim.loop/spec/loop/tt plots/lock_tt.png

# datasheet tables from the last whole sign-off run
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/daplaneclock

# block design benches, for example make block BENCH=vco CORNER=ss
block:
	rm -rf build/blocks/$(BENCH)_$(CORNER)
	mkdir -p build/blocks/$(BENCH)_$(CORNER)
	$(PYTHON) tools/header.py $(CORNER) > build/blocks/$(BENCH)_$(CORNER)/header.spice
	ln -s $(CURDIR)/circuits build/blocks/$(BENCH)_$(CORNER)/circuits
	echo "set num_threads=1" > build/blocks/$(BENCH)_$(CORNER)/.spiceinit
	cd build/blocks/$(BENCH)_$(CORNER) && ngspice -b $(CURDIR)/benches/blocks/$(BENCH)_tb.sp

# loop bring-up, swapping behavioural blocks for transistors a group at a time
BRINGUP := bias,vtoi,ring,phase_buffer,feed_inverter,feed_dummy,divider,pfd,pump,filter \
	vtoi,ring,phase_buffer,feed_inverter,feed_dummy,divider,pfd,pump,filter \
	vtoi,ring,phase_buffer,feed_inverter,feed_dummy,divider,pfd,pump \
	vtoi,ring,phase_buffer,feed_inverter,feed_dummy,divider,pfd \
	vtoi,ring,phase_buffer,feed_inverter,feed_dummy,divider \
	vtoi,ring,phase_buffer,feed_inverter,feed_dummy \
	vtoi,ring

.PHONY: bringup
bringup:
	for blocks in $(BRINGUP); do \
	  echo "== behavioural: $$blocks"; \
	  DAPLANECLOCK_BEHAVIOURAL=$$blocks signoff sim $(CONFIG) loop --corner $(CORNER) | tail -n 8; \
	done
