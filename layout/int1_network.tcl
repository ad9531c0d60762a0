# int1_network: the first integrator's network around OTA1 (switches, Cs1, Ci1, choppers, CMFB).
# Run from the project's root: make build/layout/int1_network.gds
#
# Floorplan (x to the right, y up):
#   - gate bus band at the bottom: one metal3 bus a net for every gate net and for the well taps, so
#     the clocks run only here, under the switches and far from the capacitor array;
#   - one row of switches above it, every device with its own guard ring, gate and ring tapped downwards
#     and source/drain tapped upwards on metal2;
#   - under the array: the top-plate switches and the input chopper (group L, under its left edge, so
#     tp, tn, sp and sn are short) and the reference switches' gating stages (group M);
#   - right of the array: the input sampling switches and the CMFB (group Q, buses low, CMFB
#     capacitors stacked above them) and the tall devices, reference switches and output chopper
#     (group R, buses above its 120 um pMOS);
#   - the capacitor array: Cs1 and Ci1 of both sides in one 8 x 5 common-centroid array with a ring
#     of dummy units.
# Each group's source/drain nets run on its own band of buses, one bus a net, in the order written
# below; every terminal drops straight onto its net's bus, so no wire is searched for.
# Layers: metal2 is the vertical tap layer, metal3 the horizontal bus layer and the MIM bottom plates
# (bottom-plate tracks too), metal4 the MIM top plates, the top-plate tracks and the vertical drops.

set CELL int1_network
drc off
units microns
load $CELL
box 0 0 0 0

# ---------------------------------------------------------------- drawing helpers
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# a centred rectangle
proc crect {layer x y w h} { rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] }
# via1 over a metal1 terminal; tall = 1 for a 0.26 x 0.32 pad (source/drain columns), 0 for 0.32 x 0.26
proc via1 {x y tall} {
    if {$tall} { set w 0.26; set h 0.32 } else { set w 0.32; set h 0.26 }
    crect metal1 $x $y $w $h
    crect metal2 $x $y $w $h
    crect via1 $x $y 0.26 0.26
}
# via2 onto a metal3 bus: 0.28 um cut region, metal2 extended along the tap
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

# ---------------------------------------------------------------- floorplan numbers
set GAP 1.5          ;# between guard rings / wells of neighbouring devices
set BUSW 0.5         ;# metal3 bus width; buses on a 1 um pitch
set TAPW 0.26        ;# metal2 tap width

# gate band: bottom to top; clocks lowest, far from the row
set gnets {CH CHB CHI CHIB P1A P1AB P2A P2AB P1 P1B P2 P2B D DB p1g p1gb p2gb DEN DENB DBEN DBENB VDD VSS}
set i 0
foreach n $gnets { dict set busy G $n [expr {1.0 + $i}]; incr i }
set YROW [expr {1.0 + [llength $gnets] + 1.0}]

# capacitor array geometry (unit m3 plate 17.46 x 16 um)
set PX 19.46         ;# 2 um between plates
set PY 24.0          ;# 8 um channel between rows for the plate tracks
set XA 9.0           ;# array's left edge (left trunks at XA-7 .. XA-2.5, clear of the plates' 1.2 um)
# group L: tallest device is a 10 um nMOS (12.2 um with its ring). The four sensitive buses are
# ordered t, s, s, t so that each side's neighbours mirror the other's.
set YL [expr {$YROW + 13.5}]
set lnets {tp sp sn tn VCMI GN GP}
set i 0
foreach n $lnets { dict set busy L $n [expr {$YL + $i}]; incr i }
# group M (the reference switches' gating stages, under the array's right part, beside group L):
# tallest device a 12 um pMOS; VSS last, nearest the dummy row that it ties
set YM [expr {$YROW + 16.0}]
set mnets {nd1 nd2 nd3 nd4 DENB DEN DBENB DBEN p1gb p1g p2gb p2g VDD VSS}
set i 0
foreach n $mnets { dict set busy M $n [expr {$YM + $i}]; incr i }
set YA [expr {max($YL + [llength $lnets], $YM + [llength $mnets]) + 1.5}]

proc ux {c} { global XA PX; return [expr {$XA + ($c + 1) * $PX + 8.73}] }
proc uy {r} { global YA PY; return [expr {$YA + ($r + 1) * $PY + 8.0}] }

# taps collected while placing, drawn when the buses are known: {region net x ypad}
set taps {}
proc tap {region net x ypad} { global taps; lappend taps [list $region $net $x $ypad] }

