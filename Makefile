# NAHIR make targets

CORNER ?= tt
TEMP ?=
MODE ?= frac
NDIV ?= 27.9
REF ?= 150e6
STEP_PHASE ?= 0.2
PYTHON_EXE ?= python3
BUILD := build
JOBS ?= 2

# TEMP names a temporary folder to some tools (iverilog), so the benches get it as TEMPERATURE
unexport TEMP

.PHONY: all build meas cosim model-build model model-params model-bench plots test test-meas test-rtl test-model test-model-bench logic loop osc div2 mmd pfd pump vtmon crossings cosim-demo signoff clean

all: build

build: meas cosim model-build

# Build the measurement tool
meas:
	cmake -S meas -B $(BUILD)/meas -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/meas -j $(JOBS)

# Build the co-simulated logic
cosim:
	bash rtl/build_cosim.sh $(BUILD)/cosim

# Build the loop model
model-build:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j $(JOBS)

# Run the loop model at a corner's parameter file
model: model-build
	$(BUILD)/model/nahir_model --params model/params/$(CORNER).params --mode $(MODE) --ndiv $(NDIV) \
		--ref $(REF) --step-phase $(STEP_PHASE)

# Write the model's parameter file of one corner from the block runs
model-params: meas
	SIGNOFF_DIR=$(CURDIR)/$(BUILD)/model-params/$(CORNER) CORNER=$(CORNER) TEMPERATURE=$(TEMP) bash benches/model/blocks.sh
	cp $(BUILD)/model-params/$(CORNER)/nahir.params model/params/$(CORNER).params

# Run the model bench at one corner (block runs, then the model)
model-bench: build
	CORNER=$(CORNER) TEMPERATURE=$(TEMP) bash benches/model/run.sh

# Draw the model's plots at tt
plots: model-build
	$(PYTHON_EXE) model/plots.py

# Run the tests
test: test-meas test-rtl test-model test-model-bench

test-meas: meas
	ctest --test-dir $(BUILD)/meas --output-on-failure

test-rtl:
	bash tests/rtl/run.sh

test-model: model-build
	ctest --test-dir $(BUILD)/model --output-on-failure

# Test the model bench's parameter writer
test-model-bench:
	$(PYTHON_EXE) benches/model/test_params.py
	$(PYTHON_EXE) benches/model/test_step_response.py

# Run the logic bench (reset test and the cases around the loop model)
logic: build
	bash benches/logic/run.sh

# Run the closed loop (every analog block on transistors)
loop: build
	CORNER=$(CORNER) TEMPERATURE=$(TEMP) bash benches/loop/run.sh --full

# Run one block bench
osc div2 mmd pfd pump vtmon:
	CORNER=$(CORNER) TEMPERATURE=$(TEMP) bash benches/$@/run.sh

# Run each block's bench at the crossings of the ranges (BLOCKS picks some of osc div2 mmd pfd pump vtmon)
crossings: meas
	bash benches/crossings/run.sh --jobs $(JOBS) $(BLOCKS)

cosim-demo: cosim
	CORNER=$(CORNER) bash benches/cosim/run.sh

# Run the sign-off
signoff: build
	signoff run signoff/nahir.toml

clean:
	rm -rf $(BUILD)
