# Loop model build and tests

.PHONY: model-build model-test

# Verilate the logic and build the model, its tool and its tests
model-build:
	cmake -S . -B build/cmake
	cmake --build build/cmake -j2 --target zebrel-model model_tests model_logic_tests

# Run the model's tests
model-test: model-build
	ctest --test-dir build/cmake --output-on-failure -L model
