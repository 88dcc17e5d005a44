# GRID AND BOXES
# Both cells draw on the kit's 5 nm grid, in um.
proc snap_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc area {x1 y1 x2 y2} {
    set left [snap_grid [expr {min($x1, $x2)}]]
    set right [snap_grid [expr {max($x1, $x2)}]]
    set bottom [snap_grid [expr {min($y1, $y2)}]]
    set top [snap_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}
