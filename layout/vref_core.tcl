# ---------------------------------------------------------------------
# vref_core.tcl    Magic layout of the reference core
# ---------------------------------------------------------------------

set build build/layout
file mkdir $build
drc off
snap internal

# ---------------------------------------------------------------------
# Drawing helpers (all coordinates in um)
# ---------------------------------------------------------------------

proc at {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wire of a given width along x or y, ends squared off by half the width
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# contact or via centred on a point, drawn by the kit's own procedures
proc via {kind x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set h [expr {$size / 2.0}]
    at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::${kind}_draw
}

proc pin {name layer x y} {
    at [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# one device cell from the kit's generator, centred on its gate
proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

proc place {name x y {orient 0}} {
    at $x $y $x $y
    getcell $name $orient child 0 0
}

proc finish {cell} {
    global build
    load $cell -silent
    select top cell
    puts "$cell: [box values]"
    gds write $build/$cell.gds
}

# =====================================================================
# vref_ctat
# =====================================================================
# Diode-connected device in its own substrate tap ring. The generator
# puts the drain on the left, the source on the right and the gate
# contact above.

device vref_dev_ctat sky130_fd_pr__nfet_01v8 {w 0.8 l 2.2 topc 1 botc 0 viagate 50}

load vref_ctat -silent
place vref_dev_ctat 0 0

# diode
rect m1 -1.36 0.245 -1.13 0.635
rect m1 -1.36 0.405 -0.57 0.635

# ring tap to vss
via mcon 0 -1.03
rect m1 -0.3 -1.145 0.3 -0.915

pin vref_raw m1 -1.245 0
pin vptat    m1  1.245 0
pin vss      m1  0 -1.03

finish vref_ctat

quit -noprompt
