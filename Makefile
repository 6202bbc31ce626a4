# Grevo build and checks

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/grevo.toml

.PHONY: all setup rtl test loop settle loop-long ring signoff pending plots clean

all: rtl

# Python environment for the benches and tests
$(VENV)/ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/ok

# Controller for ngspice's d_cosim
rtl: build/rtl/grevo_cosim.vvp

build/rtl/grevo_cosim.vvp: benches/grevo_cosim.sv rtl/*.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s grevo_cosim benches/grevo_cosim.sv rtl/*.sv

# Unit tests of the measurements and the logic
test: setup rtl
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(VENV)/bin/python -m pytest -v tests

CORNER ?= typical

# Whole loop bench at one corner: the ring's fit, the settling run, the held runs and the
# transistor run (about four CPU hours, two to three hours on two threads)
loop: setup rtl
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/long.toml loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

# Fit and settling run alone, as CI runs them (about half an hour)
settle: setup rtl
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) settle --corner $(CORNER) --out build/signoff/settle-$(CORNER)

# Whole closed loop on transistors from the supply ramp, printing its figures (about two hours)
loop-long: setup rtl
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/long.toml loop_long --corner $(CORNER) --out build/signoff/loop-long-$(CORNER)

ring: setup
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) ring --corner typical

# Whole sign-off run
signoff: setup rtl
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
