# lvtn.drc -- lvtn.9 on a layout, a rule the kit's sky130A_mr.drc does not
# check: LVTN keeps 0.38 um from HVTP and never overlaps it (periphery rules,
# lvtn.9: "Min spacing, no overlap, between lvtn and hvtp").  Magic checks
# it only as a FET-to-FET distance (0.74 um between low-Vt and high-Vt
# gates), which misses a kit cell's HVTP drawn out to its edge.
#
#   klayout -b -r checks/lvtn.drc -rd input=X.gds -rd top_cell=X -rd report=X.lyrdb
#
# The report has one item per violation (0 items: clean).

source($input, $top_cell)
report("lvtn.9: LVTN to HVTP", $report)
deep

lvtn = input(125, 44)
hvtp = input(78, 44)
lvtn.separation(hvtp, 0.38, euclidian).output("lvtn.9", "lvtn.9 : min. lvtn spacing to hvtp : 0.38um")
(lvtn & hvtp).output("lvtn.9_ovl", "lvtn.9 : lvtn overlaps hvtp")
