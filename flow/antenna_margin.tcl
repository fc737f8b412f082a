# Run by the stock flow before global routing (PRE_GLOBAL_ROUTE_TCL). The antenna repair on the global
# routes mends nets near their limit too (LIRA_ANTENNA_MARGIN, percent of the ratio), and with diodes
# only, because a jumper helps only where the detailed router lays the wire as global routing did.
rename ::repair_antennas ::lira_stock_repair_antennas
proc ::repair_antennas { args } {
  return [::lira_stock_repair_antennas -diode_only -ratio_margin $::env(LIRA_ANTENNA_MARGIN) {*}$args]
}
