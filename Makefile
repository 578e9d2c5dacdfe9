# Bridl build, benches and tests

CONFIG := signoff/bridl.toml
MEASURE := build/measure/phase_error
SIGNOFF := signoff

.PHONY: all measure unit loop vcdl pfd cp loop-behavioural test clean

all: measure

measure: $(MEASURE)

$(MEASURE): $(wildcard measure/*.cpp measure/*.hpp measure/CMakeLists.txt measure/tests/*.cpp measure/tests/*.hpp tests/cases/phase_error/*)
	cmake -S measure -B build/measure -DCMAKE_BUILD_TYPE=Release
	cmake --build build/measure -j 4

unit: measure
	ctest --test-dir build/measure --output-on-failure

# one bench at the typical corner
loop: measure
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

vcdl pfd cp:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# development loop with behavioural line, detector and pump
loop-behavioural: measure
	mkdir -p build/behavioural
	cd build/behavioural && printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit && \
		ngspice -b ../../sim/loop_behavioural.sp > loop_behavioural.log
	$(MEASURE) build/behavioural/loop.dat --ref p0b --fb p8b --threshold 0.9 --release 200e-9 --window 50 --limit-ps 40

# everything that CI runs
test: unit
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
