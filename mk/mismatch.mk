#------------------------------------------------------------------------------
# mismatch.mk  fine-loop static error with mismatch in one block
#------------------------------------------------------------------------------
# Results go to /tmp, never committed.
#   make mismatch-blocks             line bench lock at MM_FREQ, mismatch in one group at a time,
#                                    seeds MM_SEEDS, MM_JOBS ngspice runs at once
#   make mismatch-pfd                the same over PFD_F's parts and its evaluate stacks
#   make mismatch-duty               the taps' duty with mismatch in one part of the stages, the
#                                    replica, INBUF or DCD at a time, seeds MM_DUTY_SEEDS

MM_SEEDS ?= 1-10
MM_JOBS ?= 2
MM_FREQ ?= 700e6
MM_RUN ?= /tmp/mismatch_blocks
MM_DUTY_SEEDS ?= 13

.PHONY: mismatch-blocks mismatch-pfd mismatch-duty

mismatch-blocks:
	$(PYTHON) runs/mismatch_blocks.py --corner tt --freq $(MM_FREQ) --seeds $(MM_SEEDS) \
	  --jobs $(MM_JOBS) --run $(MM_RUN)

mismatch-pfd:
	$(PYTHON) runs/mismatch_blocks.py --corner tt --freq $(MM_FREQ) --seeds $(MM_SEEDS) \
	  --jobs $(MM_JOBS) --run $(MM_RUN)_pfd --groups pfd_arm,pfd_eval,pfd_out,pfd_reset,pfd_stack

mismatch-duty:
	$(PYTHON) runs/mismatch_blocks.py --corner tt --freq $(MM_FREQ) --seeds $(MM_DUTY_SEEDS) \
	  --jobs $(MM_JOBS) --run $(MM_RUN)_duty \
	  --groups all,stg_starve,stg_switch,stg_band,stg_dummy,replica,inbuf,dcd_ref,dcd_src,dcd_sw,dcd_inv,dcd_steer
