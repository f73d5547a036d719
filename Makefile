PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sauqpll.toml
CORNER ?= tt

.PHONY: sim test unit signoff osc bias calhandover lock clean

# closed loop on transistors at one corner
sim:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

osc:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

bias:
	$(SIGNOFF) sim $(CONFIG) biastaps --corner $(CORNER)

calhandover:
	$(SIGNOFF) sim $(CONFIG) calhandover --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
