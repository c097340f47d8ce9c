PYTHON ?= python3
CONFIG := signoff/cotar.toml

.PHONY: all function cosim test signoff headroom ron cascode crossings groups burst plots gds layout-png drc logic flow clean

all: function

# Main job: the whole circuit woken from power-down in the gain-of-2 stage at typical
function: gds cosim
	signoff sim $(CONFIG) function --corner tt

# What CI runs
test: gds cosim
	$(PYTHON) -m pytest -q tests
	signoff run signoff/cotar_core.toml
	signoff run $(CONFIG)

signoff: gds cosim
	signoff run signoff/cotar_core.toml
	signoff run $(CONFIG)

# The sequencer as the function bench co-simulates it
cosim: build/cosim/cotar_seq.vvp

build/cosim/cotar_seq.vvp: benches/cotar_seq_cosim.sv rtl/cotar_seq.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s cotar_seq_cosim -o $@ $^

# Vds against Vdsat of every stack device at 0.275 V per side, 1.08 V, ss, tt and ff at -40 and 105 C, tt at 27 C
headroom:
	{ echo '# Written by make headroom (scripts/headroom.tcl) from the schematic at 1.08 V.'; tclsh scripts/headroom.tcl; } > runs/headroom.txt
	cat runs/headroom.txt

# On-resistance of each stage switch at slow_cold
ron:
	mkdir -p build/ron
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/stage.spice benches/stage_ron.spice build/ron/
	{ echo '# Written by make ron (benches/stage_ron.spice) at slow_cold, schematic.'; \
	  cd build/ron && PDK=ihp-sg13g2 ngspice -b stage_ron.spice | grep -E '^(ron|tau)_'; } > runs/stage_ron.txt
	cat runs/stage_ron.txt

