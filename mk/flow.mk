# ======================================================================
# flow.mk  Sequencer through the stock OpenROAD flow
# ======================================================================

FLOW_BUILD := $(BUILD)/flow

.PHONY: flow

# Runs afresh each time and prints the three figures of the flow rows
flow: $(SEQ_BUILD)/nv_seq.v
	$(PYTHON) tools/flow_report.py $(FLOW_BUILD)
