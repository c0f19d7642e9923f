# Magic: write the LEF abstract of one cell from its GDS.
# Called as: magic -dnull -noconsole -rcfile RC lef.tcl with CELL, GDS and LEF in the environment.
gds readonly true
gds read $::env(GDS)
load $::env(CELL)
select top cell
lef write $::env(LEF)
quit -noprompt