# Lowest NMOS cascode current during the settling step at tt and fast_hot, schematic only
CORNER_LINES := .lib cornerMOSlv.lib %s\n.lib cornerRES.lib %s\n.lib cornerCAP.lib %s\n.temp %s\n.param vdd=%s\n
CORNER_tt := mos_tt res_typ cap_typ 27 1.2
CORNER_fast_hot := mos_ff res_bcs cap_bcs 105 1.32
cascode:
	mkdir -p build/cascode
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit cells/*.spice benches/stage.spice benches/step_cascode.spice build/cascode/
	{ echo '# Written by make cascode (benches/step_cascode.spice) at tt and fast_hot, schematic.'; \
	  cd build/cascode && $(foreach corner,tt fast_hot,printf '$(CORNER_LINES)' $(CORNER_$(corner)) > corner.spice && \
	  PDK=ihp-sg13g2 ngspice -b step_cascode.spice | sed -n 's/^\(input_cm_v\|casc[a-z0-9_]*\) *=/$(corner) \1 =/p' && ) true; } > runs/cascode.txt
	cat runs/cascode.txt

# Short benches of every block at the range crossings, no mismatch (JOBS runs at once)
JOBS ?= 2
crossings: gds
	JOBS=$(JOBS) $(PYTHON) scripts/crossings.py

# Common-mode error sigma with mismatch on one group of devices at a time, every block schematic
groups:
	$(PYTHON) scripts/cm_groups.py

# 200 conversions on the model in 20 bursts of 10, driven by the sequencer
# The model runs on its defaults, the model bench's column at tt.
BURST_COMPILE := iverilog -g2012 -o build/burst/burst.vvp rtl/cotar_seq.sv model/cotar_model.sv model/cotar_burst_tb.sv
burst:
	mkdir -p build/burst
	$(BURST_COMPILE)
	start=$$(date +%s); vvp -n build/burst/burst.vvp > build/burst/burst.log; status=$$?; \
	{ echo '# Written by make burst (model/cotar_burst_tb.sv), model figures.'; \
	  echo '# $(BURST_COMPILE)' | tr -s '\t ' ' '; \
	  echo '# vvp -n build/burst/burst.vvp'; \
	  echo "# Parameters are cotar_model's defaults, the model bench's column at tt."; \
	  echo '# worst_error_pct is |vout - 2 vin| at the end of each phase 2, vin held at the fall of sample_top,'; \
	  echo '# in % of 1 V. mean_supply_ua is averaged over the whole simulated time.'; \
	  echo "# Run time $$(( $$(date +%s) - start )) s."; \
	  grep -v 'finish called' build/burst/burst.log; } > runs/burst.txt; \
	cat runs/burst.txt; exit $$status

# Plots of the last signoff run, into doc/
RUN := build/signoff/cotar/spec
CORNERS := tt slow_cold slow_hot fast_hot
plots:
	[ -x build/plotvenv/bin/python ] || /usr/bin/python3 -m venv build/plotvenv
	build/plotvenv/bin/pip install --quiet matplotlib
	build/plotvenv/bin/python -m measure.plot doc/open_loop.png --x frequency --xlabel Hz --log \
		--ylabel "gain (dB)" --rlabel "phase (deg), dashed" \
		--title "Open-loop gain and phase in the stage load (core extracted, signoff run)" \
		$(foreach corner,tt slow_hot,$(RUN)/ac/$(corner)/ac.txt:gain_db:$(corner)) \
		$(foreach corner,tt slow_hot,--right $(RUN)/ac/$(corner)/ac.txt:phase_deg:$(corner))
	build/plotvenv/bin/python -m measure.plot doc/step.png --start 500e-9 --first 490e-9 --stop 580e-9 --ylabel "outp - outn (V)" \
		--title "0.5 V step in phase 2 (core extracted, signoff run)" \
		$(foreach corner,$(CORNERS),$(RUN)/step/$(corner)/step.txt:outd:$(corner))
	build/plotvenv/bin/python -m measure.plot doc/wake.png --start 300e-9 --ylabel "outp - outn (V)" \
		--title "Wake from power-down, 0.25 V held (core extracted, signoff run)" \
		$(foreach corner,$(CORNERS),$(RUN)/wake/$(corner)/wake.txt:outd:$(corner))
	build/plotvenv/bin/python -m measure.plot doc/swing.png --x level_v --xlabel "outp - outn (V)" \
		--ylabel "incremental gain (dB)" --title "Gain against output level at 1.08 V (core extracted, signoff run)" \
		$(foreach corner,$(CORNERS),$(RUN)/swing/$(corner)_vdd_1.08/swing_curve.txt:gain_db:$(corner))
	build/plotvenv/bin/python -m measure.plot doc/function.png --stop 2.69e-6 --ylabel "outp - outn (V)" \
		--title "Six conversions after wake at typical (core extracted, signoff run)" \
		$(RUN)/function/tt/function.txt:outd:tt

# Layout of the core with its four auxiliary amplifiers, sized from the netlists
# The kit's PCell library writes fixed-name files into the temporary folder, so builds that
# run at once (the planted faults) each take a folder of their own.
KLAYOUT := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRC_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

gds: build/gds/cotar_core.gds

build/gds/cotar_core.gds: layout/cotar_core.py cells/cotar_core.spice cells/cotar_auxn.spice cells/cotar_auxp.spice
	$(KLAYOUT) -r layout/cotar_core.py

layout-png: build/gds/cotar_core.gds
	$(KLAYOUT) -r layout/png.py

# The kit's deck on one thread, antennas and density aside
drc: build/gds/cotar_core.gds
	rm -rf build/drc
	$(PYTHON) $(DRC_DECK) --path=build/gds/cotar_core.gds --topcell=cotar_core --run_dir=build/drc --mp=1 --no_density

# Sequencer bench and reset test in Icarus
logic:
	sh tests/logic/run.sh

# Sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	tclsh scripts/flow.tcl

clean:
	rm -rf build
