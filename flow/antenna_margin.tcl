# Run by the stock flow before global routing (PRE_GLOBAL_ROUTE_TCL). Antenna repair on the global
# routes underestimates the metal that detailed routing lays, and every net it misses costs a second
# detailed routing after the post-route repair. The repair before detailed routing therefore works
# to a ratio margin (percent).
rename ::repair_antennas ::lira_stock_repair_antennas
proc ::repair_antennas { args } {
  return [::lira_stock_repair_antennas -ratio_margin $::env(LIRA_ANTENNA_MARGIN) {*}$args]
}
