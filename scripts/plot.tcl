# Line plots for the documents, drawn by ImageMagick's convert from its own drawing commands

namespace eval plot {
    variable colours {#1f4e9c #c0392b #2e8b57 #8e44ad #d35400 #555555}
}

# Tick values at 1, 2 or 5 times a power of ten over a span
proc plot::ticks {low high} {
    if {$high <= $low} { set high [expr {$low + 1.0}] }
    set raw [expr {($high - $low) / 6.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} break
    }
    set result {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $step} {set value [expr {$value + $step}]} {
        lappend result [expr {abs($value) < 1e-9 * $step ? 0.0 : $value}]
    }
    return $result
}

# Text as a quoted string of the drawing commands
proc plot::quote {text} {
    return "\"[string map {\" ' \\ /} $text]\""
}

# One plot of several series, each {label {x y x y ...}}, written as a PNG
proc plot::lines {png title xlabel ylabel series} {
    variable colours
    set width 760; set height 460
    set left 95; set right 25; set top 40; set bottom 60
    set xs {}; set ys {}
    foreach item $series {
        foreach {x y} [lindex $item 1] { lappend xs $x; lappend ys $y }
    }
    if {![llength $xs]} { error "plot: $png has no points" }
    set xlow [expr {double([tcl::mathfunc::min {*}$xs])}]; set xhigh [expr {double([tcl::mathfunc::max {*}$xs])}]
    set ylow [expr {double([tcl::mathfunc::min {*}$ys])}]; set yhigh [expr {double([tcl::mathfunc::max {*}$ys])}]
    if {$xhigh == $xlow} { set xhigh [expr {$xlow + 1.0}] }
    if {$yhigh == $ylow} { set yhigh [expr {$ylow + 1.0}] }
    set margin [expr {($yhigh - $ylow) * 0.05}]
    set ylow [expr {$ylow - $margin}]; set yhigh [expr {$yhigh + $margin}]
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    set px [list apply [list x [list expr "$left + (\$x - $xlow) / ($xhigh - $xlow) * $plot_w"]]]
    set py [list apply [list y [list expr "$top + ($yhigh - \$y) / ($yhigh - $ylow) * $plot_h"]]]

    set draw [list "font 'DejaVu-Sans'" "font-size 13" "stroke-width 1"]
    # grid and tick labels
    foreach x [plot::ticks $xlow $xhigh] {
        set p [format %.1f [{*}$px $x]]
        lappend draw "stroke '#dddddd'" "fill none" "line $p,$top $p,[expr {$top + $plot_h}]" \
            "stroke none" "fill black" "text-anchor middle" "text $p,[expr {$top + $plot_h + 18}] [plot::quote [format %g $x]]"
    }
    foreach y [plot::ticks $ylow $yhigh] {
        set p [format %.1f [{*}$py $y]]
        lappend draw "stroke '#dddddd'" "fill none" "line $left,$p [expr {$left + $plot_w}],$p" \
            "stroke none" "fill black" "text-anchor end" "text [expr {$left - 6}],[expr {$p + 4}] [plot::quote [format %g $y]]"
    }
    lappend draw "stroke black" "fill none" "rectangle $left,$top [expr {$left + $plot_w}],[expr {$top + $plot_h}]" \
        "stroke none" "fill black" "text-anchor middle" "font-size 15" "text [expr {$width / 2}],24 [plot::quote $title]" "font-size 13" \
        "text [expr {$left + $plot_w / 2}],[expr {$height - 15}] [plot::quote $xlabel]" \
        "push graphic-context" "translate 20,[expr {$top + $plot_h / 2}]" "rotate -90" "text 0,0 [plot::quote $ylabel]" "pop graphic-context"
    set index 0
    foreach item $series {
        lassign $item label points
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set path {}
        foreach {x y} $points { lappend path "[format %.1f [{*}$px $x]],[format %.1f [{*}$py $y]]" }
        lappend draw "stroke '$colour'" "stroke-width 2" "fill none"
        if {[llength $path] > 1} { lappend draw "polyline [join $path { }]" }
        set ly [expr {$top + 18 + 18 * $index}]
        lappend draw "line [expr {$left + 12}],[expr {$ly - 4}] [expr {$left + 36}],[expr {$ly - 4}]" \
            "stroke none" "fill black" "text-anchor start" "text [expr {$left + 42}],$ly [plot::quote $label]" "stroke-width 1"
        incr index
    }
    exec convert -size ${width}x$height xc:white -draw [join $draw \n] PNG24:$png
    return $png
}
