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
        set ly [expr {$height - $bottom - 20 * ([llength $curves] - $row)}]
        set lx [expr {$left + 16}]
        append mvg "line $lx $ly [expr {$lx + 30}] $ly\nstroke none\nfill black\ntext [expr {$lx + 38}] [expr {$ly + 5}] '[string map {' {}} $label]'\n"
        incr row
    }

    set mvgfile [file rootname $png].mvg
    set channel [open $mvgfile w]
    puts -nonewline $channel $mvg
    close $channel
    exec magick mvg:$mvgfile $png
    file delete $mvgfile
}
