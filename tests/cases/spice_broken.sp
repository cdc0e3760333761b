* A deck that names a cell that does not exist

vsupply vdd 0 {vdd}
xcell out vdd 0 kevco_no_such_cell

.control
set num_threads=1
op
.endc
