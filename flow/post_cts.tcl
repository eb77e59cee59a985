# Timing repair after the clock tree

# Repair setup and hold with a bound
# The stock repair has no iteration limit, and a constraint that can't be met keeps it busy for
# hours. A clean run needs well under a hundred iterations.
repair_timing -setup_margin $::env(SETUP_SLACK_MARGIN) -hold_margin $::env(HOLD_SLACK_MARGIN) \
  -repair_tns 100 -max_iterations 1000 -verbose

# Legalise the repaired cells
detailed_placement
check_placement -verbose
