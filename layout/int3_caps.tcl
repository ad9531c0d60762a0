# int3_caps: stage 2's capacitor array in common centroid, with Cr3a beside it

set CELL int3_caps
drc off
units microns
load $CELL
box 0 0 0 0

# drawing helpers
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc crect {layer x y w h} { rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] }
proc via2 {x y} {
    crect metal2 $x $y 0.28 0.38
    crect metal3 $x $y 0.36 0.36
    crect via2 $x $y 0.28 0.28
}
proc via3 {x y} {
    crect metal3 $x $y 0.44 0.44
    crect metal4 $x $y 0.44 0.44
    crect via3 $x $y 0.32 0.32
}
# kit MIM with its metal3 plate's lower left corner at x, y
set ncap 0
proc mim {x y w} {
    global ncap
    incr ncap
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$ncap w $w l $w
}
set npin 0
proc pin {name layer x y} {
    global npin
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name center $layer
    incr npin
    port make $npin
}

# array geometry: unit plate 17.46 x 16 um, 2 um between columns, 8 um channels between rows
set PX 19.46
set PY 24.0
set XA 16.78         ;# left edge of the dummy column
set YA 0.0
proc ux {c} { global XA PX; return [expr {$XA + ($c + 1) * $PX + 8.73}] }
proc uy {r} { global YA PY; return [expr {$YA + ($r + 1) * $PY + 8.0}] }
set XB [expr {[ux 4] + 8.73}]

# Units: A = Ci3+ (GN / OP), B = Ci3- (GP / ON), S = Cs3+ (TP / SBP), T = Cs3- (TN / SBN),
# R = Cr3b+ (TP / RBP), Q = Cr3b- (TN / RBN). Ci3 of each side and the +/- pairs of Cs3 and Cr3b have
# their centroid at the array's centre, and each row's left half mirrors into its right half with + and
# - swapped, so the + nets leave on the left and the - nets on the right along the same tracks.
set map {
    {A B A B}
    {R S T Q}
    {B A B A}
}
set topnet {A GN B GP S TP T TN R TP Q TN}
set botnet {A OP B ON S SBP T SBN R RBP Q RBN}
# per row (bottom row first) and type: top-plate stub direction and track offset, then the bottom
# plate's, each offset from the channel's lower edge; metal3 stays 1.2 um or more from the plates (capm.11)
set stubs {
    {A {N 1.5 S 4.9} B {S 6.5 N 3.1}}
    {S {S 6.5 N 3.1} T {S 6.5 N 3.1} R {S 6.5 N 1.5} Q {S 6.5 N 1.5}}
    {A {N 1.5 S 4.9} B {S 6.5 N 3.1}}
}
set TRW 0.6

