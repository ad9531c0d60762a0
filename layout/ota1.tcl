# OTA1 layout: the chopped current-mirror OTA of the first integrator, placed with the kit's device
# generators and wired with plain paint. Run from the project root (make build/layout/ota1.gds).
#
# Floorplan, bottom to top; side a (da, pa, pcn, OUTN) on the left, side b (db, pb, pcp, OUTP) on the
# right, the tail and input pair on the centre line:
#   VCMC bus
#   nMOS mirror row a: M3 diode, M5, M9 interdigitated in two-finger units, M9S halves at both ends
#   nMOS mirror row b: M4, M6, M10 in the same pattern, M10S halves at both ends
#   nMOS cascodes:     M12 | M11
#   input pair:        M1, M2 common-centroid (ABBA BAAB), own n-well tied to VDD (bulk on VDD)
#   pMOS cascodes:     M16 | M15
#   pMOS mirrors:      M7 with M14 (gate pa) | MT tail | M8 with M13 (gate pb), interdigitated
# Inside a row, each net of a device runs on one horizontal metal2 track across the fingers, with a
# via1 on each finger contact of that net; gates are taken up from the generator's gate contacts to
# a metal2 track above (and for INN below) the fingers. Each net that joins rows has one vertical
# metal3 trunk at its own x, with a via2 wherever it crosses a metal2 track of its own net.
# Substrate taps are VSS only; every n-well is tied to VDD, the input pair's too.
# Coordinates are in um; Magic works in its internal grid of 5 nm.

drc off
units internal
snap internal
cellname rename (UNNAMED) ota1

proc i {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# metal2 tracks drawn so far, as {net y x1 x2}, for the trunks to land on
set tracks {}
proc track {net x1 y x2} {
    rect metal2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    lappend ::tracks [list $net $y $x1 $x2]
}

# via1 of 0.26 um on a metal1 patch 0.32 um tall: the generator's stripes (0.23 um) and gate pads
# (0.23 um) are narrower than the via and its 0.03 um one-direction overlap
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A row of fingers from the kit's generator, centred at (cx, cy), no guard ring (the rows share taps).
#   diffnets: net of each of the nf+1 source/drain stripes, left to right
#   gtop, gbot: net taken from each finger's upper or lower gate contact; "-" leaves it unused;
#               "=NET" ties a dummy's gate down to the device's top track NET (its rail)
#   tracks: {net y-offset} of the metal2 tracks across the fingers
# Generator geometry (sky130A Magic generator, guard 0): finger pitch L + 0.29 um, stripes of metal1
# 0.23 um wide over the full finger width, gate contact pads 0.16 um (nMOS) or 0.205 um (pMOS) beyond
# the diffusion.
proc mos {name type W L nf cx cy diffnets gtop gbot trk} {
    box values [i $cx] [i $cy] [i $cx] [i $cy]
    magic::gencell sky130::$type $name w $W l $L nf $nf guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {($x2 - $x1) % 2 || ($y2 - $y1) % 2} { error "$name: odd bounding box" }
    move to [expr {[i $cx] - ($x2 - $x1) / 2}] [expr {[i $cy] - ($y2 - $y1) / 2}]
    select clear
    set p [expr {$L + 0.29}]
    set ::dev($name) [list $cx $cy $p $nf $W]
    set padoff [expr {[string match *nfet* $type] ? 0.16 : 0.205}]
    set xa [expr {$cx - $nf / 2.0 * $p}]
    set xb [expr {$cx + $nf / 2.0 * $p}]
    foreach {net dy} $trk {
        set yoff($net) $dy
        track $net [expr {$xa - 0.2}] [expr {$cy + $dy}] [expr {$xb + 0.2}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $diffnets $k]
        via1 [expr {$xa + $k * $p}] [expr {$cy + $yoff($net)}]
    }
    foreach side {1 -1} glist [list $gtop $gbot] {
        if {$glist eq ""} { set glist [rep $nf -] }
        set pad [expr {$cy + $side * ($W / 2.0 + $padoff)}]
        set yg [expr {$pad + $side * 0.16}]
        # one metal2 piece a run of fingers of one net; unused pads ("-") do not break a run
        set runs {}
        set cur ""
        for {set f 0} {$f < $nf} {incr f} {
            set g [lindex $glist $f]
            set xg [expr {$xa + ($f + 0.5) * $p}]
            # every pad gets a patch: the pads of 0.3 and 0.35 um gates alone are under met1.6's area
            rect metal1 [expr {$xg - 0.13}] [expr {min($pad, $pad + $side * 0.32)}] \
                [expr {$xg + 0.13}] [expr {max($pad, $pad + $side * 0.32)}]
            if {$g eq "-"} continue
            via1 $xg $yg
            if {[string index $g 0] eq "="} {
                # dummy: its own short piece, down to the rail track
                set rail [string range $g 1 end]
                rect metal2 [expr {$xg - 0.2}] [expr {$yg - 0.14}] [expr {$xg + 0.2}] [expr {$yg + 0.14}]
                rect metal2 [expr {$xg - 0.14}] [expr {$cy + $yoff($rail)}] [expr {$xg + 0.14}] $yg
                set cur ""
            } elseif {$g eq $cur} {
                lset runs end 2 $xg
            } else {
                lappend runs [list $g $xg $xg]
                set cur $g
            }
        }
        foreach r $runs {
            lassign $r g g1 g2
            track $g [expr {$g1 - 0.2}] $yg [expr {$g2 + 0.2}]
        }
        set ::gatey($name,$side) $yg
    }
}

# x of finger f's gate in device name
proc gx {name f} {
    lassign $::dev($name) cx cy p nf
    return [expr {$cx - $nf / 2.0 * $p + ($f + 0.5) * $p}]
}

# A tap strip: p+ substrate tap (kind p) or n+ well tap (kind n), with li, metal1 and a metal2 track
proc tap {kind net x1 x2 y} {
    if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    rect $d $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $c [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.15}] [expr {$y - 0.145}] [expr {$x2 - 0.15}] [expr {$y + 0.145}]
    rect via1 [expr {$x1 + 0.25}] [expr {$y - 0.13}] [expr {$x2 - 0.25}] [expr {$y + 0.13}]
    track $net $x1 $y $x2
}

