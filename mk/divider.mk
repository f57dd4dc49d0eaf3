# Divider, retime and reference receiver benches

DIVIDER_BENCH := bench/divider
DIVIDER_CORNERS := tt ss ff

.PHONY: $(addprefix divider-,$(DIVIDER_CORNERS) ss_cold ff_hot) schmitt-tt

# Run the retime sweep and the fixed-clock divider at one corner
$(addprefix divider-,$(DIVIDER_CORNERS)): divider-%:
	RUN_DIR=build/divider/$* bench/local $* $(DIVIDER_BENCH)/retime
	RUN_DIR=build/divider/$*-ratios bench/local $* $(DIVIDER_BENCH)/ratios

# The same at slow and cold, and at fast and hot with low supply
divider-ss_cold:
	RUN_DIR=build/divider/ss_cold bench/local --name ss_cold --temp -40 ss $(DIVIDER_BENCH)/retime
	RUN_DIR=build/divider/ss_cold-ratios bench/local --name ss_cold --temp -40 ss $(DIVIDER_BENCH)/ratios

divider-ff_hot:
	RUN_DIR=build/divider/ff_hot bench/local --name ff_hot --temp 125 --vdd 1.71 ff $(DIVIDER_BENCH)/retime
	RUN_DIR=build/divider/ff_hot-ratios bench/local --name ff_hot --temp 125 --vdd 1.71 ff $(DIVIDER_BENCH)/ratios

# Run the receiver bench at typical
schmitt-tt:
	RUN_DIR=build/schmitt bench/local tt $(DIVIDER_BENCH)/schmitt
