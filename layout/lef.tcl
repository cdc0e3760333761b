# KEVCO block LEF view

# Read the block's GDS, make each labelled shape a pin, and cover the rest as obstruction
gds read $env(GDS)
load $env(CELL)
select top cell
port makeall
lef write $env(CELL).lef -hide
quit -noprompt
