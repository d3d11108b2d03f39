# Mysdra drawn core
# Draws mult, iamp and cmfb from the kit's device generators and writes
# build/layout/NAME.gds for each. Run it with make layout, which names the
# blocks to draw in the environment variable BLOCKS.

set blocks [expr {[info exists ::env(BLOCKS)] ? $::env(BLOCKS) : "mult iamp cmfb"}]
set output [file normalize build/layout]
file mkdir $output

# device from the kit generator
# Places one generated device with its lower left corner near x y (um) and
# returns the instance name. Parameters follow the generator's names.
proc device {name type x y args} {
    select top cell
    box ${x}um ${y}um ${x}um ${y}um
    return [magic::gencell sky130::sky130_fd_pr__$type $name {*}$args]
}

# wire rectangle
proc wire {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# labelled port on metal
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

# start a block
proc begin {cell} {
    load $cell -force
    select top cell
}

# save and write a block
proc finish {cell} {
    global output
    select top cell
    set here [pwd]
    cd $output
    save $cell
    gds write $cell
    cd $here
    puts "layout: wrote $output/$cell.gds"
}

# block drafts, one file a block while they are drawn
foreach block $blocks {
    puts "layout: drawing $block"
    source [file join [file dirname [info script]] draft_$block.tcl]
    draw_$block
    finish $block
}
quit -noprompt