# ---------------------------------------------------------------- MOS devices
# One device per schematic device, nf = 1 as drawn there, so every finger width is the schematic's.
# mos TYPE W L LEFT GATE RIGHT: left column = drain, right = source (LVS swaps them freely).
set devn 0
proc mos {type w l left gate right} {
    global xcur YROW GAP devn SDREG
    incr devn
    set isp [string match *pfet* $type]
    set dl [expr {($l - 0.15) / 2.0}]
    set h [expr {$w / 2.0}]
    set ex [expr {($isp && $l > 0.2) ? 1.155 : 1.055}]
    set fx [expr {0.79 + $dl}]
    set fy [expr {$h + ($isp ? 0.83 : 0.785)}]
    set cx [expr {$xcur + $ex}]
    set cy [expr {$YROW + $h + 1.2}]
    box [g [expr {$cx - $fx}]]um [g [expr {$cy - $fy}]]um [g [expr {$cx - $fx}]]um [g [expr {$cy - $fy}]]um
    # lower gate contact only (the upper one's bare metal1 is under the 0.083 um2 minimum area);
    # metal1 along the ring's lower side for its tap
    magic::gencell sky130::sky130_fd_pr__$type M$devn w $w l $l nf 1 topc 0 viagb 100
    set xs [expr {0.22 + $dl}]
    # source/drain: via1 at the top of each column, metal2 up to the source/drain buses
    foreach side {-1 1} net [list $left $right] {
        set x [expr {$cx + $side * $xs}]
        via1 $x [expr {$cy + $h - 0.16}] 1
        tap $SDREG $net $x [expr {$cy + $h - 0.16}]
    }
    # gate: via1 on the lower poly contact, metal2 down to the gate band
    set gy [expr {$cy - $h - ($isp ? 0.32 : 0.295)}]
    via1 $cx $gy 0
    tap G $gate $cx $gy
    # guard ring (its lower side carries metal1): nMOS rings to VSS, pMOS rings (n-well) to VDD
    set ry [expr {$cy - $h - ($isp ? 0.83 : 0.785)}]
    via1 [expr {$cx - 0.5}] $ry 0
    tap G [expr {$isp ? "VDD" : "VSS"}] [expr {$cx - 0.5}] $ry
    set xcur [expr {$cx + $ex + $GAP}]
}
# transmission gate as in the tgate cell: nMOS 0.15 um, pMOS lvt 0.35 um
proc tgate {a b en enb wn wp} {
    mos nfet_01v8_lvt $wn 0.15 $a $en $b
    mos pfet_01v8_lvt $wp 0.35 $b $enb $a
}
# a net that is both a gate and a source/drain: one metal2 link from the gate band to the source/drain buses
proc link {net} {
    global xcur GAP links SDREG
    set x [expr {$xcur + 0.5}]
    lappend links [list $net $x $SDREG]
    set xcur [expr {$x + 0.5 + $GAP}]
}
set links {}

# ---------------------------------------------------------------- group L: top-plate switches, input chopper
# Under the array's left part, so tp, tn, sp and sn stay a few um long between array and switches.
set xcur [expr {$XA + 2.0}]
set SDREG L
# top-plate reset, early phase: a standard-Vt nMOS, which leaks far less than a low-Vt one while the
# top plate sits below ground at the start of the integration, and the low-Vt pMOS of a tgate
mos nfet_01v8 10 0.15 tp P1A VCMI
mos pfet_01v8_lvt 4 0.35 VCMI P1AB tp
mos nfet_01v8 10 0.15 tn P1A VCMI
mos pfet_01v8_lvt 4 0.35 VCMI P1AB tn
tgate tp sp P2A P2AB 10 4     ;# top plate onto the summing node
tgate tn sn P2A P2AB 10 4
tgate sp GN CHI CHIB 4 4      ;# input chopper: CHI high puts sp on the inverting input
tgate sn GP CHI CHIB 4 4
tgate sp GP CHIB CHI 4 4
tgate sn GN CHIB CHI 4 4

