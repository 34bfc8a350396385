Divider and tank supply for the operating point check
vdd vdd 0 1.8
vtank ct 0 1.8
rtop vdd mid 1k
rbottom mid 0 1k
rtank ct 0 2k
.control
set num_threads=1
op
set filetype=ascii
write op_divider.raw all
.endc
.end
