# Run by the stock flow before detailed routing (PRE_DETAIL_ROUTE_TCL). The stock script calls
# detailed_route once, and again after antenna repair has added diodes. Each call repeats the pin
# access that global routing already ran and stored in the database (3 CPU minutes here). The first
# call now reuses the stored access points; a later call, with new diode cells placed, computes them
# anew.
rename detailed_route stock_detailed_route
proc detailed_route { args } {
  if { ![info exists ::lira_pin_access_reused] } {
    set ::lira_pin_access_reused 1
    return [stock_detailed_route -no_pin_access {*}$args]
  }
  return [stock_detailed_route {*}$args]
}
