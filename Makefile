PYTHON ?= python3
CONFIG := signoff/rfid_afe.toml
CORNER ?= tt
VT ?= 3.0

.PHONY: setup build test chain signoff lock crossover time-chain crossings clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# every netlist parses in ngspice with the kit's models
build:
	$(PYTHON) -m suitag.netcheck cells top

test: setup build
	$(PYTHON) -m pytest -q tests

# the main job: the chain at one corner and field, with a plot of envelope, VRECT, rail and DOUT
chain: setup
	signoff sim $(CONFIG) chain --corner $(CORNER) --at vt=$(VT) --samples 0 --out build/chain
	$(PYTHON) -m suitag.plot build/chain doc/chain_$(CORNER).png

signoff: setup build
	signoff run $(CONFIG)

# copies the locked limits (needs ../shared beside the clone; never run in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

crossover: setup
	signoff sim $(CONFIG) chain --corner tt --at vt=3.6,4.0,4.4,6.0 --samples 0 --out build/crossover | tee doc/runs/crossover_tt.txt

time-chain: setup
	/usr/bin/time -f "chain cpu %U s" signoff sim $(CONFIG) chain --corner slow_cold --at vt=12.0 --samples 0 --out build/time 2>&1 | tee doc/runs/time_chain.txt

clean:
	rm -rf build
