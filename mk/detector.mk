# Detector channel bench

DETECTOR_BENCH := bench/detector
DETECTOR_CORNERS := tt ss ff
DETECTOR_DIR ?= build/detector
DETECTOR_FLAGS ?=

.PHONY: $(addprefix detector-,$(DETECTOR_CORNERS)) $(addprefix detector-stopped-,$(DETECTOR_CORNERS))

# Run the detector bench at one corner
$(addprefix detector-,$(DETECTOR_CORNERS)): detector-%:
	RUN_DIR=$(DETECTOR_DIR)/$* bench/local $* $(DETECTOR_BENCH)/run $(DETECTOR_FLAGS)

# Stop b low and high at one corner
$(addprefix detector-stopped-,$(DETECTOR_CORNERS)): detector-stopped-%:
	RUN_DIR=$(DETECTOR_DIR)/stopped-$* bench/local $* $(DETECTOR_BENCH)/stopped
