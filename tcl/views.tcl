# views.tcl -- LEF and extracted netlists of a built cell.
