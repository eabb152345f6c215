# Hold repair after the clock tree

# Repair hold with setup violations allowed, because the resizer reads the
# borrowing MISS latch as a setup endpoint with zero slack and would leave
# MISS undelayed. The gated tree closes that latch about 0.4 ns after CLK
# falls at the slow corner, later than the row holds MISS.
repair_timing -hold -allow_setup_violations -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose
detailed_placement
