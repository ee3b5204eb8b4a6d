# Batch entry for `make layout`: draw rq_qvco, then report Magic's DRC count in full rules.
source layout/rq_qvco.tcl
finish
drc on
drc style drc(full)
select top cell
drc check
drc catchup
puts "rq_qvco: Magic DRC errors (full rules): [drc list count total]"
quit -noprompt
