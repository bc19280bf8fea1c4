# test case (DR9): an unknown command outside any catch; Magic prints a Tcl error, skips the rest of the script (quit too) and exits 0 having written nothing.
drc off
cellname rename (UNNAMED) magic_garbled
load magic_garbled
welts_no_such_command
box 0.000um -0.240um 0.480um 0.240um
paint metal1
save magic_garbled.mag
gds write magic_garbled.gds
lef write magic_garbled.raw.lef -nomaster
quit -noprompt
