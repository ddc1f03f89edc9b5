# ---------------------------------------------------------------------------
# timing.tcl   Slack and antenna check of the routed lpf_ctrl
# ---------------------------------------------------------------------------
read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)

# Worst slack, derate from the SDC
puts "setup_ns = [worst_slack -max]"
puts "hold_ns = [worst_slack -min]"

# Antennas of the final design
check_antennas
