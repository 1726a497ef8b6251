# Small PNG plots for the datasheet, drawn as ImageMagick vector graphics (MVG)
package provide reelf::plot 1.0

namespace eval plot {
    variable width 720
    variable height 420
    variable left 70
    variable right 20
    variable top 40
    variable bottom 55
}

proc plot::x {f fmin fmax} {
    variable width
    variable left
    variable right
    expr {$left + ($width - $left - $right) * log10($f / $fmin) / log10($fmax / $fmin)}
}

proc plot::y {g gmin gmax} {
    variable height
    variable top
    variable bottom
    expr {$top + ($height - $top - $bottom) * ($gmax - $g) / ($gmax - $gmin)}
}

# curves: list of {label colour freqs gains_db}
proc plot::magnitude {png title curves {fmin 10e3} {fmax 10e6} {gmin -60.0} {gmax 5.0}} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    set mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0 0 $width $height\n"
    append mvg "font DejaVu-Sans\nfont-size 13\n"

    # grid: decades and 10 dB lines
    append mvg "stroke #d0d0d0\nstroke-width 1\nfill none\n"
    for {set decade $fmin} {$decade <= $fmax * 1.0001} {set decade [expr {$decade * 10}]} {
        for {set k 1} {$k < 10} {incr k} {
            set f [expr {$decade * $k}]
            if {$f > $fmax * 1.0001} break
            set xf [x $f $fmin $fmax]
            append mvg [format "line %.1f %d %.1f %d\n" $xf $top $xf [expr {$height - $bottom}]]
        }
    }
    for {set g [expr {int(ceil($gmin / 10.0)) * 10}]} {$g <= $gmax} {incr g 10} {
        set yg [y $g $gmin $gmax]
        append mvg [format "line %d %.1f %d %.1f\n" $left $yg [expr {$width - $right}] $yg]
    }
    append mvg "stroke black\nrectangle $left $top [expr {$width - $right}] [expr {$height - $bottom}]\n"

    # axis labels
    append mvg "stroke none\nfill black\n"
    foreach {f text} {10e3 10k 100e3 100k 1e6 1M 10e6 10M} {
        if {$f < $fmin || $f > $fmax} continue
        append mvg [format "text %.1f %d '%s'\n" [expr {[x $f $fmin $fmax] - 10}] [expr {$height - $bottom + 18}] $text]
    }
    for {set g [expr {int(ceil($gmin / 10.0)) * 10}]} {$g <= $gmax} {incr g 10} {
        append mvg [format "text %d %.1f '%d'\n" [expr {$left - 32}] [expr {[y $g $gmin $gmax] + 5}] $g]
    }
    append mvg [format "text %d %d 'frequency (Hz)'\n" [expr {$width / 2 - 40}] [expr {$height - 12}]]
    append mvg "text 8 [expr {$top - 14}] 'gain (dB)'\n"
    append mvg "font-size 15\ntext [expr {$left + 80}] 24 '[string map {' {}} $title]'\nfont-size 13\n"

    # curves and legend
    set row 0
    foreach curve $curves {
        lassign $curve label colour freqs gains
        set points {}
        foreach f $freqs g $gains {
            if {$f < $fmin || $f > $fmax} continue
            set g [expr {max($gmin, min($gmax, $g))}]
            lappend points [format "%.1f,%.1f" [x $f $fmin $fmax] [y $g $gmin $gmax]]
        }
        if {[llength $points] < 2} { error "curve $label has fewer than two points in the plot" }
        append mvg "stroke $colour\nstroke-width 2\nfill none\npolyline [join $points { }]\n"
        append mvg [legend $label [expr {$left + 16}] [expr {$height - $bottom - 20 * ([llength $curves] - $row)}]]
        incr row
    }

    render $mvg $png
}

