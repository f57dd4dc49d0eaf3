# Detector channel bench

DETECTOR_BENCH := bench/detector

.PHONY: detector-tt

# Run the detector bench at typical
detector-tt:
	$(DETECTOR_BENCH)/tt
