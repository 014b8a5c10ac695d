BUILD := build/cmake
CORNER ?= tt

.PHONY: all tools test loop loop-shifted signoff plots clean

all: tools

$(BUILD)/CMakeCache.txt:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release

tools: $(BUILD)/CMakeCache.txt
	cmake --build $(BUILD) -j 4

test: tools
	ctest --test-dir $(BUILD) --output-on-failure

# transistor loop at one corner, through the sign-off tool's corner set-up
loop: tools
	signoff sim signoff/velring.toml loop --corner $(CORNER)

signoff: tools
	signoff run signoff/velring.toml

# plots from the last tt loop run
plots:
	python3 scripts/plots.py build/signoff/velring.sim.loop/spec/loop/tt doc/plots

clean:
	rm -rf build

include src/tables/tables.mk
