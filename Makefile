PYTHON ?= python3
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FIN ?= 800e6
BAND ?= 4
SEED ?= 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup loop test pytest signoff sw tables presets fits plots blocks line sense trim_live layout extract layout_plot flow crossings band_step clean

setup:
	bash scripts/setup.sh

# by hand on the line's extraction, as the presets and the settled values were made
loop: setup extract
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_FIN=$(FIN) $(PYTHON) benches/loop.py

# the core's settled slow nodes that the loop bench starts from, at every corner and rate
.PHONY: loop_settled quad_settled quad_presets
loop_settled: extract
	$(PYTHON) benches/loop.py --settle tt_500 tt_800 ss_500 ss_800 ff_500 ff_800

# the unit tests run beside the layout and sign-off, which keep the machine's other cores busy,
# and their log is printed once both have ended; either failing fails the target
test: setup sw
	@mkdir -p build
	@$(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) --no-print-directory layout signoff || status=1; \
	wait $$tests || status=1; \
	echo "unit tests (build/pytest.log):"; cat build/pytest.log; exit $$status

pytest:
	$(PYTHON) -m pytest -q
	@echo "ten-stage estimator comparison (build/psij_chain/results.txt):"
	@grep -E "estimator .* brute force" build/psij_chain/results.txt
	@sed -n '/^misses:/,$$p' build/psij_chain/results.txt | grep .

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the bring-up code, also built by the logic bench and its tests into their own folders
SW_BUILD ?= build/sw
SW_CFLAGS := -std=c99 -pedantic -O2 -Wall -Wextra -Werror -fPIC

sw: $(SW_BUILD)/libsimq.so

$(SW_BUILD)/libsimq.so: sw/simq.c sw/simq.h
	mkdir -p $(SW_BUILD)
	$(CC) $(SW_CFLAGS) -shared -o $@ sw/simq.c

layout:
	rm -f build/layout/simq_delay_line.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/simq_delay_line.tcl
	test -s build/layout/simq_delay_line.gds

extract: layout
	signoff extract signoff/delay_line.toml

layout_plot: layout
	$(PYTHON) layout/plot.py

tables:
	$(PYTHON) -m simq.kit_tables --out tables

presets: extract
	$(PYTHON) benches/loop_presets.py

fits: extract
	$(PYTHON) tests/cases/make_fits.py

plots:
	$(PYTHON) doc/plots.py

# block benches run by hand, outside CI; each prints its figures
blocks:
	for corner in tt ss ff; do $(PYTHON) benches/deck.py benches/bias.sp --corner $$corner; done
	$(PYTHON) benches/inbuf_sweep.py
	$(PYTHON) benches/dcc.py --corner tt ss ff
	for corner in tt ss ff; do $(PYTHON) benches/pump.py $$corner; done
	$(MAKE) sense
	$(PYTHON) benches/psij_chain.py

line: extract
	$(PYTHON) benches/line.py --corner $(CORNER)

# the random-jitter estimate by hand on the line's extraction, and its phase-noise plot
.PHONY: rj phase_noise
rj: extract
	$(PYTHON) benches/rj.py --corner $(CORNER)

phase_noise:
	$(PYTHON) doc/phase_noise.py build/rj/$(CORNER) --run "benches/rj.py --corner $(CORNER) by hand"

# thresholds at every corner with three seeds, the other parts at seed 1
sense:
	$(PYTHON) benches/sense.py --parts sweep
	$(PYTHON) benches/sense.py --seeds 1 --parts plants decide signs starts swap_switch codes windows

# the quad bench read once every slow node is flat, about 14 minutes a sample at tt, outside CI
# until the duty integrator's fast mode shortens vdcc's settling
quad_settled: extract
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/quad_settled.py --seed $(SEED)

quad_presets: extract
	$(PYTHON) benches/quad_presets.py

# each block's shortest bench once at the crossings of the supply and temperature ranges and
# with the passives swapped, outside CI, into doc/crossings.csv
crossings: extract
	$(PYTHON) benches/crossings.py

# the core held in the band search at one band until its slow nodes are flat, outside CI;
# up to 50 minutes at slow_cold, e.g. make band_step CORNER=ss VDD=1.71 TEMP=-40 BAND=4
band_step: extract
	$(PYTHON) benches/band_step.py --corner $(CORNER) --fin $(FIN) --band $(BAND) \
		$(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

# the live trim search in d_cosim, about 30 minutes at tt, outside CI
trim_live:
	$(PYTHON) benches/trim_live.py --seed 1

# the logic through the stock OpenROAD flow, in build/flow, printing slack, violations and power
flow:
	$(PYTHON) benches/flow.py

clean:
	rm -rf build
