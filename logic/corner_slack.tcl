# Worst slack at each corner

# Load the finished block with both Liberty corners
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Print setup and hold for each corner
foreach corner $::env(CORNERS) {
  foreach path {max min} {
    puts [format "corner_slack: %s %s %.6f" $corner $path [sta::worst_slack -corner $corner -$path]]
  }
}
