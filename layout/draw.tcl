# drawing helpers shared by the cell scripts; each sets via_pad before sourcing this

array set viametals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a kit device from its generator, its lower left corner at x y
proc device {type name x y args} {
    global top
    load $top
    box $x $y $x $y
    magic::gencell sg13g2::$type $name {*}$args
}

# a cut with its landing pads on both metals
proc via {type x y {pad ""}} {
    global viametals via_pad
    if {$pad eq ""} {set pad $via_pad}
    foreach metal $viametals($type) {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
