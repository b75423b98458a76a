# Writes the GDS of the cell named in $CELL, from its folder and its leaves'.
foreach folder [glob -type d [file join [file dirname [pwd]] *]] {
    addpath $folder
}
load $env(CELL)
gds write $env(CELL).gds
quit -noprompt
