# emmer-quad build, tests and benches
PYTHON := build/venv/bin/python
CONFIG := signoff/quad_dll.toml

.PHONY: all build rtl synth test loop signoff clean

all: build

build: build/venv/.installed rtl synth

build/venv/.installed: requirements.txt
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/dll_ctrl.vvp

build/rtl/dll_ctrl.vvp: rtl/dll_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

synth: build/rtl/dll_ctrl.synth.log

build/rtl/dll_ctrl.synth.log: rtl/dll_ctrl.sv
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang $<; synth -top dll_ctrl; check -assert; stat"

test: build
	$(PYTHON) -m pytest -q tests

# closed loop at the typical corner, 800 MHz, +30 degrees, with its lock-transient plot
loop: build
	signoff sim $(CONFIG) loop --corner tt --at freq_mhz=800 --at duty_in_pct=50 --at phase_error_deg=30
	$(PYTHON) benches/plot_loop.py build/signoff/quad_dll.sim.loop doc/plots/lock_transient.png

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
