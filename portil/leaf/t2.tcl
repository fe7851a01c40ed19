load portil_pdummy
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC count: [drc count total]"
puts [drc listall why]
quit -noprompt
