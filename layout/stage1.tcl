# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/stage1.tcl
# draws the first stage's cells named in CELLS (default all three) into build/layout/CELL.gds

set layout_dir [file dirname [file normalize [info script]]]
set out_dir [file join [file dirname $layout_dir] build layout]
file mkdir $out_dir

set cells {ota1 switches1 caps1}
if {[info exists env(CELLS)] && $env(CELLS) ne ""} {
    set cells $env(CELLS)
}

drc off
snap internal
cd $out_dir

# a view saved by an earlier run would come back with its generated devices missing
foreach cell $cells {
    file delete -force $cell.mag
    source [file join $layout_dir $cell.tcl]
    load $cell -silent
    draw_$cell
    select top cell
    gds write $cell.gds
}
quit -noprompt
