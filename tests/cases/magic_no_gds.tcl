# test case (DR9): a valid script in the form of welts.magic.script() that saves the .mag and writes the raw LEF but no GDS; the runner must refuse it.
if {[catch {
drc off
cellname rename (UNNAMED) magic_no_gds
load magic_no_gds
box 0.000um 0.000um 0.480um 5.040um
property FIXED_BBOX [box values]
box 0.000um -0.240um 0.480um 0.240um
paint metal1
box 0.000um -0.240um 0.480um 0.240um
label VSS FreeSans 0.1um 0 0 0 c metal1
port make 1
port VSS class bidirectional
port VSS use ground
save magic_no_gds.mag
lef write magic_no_gds.raw.lef -nomaster
} msg]} {
    puts stderr "welts.magic: $msg"
    exit 1
}
quit -noprompt
