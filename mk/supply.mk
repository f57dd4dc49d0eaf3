# Supply pin targets

.PHONY: supply-impedance

# Find the package resonance of each supply pin with its decap at CORNER
supply-impedance:
	RUN_DIR=build/supply/impedance-$(CORNER) bench/local $(CORNER) bench/dco/supply

