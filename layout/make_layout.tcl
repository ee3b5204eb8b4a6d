# Batch entry for `make drawing`: draw rq_qvco, print its size, its kit cells and Magic's DRC
# count in full rules on lines of their own; any DRC error fails the make.
source layout/rq_qvco.tcl
finish
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "rq_qvco: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
puts "rq_qvco: kit cells placed: $PLACED(nfet) nFET and $PLACED(pfet) pFET devices, $PLACED(cap) MIM units, $PLACED(res) resistors"
drc on
drc style drc(full)
select top cell
drc check
drc catchup
set n [drc list count total]
puts "rq_qvco: Magic DRC errors (full rules): $n"
if {$n != 0} { exit 1 }
quit -noprompt