# two-finger units (source, drain, source) in a row with a dummy finger at each end:
# returns the stripe nets, given the drain net of each unit and the rail
proc unit_stripes {rail drains} {
    set s [list $rail $rail]
    foreach d $drains { lappend s $d $rail }
    lappend s $rail
    return $s
}
proc unit_gates {dummy gates} {
    set g [list $dummy]
    foreach u $gates { lappend g $u $u }
    lappend g $dummy
    return $g
}
proc rep {n x} { return [lrepeat $n $x] }

# ---------------------------------------------------------------------------------------------
# Rows. Finger widths as in the schematic: nMOS 2 um, pMOS 5 um, tail 4 um (the models bin by it).
# Tap strips sit 0.85 um (nMOS) or 0.9 um (pMOS) beyond the diffusion, which clears the gate tracks,
# so the nMOS rows repeat every 3.7 um and the pMOS rows every 6.8 um; the input pair's well is
# 1.5 um from the VDD well (1.27 um rule). A diffusion is 0.29 um wider than its fingers' pitches.

set nW 2.0
set pW 5.0

# nMOS mirror rows (low Vt, as the schematic): 16 two-finger units of M3 (a), M5 (b), M9 (c) with one centroid:
# c a b c b a c a b c a b c b a c; the CMFB slice's two units at the ends, dummies beyond them.
set pat {c a b c b a c a b c a b c b a c}
foreach row {a b} cy {2.45 6.15} {
    if {$row eq "a"} {
        set m(a) da; set m(b) pa; set m(c) ncp; set g da
    } else {
        set m(a) db; set m(b) pb; set m(c) ncn; set g db
    }
    set drains [list $m(c)]
    foreach u $pat { lappend drains $m($u) }
    lappend drains $m(c)
    set gates [concat VCMC [rep 16 $g] VCMC]
    mos nm$row sky130_fd_pr__nfet_01v8_lvt $nW 0.5 38 0 $cy \
        [unit_stripes VSS $drains] [unit_gates =VSS $gates] {} \
        [list VSS 0.63 $m(a) 0.21 $m(b) -0.21 $m(c) -0.63]
}
tap p VSS -15.5 15.5 0.6
tap p VSS -15.5 15.5 4.3
tap p VSS -15.5 15.5 8.0
tap p VSS -15.5 15.5 11.7
# the slices' gates at both ends of both rows meet on a bus under the rows
track VCMC -13.73 0.0 13.73

# a cascode pair: OUTN's device left, OUTP's right, 2 um apart, fingers alternating between the
# mirror node and the output, one gate track joining the two; toff places the drain tracks
proc cascode_pair {type W L nf cy gate lname lmid rname rmid toff} {
    global gatey
    set cx [expr {1.0 + ($nf * 0.79 + 0.29) / 2}]
    set sl {}; set sr {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend sl [expr {$k % 2 ? "OUTN" : $lmid}]
        lappend sr [expr {$k % 2 ? "OUTP" : $rmid}]
    }
    mos $lname $type $W $L $nf -$cx $cy $sl [rep $nf $gate] {} [list $lmid $toff OUTN -$toff]
    mos $rname $type $W $L $nf $cx $cy $sr [rep $nf $gate] {} [list $rmid $toff OUTP -$toff]
    track $gate [gx $lname [expr {$nf - 1}]] $gatey($lname,1) [gx $rname 0]
}

# nMOS cascodes, gate VBNC: M12 (OUTN) left, M11 (OUTP) right
cascode_pair sky130_fd_pr__nfet_01v8 $nW 0.5 16 9.85 VBNC M12 ncn M11 ncp 0.4