# ---------------------------------------------------------------- group M: gating stages of the reference switches
# (sizes of the reference_switches cell). Their buses pass under the array's bottom dummy row, which
# is at VSS and shields the array from these clock-rate nets.
set SDREG M
mos pfet_01v8 10 0.15 DENB P2 VDD
mos pfet_01v8 10 0.15 DENB D VDD
mos nfet_01v8 8 0.15 DENB P2 nd1
mos nfet_01v8 8 0.15 nd1 D VSS
mos pfet_01v8 4 0.15 DEN DENB VDD
mos nfet_01v8 2 0.15 DEN DENB VSS
mos pfet_01v8 10 0.15 DBENB P2 VDD
mos pfet_01v8 10 0.15 DBENB DB VDD
mos nfet_01v8 8 0.15 DBENB P2 nd2
mos nfet_01v8 8 0.15 nd2 DB VSS
mos pfet_01v8 4 0.15 DBEN DBENB VDD
mos nfet_01v8 2 0.15 DBEN DBENB VSS
mos pfet_01v8 10 0.15 p1gb P1 VDD
mos pfet_01v8 10 0.15 p1gb VDD VDD
mos nfet_01v8 8 0.15 p1gb P1 nd3
mos nfet_01v8 8 0.15 nd3 VDD VSS
mos pfet_01v8 12 0.15 p1g p1gb VDD
mos nfet_01v8 6 0.15 p1g p1gb VSS
mos pfet_01v8 10 0.15 p2gb P2 VDD
mos pfet_01v8 10 0.15 p2gb VDD VDD
mos nfet_01v8 8 0.15 p2gb P2 nd4
mos nfet_01v8 8 0.15 nd4 VDD VSS
mos pfet_01v8 12 0.15 p2g p2gb VDD
mos nfet_01v8 6 0.15 p2g p2gb VSS
foreach n {p1g p1gb p2gb DEN DENB DBEN DBENB VDD VSS} { link $n }

# ---------------------------------------------------------------- capacitor array
# Units: A = Ci1+ (sp / Y1P), B = Ci1- (sn / Y1N), S = Cs1+ (tp / bp), T = Cs1- (tn / bn).
# Each type is symmetric about both axes of the 8 x 5 array, so all four share the array's centre;
# Cs1 sits in the middle row, surrounded by Ci1 units on all sides, and + and - alternate everywhere.
set map {
    {A B B A A B B A}
    {B A A B B A A B}
    {S T T S S T T S}
    {B A A B B A A B}
    {A B B A A B B A}
}
set topnet {A sp B sn S tp T tn}
set botnet {A Y1P B Y1N S bp T bn}
# top-plate stub direction per row and type (the bottom-plate stub goes the other way): every
# channel then holds one metal4 track for the row below and one for the row above, and likewise on
# metal3, so no stub crosses a track of its own layer and no top track lies on a bottom track.
set topdir {
    {A N B S}
    {A S B N}
    {S N T S}
    {A S B N}
    {A N B S}
}
# track offsets inside the channel above a row: lo tracks serve the row below, hi the row above
set TLO4 1.5; set TLO3 3.1; set THI3 4.9; set THI4 6.5; set TRW 0.6
set STUBX -0.73       ;# stubs at the top plate's centre line, 1 um wide
set tracks {}         ;# {layer net y xstub}
set ncap 0
for {set r -1} {$r <= 5} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        set x [ux $c]; set y [uy $r]
        box [g [expr {$x - 8.73}]]um [g [expr {$y - 8.0}]]um [g [expr {$x - 8.73}]]um [g [expr {$y - 8.0}]]um
        incr ncap
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$ncap w 15.6 l 15.6
        if {$r < 0 || $r > 4 || $c < 0 || $c > 7} {
            # dummy: top plate shorted to the bottom plate's metal4 strip, and the ring tied to VSS:
            # never floating, and on the substrate ground rather than VCMI, so that the ring's plate
            # capacitance and whatever couples into it stay off the top plates' reset level
            rect metal4 [expr {$x + 6.8}] [expr {$y - 7.0}] [expr {$x + 8.3}] [expr {$y + 7.0}]
            continue
        }
        set t [lindex $map [expr {4 - $r}] $c]
        set dir [dict get [lindex $topdir $r] $t]
        set sx1 [expr {$x + $STUBX - 0.5}]; set sx2 [expr {$x + $STUBX + 0.5}]
        if {$dir eq "N"} {
            # top stub north to the lo metal4 track above; bottom stub south to the hi metal3 track below
            set yt [expr {$y + 8.0 + $TLO4}]
            rect metal4 $sx1 [expr {$y + 7.0}] $sx2 [expr {$yt + $TRW/2}]
            lappend tracks [list metal4 [dict get $topnet $t] $yt $x]
            set yb [expr {$y - 16.0 + $THI3}]
            rect metal3 $sx1 [expr {$y - 7.9}] $sx2 [expr {$yb - $TRW/2}]
            lappend tracks [list metal3 [dict get $botnet $t] $yb $x]
        } else {
            set yt [expr {$y - 16.0 + $THI4}]
            rect metal4 $sx1 [expr {$y - 7.0}] $sx2 [expr {$yt - $TRW/2}]
            lappend tracks [list metal4 [dict get $topnet $t] $yt $x]
            set yb [expr {$y + 8.0 + $TLO3}]
            rect metal3 $sx1 [expr {$y + 7.9}] $sx2 [expr {$yb + $TRW/2}]
            lappend tracks [list metal3 [dict get $botnet $t] $yb $x]
        }
    }
}
# dummy ring links: metal3 along the bottom and top rows and the left column, metal4 (the dummies'
# bottom-plate strips) along the right column, where the metal3 tracks leave the array
for {set c -1} {$c < 8} {incr c} {
    foreach r {-1 5} {
        rect metal3 [expr {[ux $c] + 8.0}] [expr {[uy $r] - 0.5}] [expr {[ux [expr {$c+1}]] - 8.0}] [expr {[uy $r] + 0.5}]
    }
}
for {set r -1} {$r < 5} {incr r} {
    rect metal3 [expr {[ux -1] - 7.0}] [uy $r] [expr {[ux -1] - 6.0}] [uy [expr {$r + 1}]]
    rect metal4 [expr {[ux 8] + 8.23}] [uy $r] [expr {[ux 8] + 8.71}] [uy [expr {$r + 1}]]
}
set XARR2 [expr {[ux 8] + 8.73}]

