# ==============================================================================
# post_cts.tcl  Hold repair of the decoder inputs after the clock tree
# ==============================================================================
# repair_timing backs out every hold buffer while the worst setup slack of the
# block is below its margin, which the retiming outputs reach here on
# estimated parasitics. The hold misses are on d, whose setup paths are not
# the block's worst (doc/logic.md section 3), so this pass is allowed past
# that rule.

repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose
detailed_placement
check_placement -verbose
