# Divider, retime and reference receiver benches

DIVIDER_BENCH := bench/divider
DIVIDER_CORNERS := tt ss ff ss_cold ff_hot

.PHONY: $(addprefix divider-,$(DIVIDER_CORNERS)) schmitt-tt

# Run the divider bench at one corner, with every modulus at three fixed frequencies too
$(addprefix divider-,$(DIVIDER_CORNERS)): divider-%:
	$(DIVIDER_BENCH)/run_corner.sh $* build/divider/$* python3 $(DIVIDER_BENCH)/divider_bench.py --full

# Run the receiver bench at typical
schmitt-tt:
	$(DIVIDER_BENCH)/run_corner.sh tt build/schmitt python3 $(DIVIDER_BENCH)/schmitt_bench.py
