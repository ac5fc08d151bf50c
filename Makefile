PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := rtl/loud_logic.sv
# each ngspice run of the whole circuit on the drawn array holds about 1.8 GB, and the static and
# ramp benches run two at a time, so the whole circuit gets five jobs and the array alone one
SIGNOFF_JOBS ?= 5
ARRAY_JOBS ?= 1

.PHONY: all setup rtl netlists layout test ramp flow plots signoff lock clean

all: rtl netlists

setup:
	scripts/setup.sh

# logic: the co-simulation image for ngspice, the activity bench and the synthesised netlist
rtl: build/rtl/loud_logic_cosim.vvp build/rtl/ramp_activity_tb.vvp build/rtl/loud_logic.v

build/rtl/loud_logic_cosim.vvp: $(RTL) rtl/loud_logic_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/ramp_activity_tb.vvp: $(RTL) benches/logic/ramp_activity_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/loud_logic.v: $(RTL)
	mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top loud_logic -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY) -dont_use *lpflow*; opt_clean; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  setundef -zero; splitnets -ports; stat -liberty $(LIBERTY); write_verilog -noattr -noexpr $@"

# the drawn array, from the kit's device generators; the GDS and .mag files stay under build/
layout: build/layout/unit_array.gds

build/layout/unit_array.gds: layout/unit_array.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<

# generated netlists and bench parts, committed
netlists:
	$(PYTHON) scripts/gen_unit_array.py
	$(PYTHON) scripts/gen_gain_trim.py
	$(PYTHON) scripts/gen_loud_ramp.py
	$(PYTHON) scripts/gen_bench_parts.py

# the tests, then every configuration's sign-off
test: setup rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# main job: the whole ramp at typical, and its plot at the far end
ramp: setup rtl layout
	signoff sim signoff/loud.toml ramp --corner tt --samples 0
	$(PYTHON) scripts/plot_ramp.py build/signoff/loud.sim.ramp/spec/ramp/tt doc/plots/ramp_far_end.png

# the logic through the kit's OpenROAD flow; the activity bench for its power comes from rtl
flow: setup rtl
	signoff sim signoff/loud.toml flow --corner tt

# the datasheet's curves from a finished make signoff; the trim sweeps read every code on the
# decks of the trim bench's first mismatch sample at each corner, outside CI
SPEC ?= build/signoff/loud/spec
plots:
	$(PYTHON) scripts/plot_datasheet.py linearity $(SPEC) doc/plots/inl_dnl.png
	$(PYTHON) scripts/plot_datasheet.py noise $(SPEC) doc/plots/noise_density.png
	$(PYTHON) scripts/plot_datasheet.py trim $(SPEC) doc/plots/start_trim.png
	$(PYTHON) scripts/plot_datasheet.py gain $(SPEC) doc/plots/gain_trim.png
	$(PYTHON) scripts/plot_datasheet.py yield $(SPEC) doc/plots/model_inl.png
	$(PYTHON) scripts/plot_ramp.py $(SPEC)/ramp/tt doc/plots/ramp_far_end.png

# the drawn array's configuration runs beside the whole circuit's, and its report follows
signoff: rtl layout
	mkdir -p build/ci
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/loud.toml|signoff/unit_array.toml) continue;; esac; \
	  echo "$$config is not run by make signoff" >&2; exit 1; \
	done
	signoff run -j $(ARRAY_JOBS) signoff/unit_array.toml > build/ci/unit_array.signoff.txt 2>&1 & array=$$!; \
	signoff run -j $(SIGNOFF_JOBS) signoff/loud.toml; loud=$$?; \
	wait $$array; status=$$?; cat build/ci/unit_array.signoff.txt; \
	echo "open items, signoff/pending:"; cat signoff/pending; \
	test $$loud -eq 0 && test $$status -eq 0

# the locked limits, copied unchanged
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
