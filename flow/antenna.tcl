# Repaired again with a 30% margin on the ratio, because detailed routing can lengthen a net
# past the rule that global routing met.
repair_antennas -ratio_margin 30 -iterations 5
check_placement -verbose