# units and plate stubs; dummies have their top plate shorted to the bottom plate
set tracks [dict create]
proc track {layer net y x} {
    global tracks
    set k [list $layer $net $y]
    if {[dict exists $tracks $k]} {
        lassign [dict get $tracks $k] a b
        dict set tracks $k [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set tracks $k [list $x $x] }
}
for {set r -1} {$r <= 3} {incr r} {
    for {set c -1} {$c <= 4} {incr c} {
        set x [ux $c]; set y [uy $r]
        mim [expr {$x - 8.73}] [expr {$y - 8.0}] 15.6
        if {$r < 0 || $r > 2 || $c < 0 || $c > 3} {
            rect metal4 [expr {$x + 6.8}] [expr {$y - 7.0}] [expr {$x + 8.3}] [expr {$y + 7.0}]
            continue
        }
        set t [lindex $map [expr {2 - $r}] $c]
        lassign [dict get [lindex $stubs $r] $t] tdir toff bdir boff
        set sx [expr {$x - 0.73}]
        foreach layer {metal4 metal3} dir [list $tdir $bdir] off [list $toff $boff] \
            net [list [dict get $topnet $t] [dict get $botnet $t]] edge {7.0 7.9} {
            if {$dir eq "N"} {
                set yt [expr {$y + 8.0 + $off}]
                rect $layer [expr {$sx - 0.5}] [expr {$y + $edge}] [expr {$sx + 0.5}] [expr {$yt + $TRW/2}]
            } else {
                set yt [expr {$y - $PY + 8.0 + $off}]
                rect $layer [expr {$sx - 0.5}] [expr {$y - $edge}] [expr {$sx + 0.5}] [expr {$yt - $TRW/2}]
            }
            track $layer $net $yt $sx
        }
    }
}

# dummy ring to VSS: metal3 along the top and bottom rows, metal2 down the side columns, where the
# tracks leave the array on both metal3 and metal4
for {set c -1} {$c < 4} {incr c} {
    foreach r {-1 3} {
        rect metal3 [expr {[ux $c] + 8.0}] [expr {[uy $r] - 0.5}] [expr {[ux [expr {$c + 1}]] - 8.0}] [expr {[uy $r] + 0.5}]
    }
}
foreach c {-1 4} {
    set xs [expr {[ux $c] + 7.9}]
    rect metal2 [expr {$xs - 0.25}] [uy -1] [expr {$xs + 0.25}] [uy 3]
    for {set r -1} {$r <= 3} {incr r} { via2 $xs [uy $r] }
}

# Cr3a beside the array, one a side, top plate under its side's top-plate track
set YT [expr {[uy 0] + 8.0 + 6.5}]
set CRW 5.42
set LXP [expr {$XA - 8.0 - 7.28}]
set LXN [expr {$XB + 8.0}]
set LY [expr {$YT - 1.5 - 5.82}]
mim $LXP $LY $CRW
mim $LXN $LY $CRW
foreach lx [list $LXP $LXN] net {TP TN} {
    set xs [expr {$lx + 2.91}]
    rect metal4 [expr {$xs - 0.5}] [expr {$LY + 5.0}] [expr {$xs + 0.5}] [expr {$YT + $TRW/2}]
    track metal4 $net $YT $xs
}
set XL [expr {$LXP - 1.5}]
set XR [expr {$LXN + 7.28 + 1.5}]

# tracks out to their trunks or to the cell's edge: + nets left, - nets right
set side {GN L OP L TP L SBP L RBP L GP R ON R TN R SBN R RBN R}
set trunkx [dict create GN [expr {$XA - 2.5}] OP [expr {$XA - 5.5}] GP [expr {$XB + 2.5}] ON [expr {$XB + 5.5}]]
set span [dict create]
dict for {k v} $tracks {
    lassign $k layer net y
    lassign $v xmin xmax
    set s [dict get $side $net]
    if {[dict exists $trunkx $net]} {
        # metal3 drops straight to its metal2 trunk; metal4 first steps down to metal3 1 um inboard
        set xt [dict get $trunkx $net]
        set dx [expr {$s eq "L" ? 1.0 : -1.0}]
        if {$layer eq "metal4"} {
            via3 [expr {$xt + $dx}] $y
            rect metal3 [expr {$xt - 0.3 * $dx}] [expr {$y - $TRW/2}] [expr {$xt + $dx}] [expr {$y + $TRW/2}]
            set xend [expr {$xt + $dx}]
        } else { set xend $xt }
        via2 $xt $y
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
        } else { dict set span $net [list $y $y] }
    } elseif {$net eq "TP" || $net eq "TN"} {
        set xend [expr {$s eq "L" ? $xmin - 0.2 : $xmax + 0.2}]
    } else {
        set xend [expr {$s eq "L" ? $XL : $XR}]
    }
    if {$s eq "L"} {
        rect $layer [expr {$xend - 0.3}] [expr {$y - $TRW/2}] [expr {$xmax + 0.5}] [expr {$y + $TRW/2}]
    } else {
        rect $layer [expr {$xmin - 0.5}] [expr {$y - $TRW/2}] [expr {$xend + 0.3}] [expr {$y + $TRW/2}]
    }
}
dict for {net v} $span {
    lassign $v a b
    set xt [dict get $trunkx $net]
    rect metal2 [expr {$xt - 0.3}] [expr {$a - 0.3}] [expr {$xt + 0.3}] [expr {$b + 0.3}]
}

# Cr3a bottom plates out to the edges
set YC [expr {$LY + 2.91}]
rect metal3 $XL [expr {$YC - 0.3}] [expr {$LXP + 0.1}] [expr {$YC + 0.3}]
rect metal3 [expr {$LXN + 7.18}] [expr {$YC - 0.3}] $XR [expr {$YC + 0.3}]

# ports
pin TP metal4 [expr {$LXP + 2.91}] $YT
pin TN metal4 [expr {$LXN + 2.91}] $YT
foreach net {SBP SBN RBP RBN} {
    dict for {k v} $tracks {
        lassign $k layer n y
        if {$n eq $net} { set yp $y }
    }
    pin $net metal3 [expr {[dict get $side $net] eq "L" ? $XL : $XR}] $yp
}
pin RAP metal3 $XL $YC
pin RAN metal3 $XR $YC
foreach net {GN GP OP ON} {
    lassign [dict get $span $net] a b
    pin $net metal2 [dict get $trunkx $net] [expr {($a + $b) / 2.0}]
}
pin VSS metal3 [expr {[ux 1] + 9.73}] [uy -1]

select top cell
puts "int3_caps bbox [box values]"
gds write build/layout/$CELL.gds
quit -noprompt
