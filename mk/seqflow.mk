# ==============================================================================
# seqflow.mk  Sequencer through the stock OpenROAD flow
# ==============================================================================

.PHONY: seq-flow
seq-flow:
	$(PYTHON) scripts/seq_flow.py
