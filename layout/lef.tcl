# LEF abstract of the drawn macro, run by make lef
gds read $::env(GDS)
load $::env(CELL)
select top cell

# Make a port of every label in the top cell, so that each pin is written with its metal.
port makeall
lef write $::env(LEF) -hide
quit -noprompt
