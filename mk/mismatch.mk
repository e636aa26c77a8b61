#------------------------------------------------------------------------------
# mismatch.mk  fine-loop static error with mismatch in one block
#------------------------------------------------------------------------------
# Results go to /tmp, never committed.
#   make mismatch-blocks             line bench lock at MM_FREQ, mismatch in one group at a time,
#                                    seeds MM_SEEDS, MM_JOBS ngspice runs at once
#   make mismatch-pfd                the same over PFD_F's parts and its evaluate stacks

MM_SEEDS ?= 1-10
MM_JOBS ?= 2
MM_FREQ ?= 700e6
MM_RUN ?= /tmp/mismatch_blocks

.PHONY: mismatch-blocks mismatch-pfd

mismatch-blocks:
	$(PYTHON) tools/mismatch_blocks.py --corner tt --freq $(MM_FREQ) --seeds $(MM_SEEDS) \
	  --jobs $(MM_JOBS) --run $(MM_RUN)

mismatch-pfd:
	$(PYTHON) tools/mismatch_blocks.py --corner tt --freq $(MM_FREQ) --seeds $(MM_SEEDS) \
	  --jobs $(MM_JOBS) --run $(MM_RUN)_pfd --groups pfd_arm,pfd_eval,pfd_out,pfd_reset,pfd_stack
