# vt.drc -- threshold-implant rules the kit's sky130A_mr.drc does not check,
# on a layout of our cells among kit cells (periphery rules):
#   lvtn.9  LVTN keeps 0.38 um from HVTP and never overlaps it.  Magic checks
#           it only as a FET-to-FET distance (0.74 um between low-Vt and
#           high-Vt gates), which misses a kit cell's HVTP drawn out to its
#           edge.
#   hvtp.4  HVTP keeps 0.18 um from a pFET gate outside it (our pfet_01v8
#           under the HVTP strip on the cell's top edge; the kit's
#           sky130A.lydrc has the rule, sky130A_mr.drc does not), and no
#           pFET gate lies partly under HVTP.
#
#   klayout -b -r checks/vt.drc -rd input=X.gds -rd top_cell=X -rd report=X.lyrdb
#
# The report has one item per violation (0 items: clean).

source($input, $top_cell)
report("threshold implants: lvtn.9, hvtp.4", $report)
deep

lvtn = input(125, 44)
hvtp = input(78, 44)
diff = input(65, 20)
poly = input(66, 20)
psdm = input(94, 20)
lvtn.separation(hvtp, 0.38, euclidian).output("lvtn.9", "lvtn.9 : min. lvtn spacing to hvtp : 0.38um")
(lvtn & hvtp).output("lvtn.9_ovl", "lvtn.9 : lvtn overlaps hvtp")
pgate = diff & poly & psdm
hvtp.separation(pgate, 0.18, euclidian).output("hvtp.4", "hvtp.4 : min. hvtp spacing to pfet gate : 0.18um")
pgate.interacting(hvtp).not_inside(hvtp).output("hvtp.4_ovl", "hvtp.4 : pfet gate partly under hvtp")
