# Batch entry for `make layout`: draw rq_qvco, then count Magic's DRC errors in full rules; any
# error fails the make.
source layout/rq_qvco.tcl
finish
drc on
drc style drc(full)
select top cell
drc check
drc catchup
set n [drc list count total]
puts "rq_qvco: Magic DRC errors (full rules): $n"
if {$n != 0} { exit 1 }
quit -noprompt