# input pair, common centroid: units A (M1, INP, da) and B (M2, INN, db) as A B B A B A A B,
# INP taken from the top gate contacts and INN from the bottom ones; dummies on 'tail'
set icy 16.0
set drains {}; set gt {}; set gb {}
foreach u {A B B A B A A B} {
    lappend drains [expr {$u eq "A" ? "da" : "db"}]
    lappend gt [expr {$u eq "A" ? "INP" : "-"}]
    lappend gb [expr {$u eq "B" ? "INN" : "-"}]
}
mos inpair sky130_fd_pr__pfet_01v8_lvt $pW 0.35 18 0 $icy \
    [unit_stripes tail $drains] [unit_gates =tail $gt] [unit_gates - $gb] \
    {tail 1.8 da 0.6 db -0.6}
tap n VDD -6.2 6.2 12.6
tap n VDD -6.2 6.2 19.4
rect nwell -6.6 12.2 6.6 19.8

# pMOS cascodes, gate VBPC, 26 fingers each: M16 (OUTN) left, M15 (OUTP) right; the tail trunk
# passes between them
cascode_pair sky130_fd_pr__pfet_01v8 $pW 0.5 26 25.1 VBPC M16 pcn M15 pcp 1.0

# pMOS mirrors: 13 two-finger units, diode d (5) and mirror m (8) symmetric about the centre:
# m d m m d m d m d m m d m; dummies at the ends on VDD. The tail source MT (gate VBP) sits
# between the two mirrors, on the centre line.
set ppat {m d m m d m d m d m m d m}
set pmy 31.9
set pmx [expr {(10 * 0.79 + 0.29) / 2 + 1.0 + (28 * 0.59 + 0.29) / 2}]
foreach row {a b} cx [list -$pmx $pmx] {
    if {$row eq "a"} { set m(d) pa; set m(m) pcn } else { set m(d) pb; set m(m) pcp }
    set drains {}
    foreach u $ppat { lappend drains $m($u) }
    mos pm$row sky130_fd_pr__pfet_01v8 $pW 0.3 28 $cx $pmy \
        [unit_stripes VDD $drains] [unit_gates =VDD [rep 13 $m(d)]] {} \
        [list VDD 1.8 $m(d) 0.4 $m(m) -1.0]
}
set smt {}
for {set k 0} {$k <= 10} {incr k} { lappend smt [expr {$k % 2 ? "tail" : "VDD"}] }
mos MT sky130_fd_pr__pfet_01v8 4.0 0.5 10 0 $pmy $smt [rep 10 VBP] {} {VDD 1.2 tail -1.2}
tap n VDD -22.2 22.2 21.7
tap n VDD -22.2 22.2 28.5
tap n VDD -22.2 22.2 35.3
rect nwell -22.6 21.3 22.6 35.7

# ---------------------------------------------------------------------------------------------
# Trunks: one metal3 line a net, via2 where it crosses a metal2 track of its own net.
# Side a nets left of centre, side b nets mirrored right; 1 um apart (0.34 um lines, 0.3 um rule).
# VDD has a pair over the tail source and a pair over the mirrors.
set vcmcx [expr {(2 - 19) * 0.79}]
set trunks [list \
    VSS -12.0 VSS 12.0 VDD -3.5 VDD 3.5 VDD -10.5 VDD 10.5 tail 0.0 da -2.0 db 2.0 \
    pa -6.5 pcn -7.5 OUTN -8.5 ncn -9.5 \
    pb 6.5 pcp 7.5 OUTP 8.5 ncp 9.5 \
    VCMC $vcmcx VCMC [expr {-$vcmcx}]]
foreach {net x} $trunks {
    set ys {}
    foreach t $tracks {
        lassign $t n y x1 x2
        if {$n eq $net && $x - 0.2 >= $x1 && $x + 0.2 <= $x2} {
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            lappend ys $y
        }
    }
    if {[llength $ys] < 2} { error "trunk $net at $x meets [llength $ys] track(s)" }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.2}]
    set trunky($net,$x) [lindex $ys end]
}

# ---------------------------------------------------------------------------------------------
# Ports, on metal in this cell
proc pin {name layer x y} {
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name center $layer
    port make
}
pin VDD metal3 3.5 $trunky(VDD,3.5)
pin VSS metal3 12.0 $trunky(VSS,12.0)
pin INP metal2 [gx inpair 1] $gatey(inpair,1)
pin INN metal2 [gx inpair 3] $gatey(inpair,-1)
pin OUTP metal3 8.5 $trunky(OUTP,8.5)
pin OUTN metal3 -8.5 $trunky(OUTN,-8.5)
pin VCMC metal2 0.0 0.0
pin VBP metal2 [gx MT 5] $gatey(MT,1)
pin VBPC metal2 [gx M15 8] $gatey(M15,1)
pin VBNC metal2 [gx M11 8] $gatey(M11,1)

# Magic's full rules here too, for the log; the sign-off runs them again with the KLayout deck
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "ota1 Magic DRC (full): [drc listall count total] errors"
gds write build/layout/ota1.gds
quit -noprompt
