# An antenna fault found after detailed routing costs a second pin access and routing pass, so
# nets within 30% of the rule are given diodes or jumpers on the global routes already.
repair_antennas -iterations 5 -ratio_margin 30
check_placement -verbose