# tracks: one line per (layer, net, y) from the stubs to the trunks
# left trunks (metal3) for the top plates, outermost first = lowest bus of group L (a staircase, no crossing)
set ltrunk {tp [expr {$XA - 7.0}] sp [expr {$XA - 5.5}] sn [expr {$XA - 4.0}] tn [expr {$XA - 2.5}]}
set ltrunk [subst $ltrunk]
# right trunks (metal4) for the bottom plates
set rtrunk [subst {Y1P [expr {$XARR2 + 2.5}] Y1N [expr {$XARR2 + 4.0}] bp [expr {$XARR2 + 5.5}] bn [expr {$XARR2 + 7.0}]}]
set tk [dict create]
foreach t $tracks {
    lassign $t layer net y x
    set k [list $layer $net $y]
    if {[dict exists $tk $k]} {
        lassign [dict get $tk $k] a b
        dict set tk $k [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set tk $k [list $x $x] }
}
set trunkspan [dict create]
proc span {net y} {
    global trunkspan
    if {[dict exists $trunkspan $net]} {
        lassign [dict get $trunkspan $net] a b
        dict set trunkspan $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    } else { dict set trunkspan $net [list $y $y] }
}
dict for {k v} $tk {
    lassign $k layer net y
    lassign $v xmin xmax
    if {$layer eq "metal4"} {
        set xt [dict get $ltrunk $net]
        rect metal4 [expr {$xt - 0.4}] [expr {$y - $TRW/2}] [expr {$xmax + $STUBX + 0.5}] [expr {$y + $TRW/2}]
        via3 $xt $y
    } else {
        set xt [dict get $rtrunk $net]
        rect metal3 [expr {$xmin + $STUBX - 0.5}] [expr {$y - $TRW/2}] [expr {$xt + 0.4}] [expr {$y + $TRW/2}]
        via3 $xt $y
    }
    span $net $y
}
# left trunks come down on metal3 straight into their group-L buses
foreach {net xt} $ltrunk {
    lassign [dict get $trunkspan $net] a b
    set yb [dict get $busy L $net]
    rect metal3 [expr {$xt - 0.4}] [expr {$yb - $BUSW/2}] [expr {$xt + 0.4}] [expr {$b + 0.3}]
    tap L $net $xt {}
}

# ---------------------------------------------------------------- groups Q and R, right of the array
# Q: the short devices (input sampling switches, CMFB switches and capacitors) with their buses just
# above them; R: the tall ones (reference devices, output chopper) with their buses above 120 um.
# bp and bn reach both bands through their trunks, OP and ON through one metal2 link each.
set xcur [expr {$XARR2 + 10.0}]
set SDREG Q
# input sampling switches
tgate VINP bp p1g p1gb 8 16
tgate VINN bn p1g p1gb 8 16
# CMFB switches (sizes of the cmfb cell)
mos nfet_01v8_lvt 1 0.15 rpa P1 VCM
mos pfet_01v8_lvt 2 0.35 VCM P1B rpa
mos nfet_01v8_lvt 1 0.15 rpb P1 VBCM
mos pfet_01v8_lvt 2 0.35 VBCM P1B rpb
mos nfet_01v8_lvt 1 0.15 rpa P2 OP
mos pfet_01v8_lvt 2 0.35 OP P2B rpa
mos nfet_01v8_lvt 1 0.15 rpb P2 VCMC
mos pfet_01v8_lvt 2 0.35 VCMC P2B rpb
mos nfet_01v8_lvt 1 0.15 rna P1 VCM
mos pfet_01v8_lvt 2 0.35 VCM P1B rna
mos nfet_01v8_lvt 1 0.15 rnb P1 VBCM
mos pfet_01v8_lvt 2 0.35 VBCM P1B rnb
mos nfet_01v8_lvt 1 0.15 rna P2 ON
mos pfet_01v8_lvt 2 0.35 ON P2B rna
mos nfet_01v8_lvt 1 0.15 rnb P2 VCMC
mos pfet_01v8_lvt 2 0.35 VCMC P2B rnb
# group Q's buses: above the 16 um pMOS, below the array's first channel band
set qnets {VINP VINN bp bn VCM VBCM rpa rpb rna rnb VCMC OP ON}
set i 0
set YQ [expr {$YROW + 16 + 2.4 + 1.5}]
foreach n $qnets { dict set busy Q $n [expr {$YQ + $i}]; incr i }
# bp and bn run from here left to their trunks: the band must stay below the first channel band
if {$YQ + [llength $qnets] > [uy -1] + 7.4} { error "group Q's buses reach the array's first channel band" }
# CMFB capacitors (top plate first), stacked in one column above group Q's buses, where the row
# is empty: top plates leave on metal4 to the left, bottom plates on metal3 to the right (the side
# of the kit cell's bottom-plate metal4 strip), each onto its own metal2 drop to the buses
set H 7.93                          ;# half width of the widest plate (14 um cap)
set xc [expr {$xcur + $H + 5.2}]
set ycur [expr {$YQ + [llength $qnets] + 2.0}]
set k 0
foreach {w top bot} {14 OP VCMC 14 ON VCMC 7 rpa rpb 7 rna rnb} {
    set cy [expr {$ycur + $w/2.0 + 0.2}]
    incr ncap
    box [g [expr {$xc - $w/2.0 - 0.93}]]um [g [expr {$cy - $w/2.0 - 0.2}]]um [g [expr {$xc - $w/2.0 - 0.93}]]um [g [expr {$cy - $w/2.0 - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$ncap w $w l $w
    set cx $xc                      ;# the kit cell's origin is its metal3 plate's centre
    set xl [expr {$xc - $H - 1.8 - 0.8 * $k}]
    set xr [expr {$xc + $H + 1.8 + 0.8 * $k}]
    rect metal4 [expr {$xl - 0.3}] [expr {$cy - 0.3}] [expr {$cx - $w/2.0}] [expr {$cy + 0.3}]
    via3 $xl $cy
    rect metal3 [expr {$xl - 0.25}] [expr {$cy - 0.95}] [expr {$xl + 0.25}] [expr {$cy + 0.2}]
    via2 $xl [expr {$cy - 0.7}]
    tap Q $top $xl [expr {$cy - 0.7}]
    rect metal3 [expr {$cx + $w/2.0}] [expr {$cy - 0.3}] [expr {$xr + 0.25}] [expr {$cy + 0.3}]
    via2 $xr $cy
    tap Q $bot $xr $cy
    set ycur [expr {$cy + $w/2.0 + 0.2 + 3.0}]
    incr k
}
set xcur [expr {$xc + $H + 5.2 + $GAP}]
# OP and ON from group Q's band up to group R's
set xlinks {}
foreach n {OP ON} {
    lappend xlinks [list $n [expr {$xcur + 0.5}]]
    set xcur [expr {$xcur + 1.0 + $GAP}]
}
set SDREG R
# the four reference devices of the reference_switches cell
mos pfet_01v8_lvt 64 0.35 bp DENB VREFP
mos nfet_01v8_lvt 16 0.15 VREFN DEN bn
mos nfet_01v8_lvt 16 0.15 VREFN DBEN bp
mos pfet_01v8_lvt 64 0.35 bn DBENB VREFP
# output chopper: CH high puts OP on Y1P
tgate OP Y1P CH CHB 80 120
tgate ON Y1N CH CHB 80 120
tgate OP Y1N CHB CH 80 120
tgate ON Y1P CHB CH 80 120

# group R source/drain buses: above the tallest device (the 120 um pMOS), skipping the array's
# channel bands so that no bus meets a metal3 track
set rnets {VREFP VREFN bp bn OP ON Y1P Y1N}
set y [expr {$YROW + 120 + 2.4 + 1.5}]
proc inband {y} {
    for {set r -2} {$r <= 5} {incr r} {
        set b0 [expr {[uy $r] + 8.0 - 0.6}]; set b1 [expr {[uy $r] + 16.0 + 0.6}]
        if {$y > $b0 && $y < $b1} { return 1 }
    }
    return 0
}
foreach n $rnets {
    while {[inband $y]} { set y [expr {$y + 1.0}] }
    dict set busy R $n $y
    set y [expr {$y + 1.0}]
}

# links: gate band to source/drain buses, and group Q to group R
foreach l $links {
    lassign $l net x reg
    lappend taps [list G $net $x {}] [list $reg $net $x {}]
    rect metal2 [expr {$x - $TAPW/2}] [dict get $busy G $net] [expr {$x + $TAPW/2}] [dict get $busy $reg $net]
    via2 $x [dict get $busy G $net]
    via2 $x [dict get $busy $reg $net]
}
foreach l $xlinks {
    lassign $l net x
    lappend taps [list Q $net $x {}] [list R $net $x {}]
    rect metal2 [expr {$x - $TAPW/2}] [dict get $busy Q $net] [expr {$x + $TAPW/2}] [dict get $busy R $net]
    via2 $x [dict get $busy Q $net]
    via2 $x [dict get $busy R $net]
}
# right trunks: metal4 from the tracks down to their buses in groups R and Q
foreach {net xt} $rtrunk {
    lassign [dict get $trunkspan $net] a b
    foreach reg {Q R} {
        if {![dict exists $busy $reg $net]} continue
        set yb [dict get $busy $reg $net]
        set a [expr {min($a, $yb)}]; set b [expr {max($b, $yb)}]
        via3 $xt $yb
        lappend taps [list $reg $net $xt {}]
    }
    rect metal4 [expr {$xt - 0.4}] [expr {$a - 0.3}] [expr {$xt + 0.4}] [expr {$b + 0.3}]
}
# dummy ring to VSS: metal4 from the bottom dummy row's metal3 link, in the gap after column 4,
# down to group M's VSS bus
set xd [expr {[ux 4] + 9.73}]
set yv [dict get $busy M VSS]
rect metal4 [expr {$xd - 0.4}] [expr {$yv - 0.3}] [expr {$xd + 0.4}] [expr {[uy -1] + 0.3}]
via3 $xd $yv
via3 $xd [uy -1]
lappend taps [list M VSS $xd {}]

# ---------------------------------------------------------------- taps and buses
set ext [dict create]
foreach t $taps {
    lassign $t reg net x yp
    set yb [dict get $busy $reg $net]
    if {$yp ne ""} {
        rect metal2 [expr {$x - $TAPW/2}] $yp [expr {$x + $TAPW/2}] $yb
        via2 $x $yb
    }
    set k [list $reg $net]
    if {[dict exists $ext $k]} {
        lassign [dict get $ext $k] a b
        dict set ext $k [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set ext $k [list $x $x] }
}
dict for {k v} $ext {
    lassign $k reg net
    lassign $v a b
    set yb [dict get $busy $reg $net]
    rect metal3 [expr {$a - 0.4}] [expr {$yb - $BUSW/2}] [expr {$b + 0.4}] [expr {$yb + $BUSW/2}]
}

# ---------------------------------------------------------------- ports, labelled on their buses
set ports {VDD VSS VINP VINN VREFP VREFN VCMI VCM VBCM P1 P1B P2 P2B P1A P1AB P2A P2AB CH CHB CHI CHIB D DB
    Y1P Y1N GP GN OP ON VCMC}
set idx 0
foreach p $ports {
    foreach reg {G L M Q R} {
        if {[dict exists $ext [list $reg $p]]} {
            lassign [dict get $ext [list $reg $p]] a b
            set yb [dict get $busy $reg $p]
            box [g [expr {$a - 0.3}]]um [g [expr {$yb - 0.2}]]um [g [expr {$a - 0.1}]]um [g [expr {$yb + 0.2}]]um
            label $p center metal3
            incr idx
            port make $idx
            break
        }
    }
}

select top cell
puts "int1_network bbox [box values]"
gds write build/layout/$CELL.gds
quit -noprompt
