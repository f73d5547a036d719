PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sauqpll.toml
CORNER ?= tt

.PHONY: sim test unit signoff osc bias calhandover loop-two loop-whole pump lock clean divider divider-check prescaler phases crossings lockwindow model params biaswait mromodel ringstudy tempends drifthold logic logic-synth flow flow-synth jitter acquire bringup bringup-lib datasheet datasheet-check record wireload plots layout-plot power release

# closed loop on transistors at one corner
sim:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

osc:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

bias:
	$(SIGNOFF) sim $(CONFIG) biastaps --corner $(CORNER)

calhandover:
	$(SIGNOFF) sim $(CONFIG) calhandover --corner $(CORNER)

divider:
	$(SIGNOFF) sim $(CONFIG) divider --corner $(CORNER)

prescaler:
	$(SIGNOFF) sim $(CONFIG) prescaler --corner $(CORNER)

# counts at tt on both sides of the range extension's boundary, a short own
# test for a fault planted in the divider
divider-check:
	rm -rf build/divider-check
	mkdir -p build/divider-check
	SIGNOFF_DIR=$(CURDIR)/build/divider-check $(PYTHON) benches/divider.py --corner tt --moduli 15 16 --check

phases:
	$(SIGNOFF) sim $(CONFIG) phases --corner $(CORNER)

# controller: reset test and logic bench, then the synthesis check
logic:
	$(SIGNOFF) sim $(CONFIG) logic --out build/sim/logic
	$(MAKE) logic-synth

