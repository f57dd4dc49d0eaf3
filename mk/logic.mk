# Logic bench

.PHONY: logic-bench

# Build the logic bench, run its cases around the model and the reset test
logic-bench:
	bench/logic/run
