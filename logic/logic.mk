# calibration logic: Verilator testbench, Icarus reset test and the stock flow

.PHONY: logic reset flow

logic:
	bash benches/logic/logic.sh

reset:
	bash benches/logic/reset.sh

flow:
	python3 benches/flow.py
