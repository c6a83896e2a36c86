# Draws the fingers and the N1 and P1 arrays, saves them as .mag and writes their GDS
# Run from the project's root: AVD_COUNTS names the counts file, AVD_MAG and AVD_GDS the output folders.

source layout/avd_arrays.tcl

# Magic stays at its prompt after an uncaught error, so every failure exits here
if {[catch {
    set counts [counts::read $env(AVD_COUNTS)]
    set width [dict get $counts finger_width_um]
    set output $env(AVD_MAG)
    set gds_output $env(AVD_GDS)
    file mkdir $output $gds_output
    addpath $output

    foreach kind {n p} {
        load avd_${kind}finger
        finger::draw $kind $width
        save $output/avd_${kind}finger
    }
    foreach {kind cell} {n avd_n1 p avd_p1} {
        load $cell
        arrays::build $kind [dict get $counts ${kind}1_fingers] $width
        # written before the save, which renames the cell after its path
        gds write $gds_output/$cell.gds
        save $output/$cell
    }
} problem]} {
    puts stderr "layout/make_arrays.tcl: $problem"
    exit 1
}
quit -noprompt
