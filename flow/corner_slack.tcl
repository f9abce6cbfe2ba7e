# ============================================================================
# corner_slack.tcl         worst setup and hold slack at each corner
# ============================================================================
# The flow extracts parasitics once, with one set of rules, and times both
# corners on that extraction.
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts [format "corner_slack %-5s %-5s %.4f ns" $corner $check [expr {$slack * 1e9}]]
  }
}
