# The stock global route step runs the detailed router's pin access before routing, and the
# detailed router runs it again from scratch. The first pass (7 CPU minutes with the default
# three access points a pin) is skipped, and the global router takes pin positions from the pin
# shapes instead.
rename pin_access lumir_stock_pin_access
proc pin_access {args} {
  puts "pin access is left to the detailed router"
}
