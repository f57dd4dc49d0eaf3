# Loop measurement build and tests

.PHONY: measure-build measure-test

# Configure and build the library, tool and unit tests
measure-build:
	cmake -S . -B build/cmake
	cmake --build build/cmake -j4

# Run the unit tests
measure-test: measure-build
	ctest --test-dir build/cmake --output-on-failure