# abc's scorr pass warns on each purely combinational network it is given;
# that warning alone is let through
logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(wildcard rtl/*.sv) --top sauqpll_ctrl; synth -top sauqpll_ctrl; check -assert; select -assert-none t:\$$_DLATCH* t:\$$dlatch*; stat"
	! grep -i "warning:" build/logic/synth.log | grep -v "ABC: Warning: The network is combinational"

# controller through the stock OpenROAD flow, one thread
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) benches/flow.py

# the controller's synthesis in the stock flow and its setup slack at the
# standard cells' corners with no wire load, about half a CPU minute
FLOW_SYNTH_DIR ?= build/flow-synth
flow-synth:
	rm -rf $(FLOW_SYNTH_DIR)
	mkdir -p $(FLOW_SYNTH_DIR)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(abspath $(FLOW_SYNTH_DIR)) NUM_CORES=1 synth > $(FLOW_SYNTH_DIR)/synth.log 2>&1
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(abspath $(FLOW_SYNTH_DIR)) NUM_CORES=1 run RUN_SCRIPT=$(CURDIR)/flow/synth_slack.tcl \
		> $(FLOW_SYNTH_DIR)/slack.log 2>&1; status=$$?; grep "^synthesis" $(FLOW_SYNTH_DIR)/slack.log; exit $$status

model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# the model bench at every corner, two at a time with make -j2, and its
# parameter files copied into tests/cases
PARAMS_CORNERS := tt ss ff ss_cold ss_lowrc

params: $(PARAMS_CORNERS:%=params-%)
	$(PYTHON) benches/params_cases.py build/params $(PARAMS_CORNERS)

# the sequence from a cold bias against the fixed 25-cycle wait, on the
# parameter files that make params leaves in build/params
biaswait:
	$(PYTHON) benches/biaswait.py build/params $(PARAMS_CORNERS)

# signoff sim exits non-zero while the jitter rows have no figure, so its
# status is ignored here and params_cases.py fails where a run left no file
params-%:
	rm -rf build/params/$*
	-$(SIGNOFF) sim $(CONFIG) model --corner $* --out build/params/$*
# jitter estimate with its own calibration, not in CI
jitter:
	$(PYTHON) benches/isf.py --corner $(CORNER)

# the bring-up tests run under make bringup, as a step of their own
unit:
	$(PYTHON) -m pytest -q tests --ignore=tests/test_bringup.py

# the bring-up driver against the controller RTL in Icarus and the model;
# make unit runs the same tests with the others
bringup:
	$(PYTHON) -m pytest -q tests/test_bringup.py

# the driver as a shared object for ctypes; it is freestanding, so it must
# link with no library and leave no symbol undefined
BRINGUP_OUT ?= build/bringup
BRINGUP_CC ?= gcc
BRINGUP_CFLAGS := -std=c11 -O2 -ffreestanding -fno-builtin -fno-stack-protector -fPIC \
	-Wall -Wextra -Wpedantic -Wconversion -Werror

bringup-lib:
	mkdir -p $(BRINGUP_OUT)
	$(BRINGUP_CC) $(BRINGUP_CFLAGS) -c bringup/sauqpll_bringup.c -o $(BRINGUP_OUT)/sauqpll_bringup.o
	$(BRINGUP_CC) -shared -nostdlib -o $(BRINGUP_OUT)/libsauqpll_bringup.so $(BRINGUP_OUT)/sauqpll_bringup.o
	nm -u $(BRINGUP_OUT)/sauqpll_bringup.o > $(BRINGUP_OUT)/undefined.txt
	test ! -s $(BRINGUP_OUT)/undefined.txt

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit bringup datasheet-check signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# the whole transistor loop at any corner, for the record
loop-whole:
	mkdir -p build/loop-whole/$(CORNER)
	SIGNOFF_DIR=$(CURDIR)/build/loop-whole/$(CORNER) $(PYTHON) benches/loopbench.py --form whole --corner $(CORNER) $(LOOP_FLAGS)

# calibration at 0 and 105 C on ring runs, and the room left for vctrl at the
# other end, at any corner; not in CI
tempends:
	mkdir -p build/tempends/$(CORNER)
	SIGNOFF_DIR=$(CURDIR)/build/tempends/$(CORNER) $(PYTHON) benches/tempends.py --corner $(CORNER) $(TEMPENDS_FLAGS)

# the whole transistor loop at 105 C with the band and trim picked at 0 C, and
# the reverse; about 16 CPU minutes a direction, not in CI
drifthold:
	mkdir -p build/drifthold/$(CORNER)
	SIGNOFF_DIR=$(CURDIR)/build/drifthold/$(CORNER) $(PYTHON) benches/drifthold.py --corner $(CORNER) $(DRIFTHOLD_FLAGS)

# the pump's currents at the taps, its lsb and compliance, at any corner
pump:
	mkdir -p build/pump/$(CORNER)
	SIGNOFF_DIR=$(CURDIR)/build/pump/$(CORNER) $(PYTHON) benches/pumpbench.py --corner $(CORNER)

# settling run with a behavioural ring and divider, and ten cycles on transistors
loop-two:
	mkdir -p build/loop-two/$(CORNER)
	SIGNOFF_DIR=$(CURDIR)/build/loop-two/$(CORNER) $(PYTHON) benches/loopbench.py --form two --corner $(CORNER)

# the short benches at the crossings of process, supply, temperature and
# passives, into doc/crossings.rst; hours of CPU, so not part of make test
crossings:
	$(PYTHON) benches/crossings.py --bench osc --doc doc/crossings.rst $(CROSSINGS_FLAGS)
	$(PYTHON) benches/crossings.py --bench biastaps --doc doc/crossings_bias.rst $(CROSSINGS_FLAGS)

# the phase detector's lock window at the five corners, for the controller
lockwindow:
	$(PYTHON) benches/lockwindow.py $(LOCKWINDOW_CORNERS)

# the ring model against one schematic ring run at the lock point of N = 16
mromodel:
	mkdir -p build/cellop/$(CORNER)
	SIGNOFF_DIR=$(CURDIR)/build/cellop/$(CORNER) $(PYTHON) benches/cellop.py --corner $(CORNER)

# the ring model against kicked ring runs of every band at vl, vm and vh, not
# in CI; about 8 CPU minutes a corner
RING_BANDS ?= 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
ringstudy:
	$(PYTHON) benches/cellop.py --corner $(CORNER) --study $(RING_BANDS)

# the whole transistor loop released at vm with the model's band and code,
# against the model's lock time from the same release; about 40 CPU minutes
# at tt, so not in CI
ACQUIRE_DIR ?= $(CURDIR)/build/acquire/$(CORNER)
acquire:
	mkdir -p $(ACQUIRE_DIR)
	SIGNOFF_DIR=$(ACQUIRE_DIR) $(PYTHON) benches/acquire.py --corner $(CORNER) $(ACQUIRE_FLAGS)

# figures of a whole sign-off run kept under doc/runs, for the datasheet
RUN ?= build/signoff/sauqpll
RUN_NAME ?=
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
RUN_COMMAND ?= signoff run $(CONFIG)
RUN_MACHINE ?= $(shell nproc) cores
record:
	test -n "$(RUN_NAME)" || { echo "name the run: make record RUN_NAME=..." >&2; exit 2; }
	$(PYTHON) benches/runrecord.py $(RUN) doc/runs/$(RUN_NAME) --commit "$(RUN_COMMIT)" \
		--command "$(RUN_COMMAND)" --machine "$(RUN_MACHINE)"

# every transistor bench at every corner with each wire load doubled, then
# the table of margins at wscale 1 and 2; several hours of CPU, not in CI.
# signoff sim exits non-zero on a missed row, which is a finding here, so
# the table is written whatever it returns and fails only on a missing figure
TRANSISTOR_BENCHES := osc biastaps calhandover loop model pump phases divider prescaler
WIRELOAD_JOBS ?= 4
WIRELOAD_RUN ?= build/wireload
WIRELOAD_COMMAND = $(SIGNOFF) sim $(CONFIG) $(TRANSISTOR_BENCHES) --at wscale=2 -j $(WIRELOAD_JOBS) --out $(WIRELOAD_RUN)
wireload:
	-$(WIRELOAD_COMMAND)
	$(PYTHON) benches/runrecord.py $(WIRELOAD_RUN) doc/runs/wireload --commit "$(RUN_COMMIT)" \
		--command "$(WIRELOAD_COMMAND)" --machine "$(RUN_MACHINE)"
	$(PYTHON) benches/wireload.py doc/runs/signoff doc/runs/wireload --out doc/wireload.rst

# the datasheet from the runs kept under doc/runs (make record RUN_NAME=signoff
# after a whole sign-off run, and make wireload); the check fails where the
# committed datasheet is not what its generator writes from those records
datasheet:
	$(PYTHON) benches/datasheet.py --out doc/datasheet.rst

datasheet-check:
	mkdir -p build/datasheet
	$(PYTHON) benches/datasheet.py --out build/datasheet/datasheet.rst
	diff -u doc/datasheet.rst build/datasheet/datasheet.rst
	$(PYTHON) benches/wireload.py doc/runs/signoff doc/runs/wireload --listed-missing \
		--out build/datasheet/wireload.rst
	diff -u doc/wireload.rst build/datasheet/wireload.rst

# plots for the datasheet from the folders of a whole sign-off run and the
# model's parameter files; the folders are not kept, so not in CI
plots:
	$(PYTHON) benches/plots.py $(RUN) --out doc

# the routed controller as the stock flow's final report draws it, shrunk
# for the datasheet; make flow first
LAYOUT_IMAGE := build/flow/orfs/reports/asap7/sauqpll_ctrl/base/final_all.webp.png
layout-plot:
	test -f $(LAYOUT_IMAGE) || { echo "no $(LAYOUT_IMAGE): run make flow first" >&2; exit 2; }
	$(PYTHON) -c "from PIL import Image; image = Image.open('$(LAYOUT_IMAGE)').convert('RGB'); image.thumbnail((480, 480)); image.quantize(colors=32).save('doc/layout.png', optimize=True)"

# power by block at tt, locked, one short transistor run; not in CI
power:
	mkdir -p build/power/$(CORNER)
	SIGNOFF_DIR=$(CURDIR)/build/power/$(CORNER) $(PYTHON) benches/power.py --corner $(CORNER)

# the release check, every check and nothing open; a whole run, not in CI
release:
	$(SIGNOFF) run $(CONFIG) --release
