# Detector channel bench

DETECTOR_BENCH := bench/detector
DETECTOR_CORNERS := tt ss ff

.PHONY: $(addprefix detector-,$(DETECTOR_CORNERS))

# Run the detector bench at one corner
$(addprefix detector-,$(DETECTOR_CORNERS)): detector-%:
	RUN_DIR=build/detector/$* bench/local $* $(DETECTOR_BENCH)/run
