PYTHON ?= python3
CONFIG := signoff/cotar.toml

.PHONY: all function test signoff headroom clean

all: function

# Main job: the whole circuit woken from power-down in the gain-of-2 stage at typical
function:
	signoff sim $(CONFIG) function --corner tt

# What CI runs
test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff:
	signoff run $(CONFIG)

# Vds against Vdsat of every stack device at both swing ends, 1.08 V, -40 and 105 C
headroom:
	{ echo '# Written by make headroom (scripts/headroom.tcl) from the schematic at 1.08 V.'; tclsh scripts/headroom.tcl; } > runs/headroom.txt
	cat runs/headroom.txt

clean:
	rm -rf build
