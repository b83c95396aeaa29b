# The sequencer through the kit's OpenROAD flow (ORFS), built in build/flow

.PHONY: flow flow-clean

# prints the worst setup and hold slack of the slow and fast corners and the route violations
flow:
	@flow/run.sh

flow-clean:
	rm -rf build/flow