# curves: list of {label colour xs ys ?dash?}; x on a log or linear axis, y scaled to the data
proc plot::lines {png title curves xaxis xlabel ylabel} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    set xs {}
    set ys {}
    foreach curve $curves {
        lappend xs {*}[lindex $curve 2]
        lappend ys {*}[lindex $curve 3]
    }
    if {[llength $xs] < 2} { error "nothing to plot" }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set ymin [tcl::mathfunc::min {*}$ys]
    set ymax [tcl::mathfunc::max {*}$ys]
    set ystep [nice_step [expr {$ymax - $ymin}]]
    set ymin [expr {floor($ymin / $ystep) * $ystep}]
    set ymax [expr {ceil($ymax / $ystep) * $ystep}]
    if {$ymax == $ymin} { set ymax [expr {$ymin + $ystep}] }
    set inner [expr {$width - $left - $right}]
    if {$xaxis eq "log"} {
        set xpos [list apply {{x xmin xmax inner left} {expr {$left + $inner * log10($x / $xmin) / log10($xmax / $xmin)}}}]
    } else {
        set xpos [list apply {{x xmin xmax inner left} {expr {$left + $inner * ($x - $xmin) / double($xmax - $xmin)}}}]
    }

    set mvg "viewbox 0 0 $width $height\nfill white\nrectangle 0 0 $width $height\n"
    append mvg "font DejaVu-Sans\nfont-size 13\nstroke #d0d0d0\nstroke-width 1\nfill none\n"
    set ticks {}
    if {$xaxis eq "log"} {
        for {set decade [expr {10 ** floor(log10($xmin))}]} {$decade <= $xmax} {set decade [expr {$decade * 10}]} {
            for {set k 1} {$k < 10} {incr k} {
                set x [expr {$decade * $k}]
                if {$x < $xmin || $x > $xmax} continue
                append mvg [format "line %.1f %d %.1f %d\n" [{*}$xpos $x $xmin $xmax $inner $left] $top [{*}$xpos $x $xmin $xmax $inner $left] [expr {$height - $bottom}]]
                if {$k == 1} { lappend ticks $x [si $x] }
            }
        }
    } else {
        set xstep [nice_step [expr {$xmax - $xmin}]]
        for {set x [expr {ceil($xmin / $xstep) * $xstep}]} {$x <= $xmax} {set x [expr {$x + $xstep}]} {
            append mvg [format "line %.1f %d %.1f %d\n" [{*}$xpos $x $xmin $xmax $inner $left] $top [{*}$xpos $x $xmin $xmax $inner $left] [expr {$height - $bottom}]]
            lappend ticks $x [format %g $x]
        }
    }
    for {set y $ymin} {$y <= $ymax + 1e-9 * $ystep} {set y [expr {$y + $ystep}]} {
        set yy [y $y $ymin $ymax]
        append mvg [format "line %d %.1f %d %.1f\n" $left $yy [expr {$width - $right}] $yy]
    }
    append mvg "stroke black\nrectangle $left $top [expr {$width - $right}] [expr {$height - $bottom}]\n"
    append mvg "stroke none\nfill black\n"
    foreach {x text} $ticks {
        append mvg [format "text %.1f %d '%s'\n" [expr {[{*}$xpos $x $xmin $xmax $inner $left] - 10}] [expr {$height - $bottom + 18}] $text]
    }
    for {set y $ymin} {$y <= $ymax + 1e-9 * $ystep} {set y [expr {$y + $ystep}]} {
        append mvg [format "text %d %.1f '%g'\n" [expr {$left - 45}] [expr {[y $y $ymin $ymax] + 5}] [expr {round($y / $ystep) * $ystep}]]
    }
    append mvg [format "text %d %d '%s'\n" [expr {$width / 2 - 40}] [expr {$height - 12}] $xlabel]
    append mvg "text 8 [expr {$top - 14}] '[string map {' {}} $ylabel]'\n"
    append mvg "font-size 15\ntext [expr {$left + 120}] 24 '[string map {' {}} $title]'\nfont-size 13\n"

    set row 0
    foreach curve $curves {
        lassign $curve label colour cx cy dash
        set points {}
        foreach x $cx yv $cy {
            lappend points [format "%.1f,%.1f" [{*}$xpos $x $xmin $xmax $inner $left] [y $yv $ymin $ymax]]
        }
        set pattern [expr {$dash eq "dash" ? "stroke-dasharray 8,5\n" : "stroke-dasharray none\n"}]
        append mvg "stroke $colour\nstroke-width 2\nfill none\n${pattern}polyline [join $points { }]\n"
        append mvg [legend $label [expr {$left + 16}] [expr {$top + 16 + 18 * $row}]]
        incr row
    }
    render $mvg $png
}

# 1, 2 or 5 times a power of ten, for about five divisions of span
proc plot::nice_step {span} {
    if {$span <= 0} { return 1.0 }
    set raw [expr {$span / 5.0}]
    set power [expr {10 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw} { return [expr {$factor * $power}] }
    }
}

proc plot::si {x} {
    foreach {scale suffix} {1e9 G 1e6 M 1e3 k} {
        if {$x >= $scale} { return "[format %g [expr {$x / $scale}]]$suffix" }
    }
    return [format %g $x]
}

# A legend entry: a short line in the curve's stroke, then its label
proc plot::legend {label x y} {
    return "line $x $y [expr {$x + 30}] $y\nstroke none\nfill black\ntext [expr {$x + 38}] [expr {$y + 5}] '[string map {' {}} $label]'\n"
}

proc plot::render {mvg png} {
    set mvgfile [file rootname $png].mvg
    set channel [open $mvgfile w]
    puts -nonewline $channel $mvg
    close $channel
    exec magick mvg:$mvgfile $png
    file delete $mvgfile
}
