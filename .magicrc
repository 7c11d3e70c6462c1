# sky130A in Magic, on the kit's 0.005 um internal grid
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    quit -noprompt
}
tech load $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
scalegrid 1 2
units internal
snap internal
drc off
drc euclidean on
random seed 1
ext2spice scale off
