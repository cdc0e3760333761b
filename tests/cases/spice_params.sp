* Parameters of a run against the deck's own

.param level=0.25 width=2
vlevel level_node 0 {level}
vwidth width_node 0 width
vsupply supply_node 0 {vdd}
rlevel level_node 0 1k
rwidth width_node 0 1k
rsupply supply_node 0 1k

.control
set num_threads=1
op
print v(level_node) v(width_node) v(supply_node)
let level_volts = v(level_node)
print level_volts
.endc
