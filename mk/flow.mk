# Sequencer place and route

.PHONY: flow

# Run the stock flow and print the sequencer's slacks and violations
flow:
	bash flow/run_flow.sh
