# Worst setup and hold slack of the routed trim logic at each corner,
# on the flow's own extracted parasitics

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $min_max]]
    puts [format "slack %s %s %.4f" $check $corner $slack]
  }
}
