# Bridl build, benches and tests

CONFIG := signoff/bridl.toml
MEASURE := build/measure/phase_error
MODEL := build/model/bridl_model
SIGNOFF := signoff
PYTHON_EXE ?= python3

.PHONY: all measure model layout unit lint loop vcdl pfd cp reset supply flow flow-plot supply-split spacing spacing-mismatch logic characterise reset-fault loop-range crossings loop-behavioural test clean

all: measure model

measure: $(MEASURE)

$(MEASURE): $(wildcard measure/*.cpp measure/*.hpp measure/CMakeLists.txt measure/tests/*.cpp measure/tests/*.hpp tests/cases/phase_error/*)
	cmake -S measure -B build/measure -DCMAKE_BUILD_TYPE=Release
	cmake --build build/measure -j 4

model: $(MODEL)

$(MODEL): $(wildcard model/*.cpp model/*.hpp model/CMakeLists.txt model/tests/*.cpp model/tests/*.hpp rtl/*.sv)
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release
	cmake --build build/model -j 4

# the delay line's layout, drawn by Magic's device procedures and placed by the script
layout:
	$(PYTHON_EXE) layout/vcdl.py

unit: measure model lint
	ctest --test-dir build/measure --output-on-failure
	ctest --test-dir build/model --output-on-failure
	/usr/bin/python3 -B -m unittest discover -s benches/noise -p 'test_*.py'
	/usr/bin/python3 -B -m unittest discover -s benches/model -p 'test_*.py'

lint:
	verilator --lint-only -Wall rtl/*.sv --top-module bridl_ctrl

# one bench at the typical corner
loop: measure
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

vcdl pfd cp reset supply:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# the controller through ORFS, with the reset test on its routed netlist (build/flow)
flow:
	$(SIGNOFF) sim $(CONFIG) flow

flow-plot:
	$(PYTHON_EXE) doc/plots/flow_layout.py build/flow/results/sky130hd/bridl_ctrl/base/6_final.gds doc/plots/flow_bridl_ctrl.png

logic: model
	bash model/logic.sh

# phase spacing, nominal at the typical corner, and its mismatch runs outside CI
spacing:
	$(SIGNOFF) sim $(CONFIG) spacing --corner tt --samples 0

spacing-mismatch:
	mkdir -p build/linemm
	sed -n '/^# Planted faults/q;p' $(CONFIG) > build/linemm/bridl.toml
	printf '\n[[bench]]\nname = "linemm"\ndeck = "benches/spacing/mismatch.sp"\nminutes = 10\n' >> build/linemm/bridl.toml
	$(SIGNOFF) sim $(CONFIG) spacing --corner tt --samples 20 -j 2
	$(SIGNOFF) sim build/linemm/bridl.toml linemm --corner tt --samples 20 -j 2

# supply jitter split by block at ss, outside CI (about 35 minutes of CPU)
supply-split:
	mkdir -p build/split
	sed -n '/^# Planted faults/q;p' $(CONFIG) > build/split/bridl.toml
	printf '\n[[bench]]\nname = "supply_split"\ncommand = "bash benches/supply/run.sh split"\ncell = ["bias", "vreg", "refbuf", "coarse_dac", "replica", "loopfilter", "delay_cell", "outbuf", "outbuf_bias"]\nminutes = 90\n' >> build/split/bridl.toml
	$(SIGNOFF) sim build/split/bridl.toml supply_split --corner ss

# parameter files of the logic bench, from the model bench at each corner
# signoff sim exits 1 on any missed row, so only keep.sh's own checks stop the loop.
characterise: model
	for corner in tt ss ff; do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner; \
		bash benches/model/keep.sh $$corner || exit 1; \
	done

# transistor loop at 200 MHz (ff) and 320 MHz (ss) with the controller's own band search, outside CI
loop-range: measure
	$(SIGNOFF) sim benches/loop/range.toml loop_200 --corner ff
	$(SIGNOFF) sim benches/loop/range.toml loop_320 --corner ss

# each block's shortest bench once at the crossings of the supply and temperature ranges, outside CI
# The vcdl bench simulates the extracted line, so the layout comes first.
crossings: layout
	mkdir -p build/crossings
	sed -n '/^# Planted faults/q;p' $(CONFIG) > build/crossings/crossings.toml
	cat benches/crossings/corners.toml >> build/crossings/crossings.toml
	$(SIGNOFF) validate build/crossings/crossings.toml
	bash benches/crossings/run.sh build/crossings/crossings.toml
	/usr/bin/python3 -B benches/crossings/table.py build/crossings > build/crossings/crossings.md
	cp build/crossings/crossings.md doc/crossings.md

# the reset test on a copy of the RTL with a register left out of reset, outside CI
reset-fault:
	rm -rf build/reset-fault
	mkdir -p build/reset-fault/copy
	cp -r rtl benches build/reset-fault/copy/
	patch -d build/reset-fault/copy -p1 < tests/faults/reset_register_left_out.patch
	bash build/reset-fault/copy/benches/reset/run.sh build/reset-fault/run

# development loop with behavioural line, detector and pump
loop-behavioural: measure
	mkdir -p build/behavioural
	cd build/behavioural && printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit && \
		ngspice -b ../../sim/loop_behavioural.sp > loop_behavioural.log
	$(MEASURE) build/behavioural/loop.dat --ref p0b --fb p8b --threshold 0.9 --release 200e-9 --window 50 --limit-ps 40

# everything that CI runs; the drawn line's configuration runs beside the IP's
test: unit layout
	mkdir -p build
	$(SIGNOFF) run signoff/vcdl.toml > build/vcdl_signoff.log 2>&1 & drawn=$$!; \
	$(SIGNOFF) run $(CONFIG); ip=$$?; \
	wait $$drawn; line=$$?; \
	echo "signoff/vcdl.toml:"; cat build/vcdl_signoff.log; \
	[ $$ip -eq 0 ] && [ $$line -eq 0 ]
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
