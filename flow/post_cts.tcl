# Timing repair after the clock tree

# Repair setup and hold with a bound
# The stock repair has no iteration limit, so a constraint that can't be met keeps it busy for a
# long time. The committed design needs about 140.
repair_timing -setup_margin $::env(SETUP_SLACK_MARGIN) -hold_margin $::env(HOLD_SLACK_MARGIN) \
  -repair_tns 100 -max_iterations 1000 -verbose

# Legalise the repaired cells
detailed_placement
check_placement -verbose
