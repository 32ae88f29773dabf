# Detailed routing's first pass, without a second pin access search (PRE_DETAIL_ROUTE_TCL)
#
# Global routing saved every pin's access points in the database, so the first
# pass takes them from there. Diodes that antenna repair inserts after it have
# none yet, so each later pass searches again, as the stock flow does.

rename detailed_route stock_detailed_route

proc detailed_route {args} {
  rename detailed_route {}
  rename stock_detailed_route detailed_route
  detailed_route -no_pin_access {*}$args
}
