#------------------------------------------------------------------------------
# power.tcl  routed rq_ctl at typical with activity in lock
#------------------------------------------------------------------------------
read_liberty $::env(TT_LIB)
read_db      $::env(RESULTS_DIR)/6_final.odb
read_sdc     $::env(RESULTS_DIR)/6_final.sdc
read_spef    $::env(RESULTS_DIR)/6_final.spef

# activity from the gate-level run in lock
read_vcd -scope lock_tb/dut $::env(LOCK_VCD)
report_activity_annotation > $::env(REPORT_DIR)/activity.rpt
report_power -digits 6      > $::env(REPORT_DIR)/power_tt.rpt
