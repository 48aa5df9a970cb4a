# buffer.tcl: the buffer's drawn core (cell `buffer`), SKY130, all devices g5v0d10v5 from the kit's own
# generators (sky130::sky130_fd_pr__nfet_g5v0d10v5_draw, ..._pfet_..., sky130_fd_pr__cap_mim_m3_1), wires
# painted here (no router). Run from build/layout by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/buffer.tcl
# Writes buffer.mag (and a .mag for each generated device) and buffer.gds in the current folder.
# Coordinates in um, on the 5 nm grid; x to the right, y up; a device is placed by its gate centre.

#==== shapes ======================================================================================

proc sn {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return "[format %.3f [sn $v]]um" }

# rect: paint one rectangle of a layer
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# hw, vw: a horizontal or vertical wire by its centre line
proc hw {layer y x1 x2 {w 0.32}} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vw {layer x y1 y2 {w 0.32}} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# vias centred on a point, with the landing pads their rules ask for
proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# tap strips: diffusion, contacts, li, mcon and metal 1 along a centre line; kind p (substrate or
# p-well tap) or n (n-well tap)
proc tapbar {kind y x1 x2} {
    if {$kind eq "p"} { set d mvpsd; set c mvpsc } else { set d mvnsd; set c mvnsc }
    rect $d [expr {$x1-0.145}] [expr {$y-0.145}] [expr {$x2+0.145}] [expr {$y+0.145}]
    rect $c [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
    rect li [expr {$x1-0.085}] [expr {$y-0.085}] [expr {$x2+0.085}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
    rect m1 [expr {$x1-0.145}] [expr {$y-0.145}] [expr {$x2+0.145}] [expr {$y+0.145}]
}
proc tapcol {kind x y1 y2} {
    if {$kind eq "p"} { set d mvpsd; set c mvpsc } else { set d mvnsd; set c mvnsc }
    rect $d [expr {$x-0.145}] [expr {$y1-0.145}] [expr {$x+0.145}] [expr {$y2+0.145}]
    rect $c [expr {$x-0.085}] [expr {$y1+0.3}] [expr {$x+0.085}] [expr {$y2-0.3}]
    rect li [expr {$x-0.085}] [expr {$y1-0.085}] [expr {$x+0.085}] [expr {$y2+0.085}]
    rect mcon [expr {$x-0.085}] [expr {$y1+0.3}] [expr {$x+0.085}] [expr {$y2-0.3}]
    rect m1 [expr {$x-0.145}] [expr {$y1-0.145}] [expr {$x+0.145}] [expr {$y2+0.145}]
}
# ring: a guard ring on contact centres x1..x2, y1..y2; an n ring brings its n-well (0.33 um past the tap)
proc ring {kind x1 y1 x2 y2} {
    tapbar $kind $y1 $x1 $x2
    tapbar $kind $y2 $x1 $x2
    tapcol $kind $x1 $y1 $y2
    tapcol $kind $x2 $y1 $y2
    if {$kind eq "n"} { rect nwell [expr {$x1-0.475}] [expr {$y1-0.475}] [expr {$x2+0.475}] [expr {$y2+0.475}] }
}

#==== devices =====================================================================================

# devcell: the kit generator's device (type n or p, finger width w, length l, nf fingers, gate
# contacts on top only), drawn once into its own cell; remembers the gate's centre in that cell
array set DEVY {}
proc devcell {type w l nf} {
    global DEVY TOP
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    if {![info exists DEVY($name)]} {
        load $name -force
        set p [sky130::sky130_fd_pr__${type}fet_g5v0d10v5_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p guard 0
        dict set p botc 0
        sky130::sky130_fd_pr__${type}fet_g5v0d10v5_draw $p
        select top cell
        select area mv${type}fet
        set bb [select bbox]
        set DEVY($name) [expr {([lindex $bb 1] + [lindex $bb 3]) * 0.0025}]
        select clear
        save $name
        load $TOP
    }
    return $name
}

# fet: place a device with its gate centred on (x, y) and record its terminals:
#   T(name,d) x of the drain stripes (even), T(name,s) the source stripes (odd), T(name,y1/y2) the
#   stripes' ends, T(name,gy) the gate bar's centre, T(name,gx1/gx2) its ends, T(name,x1/x2) the diffusion's
array set T {}
proc fet {name type w l nf x y} {
    global T DEVY
    set c [devcell $type $w $l $nf]
    set y0 [expr {$y - $DEVY($c)}]
    box values [um $x] [um $y0] [um $x] [um $y0]
    getcell $c child 0 0
    set pitch [expr {$l + 0.29}]
    set T($name,d) {}
    set T($name,s) {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [sn [expr {$x + ($k - $nf/2.0) * $pitch}]]
        if {$k % 2 == 0} { lappend T($name,d) $xs } else { lappend T($name,s) $xs }
    }
    set gtp [expr {$type eq "p" ? 0.32 : 0.275}]
    set T($name,type) $type
    set T($name,y1) [expr {$y - $w/2.0}]
    set T($name,y2) [expr {$y + $w/2.0}]
    set T($name,gy) [expr {$y + $w/2.0 + $gtp}]
    set T($name,gx1) [expr {$x - ($nf - 1) * $pitch / 2.0 - $l/2.0 + 0.02}]
    set T($name,gx2) [expr {$x + ($nf - 1) * $pitch / 2.0 + $l/2.0 - 0.02}]
    set T($name,x1) [expr {$x - $nf * $pitch / 2.0 - 0.145}]
    set T($name,x2) [expr {$x + $nf * $pitch / 2.0 + 0.145}]
    # one metal-1 bar over all the fingers' gate contacts
    hw m1 $T($name,gy) $T($name,gx1) $T($name,gx2) 0.23
}

# row: place devices left to right from x0, all of one type, gates centred on y; each entry is
# {name w l nf} or {gap g}; neighbours 0.4 um apart. Returns the x where the row ends.
proc row {type x0 y entries} {
    global T
    set x $x0
    foreach e $entries {
        if {[lindex $e 0] eq "gap"} { set x [expr {$x + [lindex $e 1]}]; continue }
        lassign $e name w l nf
        set half [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
        fet $name $type $w $l $nf [sn [expr {$x + $half}]] $y
        set x [expr {$x + 2*$half + 0.4}]
    }
    return [expr {$x - 0.4}]
}

#==== connections =================================================================================

# sd: a via on every stripe of terminal t (d or s) of devices at height y; returns the stripes' x
proc sd {names t y} {
    global T
    set xs {}
    foreach n $names {
        foreach x $T($n,$t) {
            if {$y < $T($n,y1) + 0.16} { vw m1 $x $y $T($n,y1) 0.23 }
            if {$y > $T($n,y2) - 0.16} { vw m1 $x $T($n,y2) $y 0.23 }
            via1 $x $y
            lappend xs $x
        }
    }
    return [lsort -real $xs]
}
# track: an m2 track at y with a via on every stripe of the terminals listed as pairs {name t ...}
# (t: d or s), reaching any further x in `also` (a metal-3 run, a neighbour's track)
proc track {y pairs {also {}}} {
    set xs $also
    foreach {n t} $pairs { set xs [concat $xs [sd $n $t $y]] }
    set xs [lsort -real $xs]
    hw m2 $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
}
# tie: stripes of terminal t run down (or up) in metal 1 to a tap strip or ring at ytap
proc tie {names t ytap} {
    global T
    foreach n $names {
        foreach x $T($n,$t) {
            if {$ytap < $T($n,y1)} { vw m1 $x $ytap $T($n,y1) 0.23 } else { vw m1 $x $T($n,y2) $ytap 0.23 }
        }
    }
}
# gate: a metal-1 stub up from the gate bar of each device to height yt, a via there; returns the x
proc gate {names yt {where c}} {
    global T
    set xs {}
    foreach n $names {
        switch $where {
            l { set x [expr {$T($n,gx1) + 0.13}] }
            r { set x [expr {$T($n,gx2) - 0.13}] }
            c { set x [expr {($T($n,gx1) + $T($n,gx2)) / 2.0}] }
            default { set x $where }
        }
        set x [sn $x]
        vw m1 $x $T($n,gy) [expr {$yt + 0.16}] 0.26
        via1 $x $yt
        lappend xs $x
    }
    return [lsort -real $xs]
}
# gtrack: gates of devices to an m2 track at yt, extended to include `also`
proc gtrack {yt names {also {}} {where c}} {
    set xs [lsort -real [concat [gate $names $yt $where] $also]]
    hw m2 $yt [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
}
# gbar: join the gate bars of neighbouring devices (same gate net) with one metal-1 bar
proc gbar {names} {
    global T
    set x1 1e9; set x2 -1e9
    foreach n $names {
        if {$T($n,gx1) < $x1} { set x1 $T($n,gx1) }
        if {$T($n,gx2) > $x2} { set x2 $T($n,gx2) }
        set gy $T($n,gy)
    }
    hw m1 $gy $x1 $x2 0.23
}
# dummy: a dummy's stripes down to its row's strip, its gate up to the strip above
proc dummy {names ybelow yabove} {
    global T
    foreach n $names {
        tie $n d $ybelow
        tie $n s $ybelow
        vw m1 [expr {($T($n,gx1) + $T($n,gx2)) / 2.0}] $T($n,gy) $yabove 0.26
    }
}
# diode: the first stripe of terminal t up to the device's own gate bar (a diode-connected device)
proc diode {name t} {
    global T
    set x [lindex $T($name,$t) 0]
    vw m1 $x $T($name,y2) [expr {$T($name,gy) + 0.115}] 0.23
    if {$x < $T($name,gx1)} { hw m1 $T($name,gy) $x $T($name,gx1) 0.23 }
    if {$x > $T($name,gx2)} { hw m1 $T($name,gy) $T($name,gx2) $x 0.23 }
}
# up: a metal-3 line at x from y1 to y2 with vias to the m2 tracks at the heights listed
proc up {x ys} {
    set ys [lsort -real $ys]
    foreach y $ys { via2 $x $y }
    vw m3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
}
# name: a plain label naming an inner net, as the schematic names it (a probe for the benches)
proc name {net layer x y} {
    box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $net c $layer
}
# pin: a port label on a metal layer at a point
proc pin {name layer x y} {
    box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $name c $layer
    port make
}
#==== end of procedures ===========================================================================

#==== floorplan ===================================================================================
# (y up; the core's left edge at x = 0, the Miller caps to its right; about 125 x 107 um)
#
#   +------------------------------------------------------------------+
#   | PMOS in one n-well on VDDA (an n-tap strip under every row):     |
#   |  P1  tail units MTPB MTP MTPB on vb_p, MSP1B MSP1 | STPB STP SSP1B SSP1
#   |  P2  MF1B/MF2B 4/4 units interleaved A B A B A B | SF1B SF2B     |
#   |  P3  MF2B/MF1B interleaved B A B A B A | SF                       |
#   |  P4  MF1/MF2 8/8 units A B A                                     |   +---------+
#   |  P5  MF2/MF1 8/8 units B A B                                     |   |  CCP    |
#   |  P6  MDP2 ... PK2 PK5 MPC1 MPC2 PK3 MOPA MOP SOPA                  |   |  a2|OUT |
#   |  P7  input pair MP1/MP2 A B B A A B B A with dummies             |   +---------+
#   +------------------------------------------------------------------+        | OUT
#     MDP1 MFP MABP, each in its own n-well    | deep n-well: MABN MFN MDN1,    |
#     on its source                            | each in a p-well on its source |
#   +------------------------------------------------------------------+   +---------+
#   | NMOS on the substrate, VSS (a p-tap strip under every row):      |   |  CCN    |
#   |  N1  input pair MN1/MN2 A B B A with dummies | mirror MB1/MB2 C E C E  |  b2|OUT |
#   |  N2  ..... SB MNC1 MNC2 PK6 PK4 PK1 MDN2 MONA MON SONA            |   +---------+
#   |  N3  tail units MTNB MTN MTNB on vb_n, MSN1B MSN1 | STNB STN SSN1B SSN1
#   +------------------------------------------------------------------+
# The class-AB loop (cascodes, control, output devices) sits on the right, by the caps. The input pairs
# face each other across the middle band: b1/b2 (MP to MB, MNC) cross only it; a1/a2 (MN to MPC and the
# folding rows) run up two metal-3 lines at x 46.5 and 47.5.
# Wiring: metal 1 for source/drain stripes, gate bars and the rails' ladders; metal 2 for tracks
# along the rows (over a row for its sources and drains, in the channel above it for its gates);
# metal 3 for the runs between rows; metal 4 for the caps' top plates.

set TOP buffer
load $TOP -force

# row geometry: tap strip centre 0.545 um under the diffusion; the channel above a row holds its
# gate tracks (0.6 um pitch) up to the next strip
set GTP(p) 0.32
set GTP(n) 0.275
proc strip_above {type y w ntracks} {
    global GTP
    return [expr {$y + $w/2.0 + $GTP($type) + 0.35 + 0.6*$ntracks}]
}
proc row_over {ystrip w} { return [expr {$ystrip + 0.545 + $w/2.0}] }

set X0 1.0

# ---- NMOS region on the substrate: rows from the bottom up (a row's y is its gate centre) ----
set sN3 0.0
set yN3 [row_over $sN3 4]
set sN2 [strip_above n $yN3 4 3]
set yN2 [row_over $sN2 4]
set sN1 [strip_above n $yN2 4 3]
set yN1 [row_over $sN1 12]
set sNtop [strip_above n $yN1 12 3]

# N3: tail units on vb_n (nf 2 cells: drains outside, source inside), class-AB bias units, switches
set xN3 [row n $X0 $yN3 {
    {DN3a 4 4 1} {MTNB_1 4 4 2} {MTNB_2 4 4 2} {MTN_1 4 4 2} {MTN_2 4 4 2} {MTNB_3 4 4 2} {MTNB_4 4 4 2}
    {MSN1B 4 4 2} {MSN1 4 4 1} {DN3b 4 4 1} {gap 0.6}
    {STNB 4 0.5 1} {STN 4 0.5 1} {SSN1B 2 0.5 1} {SSN1 2 0.5 1}
}]
# N2: mirror switch, NMOS cascodes, power-down pulls, class-AB replica, output sinks (right, by the caps)
set xN2 [row n 50.0 $yN2 {
    {SB 4 0.5 4} {MNC1 3 1 2} {MNC2 3 1 2} {gap 0.2} {PK6 1 0.5 1} {PK4 1 0.5 1} {PK1 1 0.5 1} {MDN2 2 0.5 1}
    {gap 0.2} {MONA 4 0.5 4} {MON 4 0.5 4} {SONA 4 0.5 4}
}]
# N1: input pair MN1 (A) / MN2 (B) as A B B A in nf 2 cells with dummies; summing mirror MB1 (C) /
# MB2 (E) interdigitated C E C E with dummies
set xN1 [row n $X0 $yN1 {
    {DN1a 12 4 1} {MN1_1 12 4 2} {MN2_1 12 4 2} {MN2_2 12 4 2} {MN1_2 12 4 2} {DN1b 12 4 1} {gap 1.0}
    {DN1c 6 4 1} {MB1_1 6 4 1} {MB2_1 6 4 1} {MB1_2 6 4 1} {MB2_2 6 4 1} {DN1d 6 4 1}
}]
puts "NMOS rows end at x: N1 $xN1 N2 $xN2 N3 $xN3; top strip at $sNtop"


# ---- middle band: class-AB control and its replicas, each body on its own source (note 04) ----
# own n-wells: rings 18.55 um wide on their tap centres, 2.95 um apart (HV n-wells 2.0 um apart)
set sM [expr {$sNtop + 1.2}]
set yM [row_over $sM 6]
set sMtop [strip_above p $yM 6 1]
set xw $X0
foreach {name} {MDP1 MFP MABP} {
    ring n $xw $sM [expr {$xw + 18.55}] $sMtop
    fet $name p 6 4 4 [expr {$xw + 9.275}] $yM
    set RING($name) [list $xw $sM [expr {$xw + 18.55}] $sMtop]
    set xw [expr {$xw + 18.55 + 2.95}]
}
# deep n-well, 4.6 um clear of the own n-wells (nwell.7: 4.5 um): its n-well ring (VDDA) on the edge,
# three p-wells parted by n-well strips
set dX1 [expr {$xw - 2.95 + 0.475 + 4.6}]
set dY1 [expr {$sM - 0.1}]
set dX2 [expr {$dX1 + 17.2}]
set dY2 [expr {$dY1 + 2*1.4 + 5.77 + 0.2}]
rect dnwell $dX1 $dY1 $dX2 $dY2
rect nwell [expr {$dX1-0.5}] [expr {$dY1-0.5}] [expr {$dX2+0.5}] [expr {$dY1+1.1}]
rect nwell [expr {$dX1-0.5}] [expr {$dY2-1.1}] [expr {$dX2+0.5}] [expr {$dY2+0.5}]
rect nwell [expr {$dX1-0.5}] [expr {$dY1-0.5}] [expr {$dX1+1.1}] [expr {$dY2+0.5}]
rect nwell [expr {$dX2-1.1}] [expr {$dY1-0.5}] [expr {$dX2+0.5}] [expr {$dY2+0.5}]
tapbar n [expr {$dY1+0.3}] [expr {$dX1+0.3}] [expr {$dX2-0.3}]
tapbar n [expr {$dY2-0.3}] [expr {$dX1+0.3}] [expr {$dX2-0.3}]
tapcol n [expr {$dX1+0.3}] [expr {$dY1+0.3}] [expr {$dY2-0.3}]
tapcol n [expr {$dX2-0.3}] [expr {$dY1+0.3}] [expr {$dY2-0.3}]
set sD [expr {$dY1 + 1.4}]
set yD [row_over $sD 4]
set sDtop [strip_above n $yD 4 1]
set xi [expr {$dX1 + 1.4}]
foreach {name} {MABN MFN MDN1} {
    ring p $xi $sD [expr {$xi + 3.68}] $sDtop
    fet $name n 4 2 1 [expr {$xi + 1.84}] $yD
    set RING($name) [list $xi $sD [expr {$xi + 3.68}] $sDtop]
    if {$name ne "MDN1"} {
        rect nwell [expr {$xi + 3.68 + 0.3}] $dY1 [expr {$xi + 3.68 + 1.3}] $dY2
    }
    set xi [expr {$xi + 3.68 + 1.6}]
}
puts "middle band: own wells end at [expr {$xw - 2.95}], deep n-well $dX1..$dX2 x $dY1..$dY2"

# ---- PMOS region on one n-well (VDDA): rows from the bottom up ----
set sP7 [expr {max($sMtop + 0.475 + 2.0 + 0.475, $dY2 + 4.6 + 0.475)}]
set yP7 [row_over $sP7 12]
set sP6 [strip_above p $yP7 12 3]
set yP6 [row_over $sP6 4]
set sP5 [strip_above p $yP6 4 3]
set yP5 [row_over $sP5 8]
set sP4 [strip_above p $yP5 8 1]
set yP4 [row_over $sP4 8]
set sP3 [strip_above p $yP4 8 1]
set yP3 [row_over $sP3 4]
set sP2 [strip_above p $yP3 4 3]
set yP2 [row_over $sP2 4]
set sP1 [strip_above p $yP2 4 3]
set yP1 [row_over $sP1 4]
set sPtop [strip_above p $yP1 4 3]

# P7: input pair MP1 (A) / MP2 (B) as A B B A A B B A in nf 2 cells with dummies
set xP7 [row p $X0 $yP7 {
    {DP7a 12 4 1} {MP1_1 12 4 2} {MP2_1 12 4 2} {MP2_2 12 4 2} {MP1_2 12 4 2}
    {MP1_3 12 4 2} {MP2_3 12 4 2} {MP2_4 12 4 2} {MP1_4 12 4 2} {DP7b 12 4 1}
}]
# P6: class-AB replica (left, by MDP1); power-down pulls, PMOS cascodes, output sources (right, by the caps)
set xP6 [row p $X0 $yP6 {{MDP2 3 0.5 2}}]
set xP6 [row p 45.0 $yP6 {
    {PK2 1 0.5 1} {PK5 1 0.5 1} {MPC1 4 1 3} {MPC2 4 1 3} {PK3 2 0.5 1} {gap 0.2}
    {MOPA 4 0.5 12} {MOP 4 0.5 12} {SOPA 4 0.5 12}
}]
# P5, P4: folding sources MF1 (A) / MF2 (B), 8/8 units in nf 2 cells: A B A (P4) over B A B (P5)
set xP5 [row p $X0 $yP5 {{DP5a 8 8 1} {MF2_1 8 8 2} {MF1_1 8 8 2} {MF2_2 8 8 2} {DP5b 8 8 1}}]
set xP4 [row p $X0 $yP4 {{DP4a 8 8 1} {MF1_2 8 8 2} {MF2_3 8 8 2} {MF1_3 8 8 2} {DP4b 8 8 1}}]
# P3, P2: boost folding units MF1B (A) / MF2B (B), 4/4 units in nf 2 cells, interleaved; their switches
set xP3 [row p $X0 $yP3 {
    {DP3a 4 4 1} {MF2B_1 4 4 2} {MF1B_1 4 4 2} {MF2B_2 4 4 2} {MF1B_2 4 4 2} {MF2B_3 4 4 2}
    {MF1B_3 4 4 2} {DP3b 4 4 1} {gap 0.6} {SF 4 0.5 4}
}]
set xP2 [row p $X0 $yP2 {
    {DP2a 4 4 1} {MF1B_4 4 4 2} {MF2B_4 4 4 2} {MF1B_5 4 4 2} {MF2B_5 4 4 2} {MF1B_6 4 4 2}
    {MF2B_6 4 4 2} {DP2b 4 4 1} {gap 0.6} {SF1B 4 0.5 2} {SF2B 4 0.5 2}
}]
# P1: tail units on vb_p, class-AB bias units, switches
set xP1 [row p $X0 $yP1 {
    {DP1a 4 4 1} {MTPB_1 4 4 2} {MTPB_2 4 4 2} {MTP_1 4 4 2} {MTP_2 4 4 2} {MTPB_3 4 4 2} {MTPB_4 4 4 2}
    {MSP1B 4 4 2} {MSP1 4 4 1} {DP1b 4 4 1} {gap 0.6}
    {STPB 4 0.5 2} {STP 4 0.5 2} {SSP1B 2 0.5 1} {SSP1 2 0.5 1}
}]
puts "PMOS rows end at x: P7 $xP7 P6 $xP6 P5 $xP5 P4 $xP4 P3 $xP3 P2 $xP2 P1 $xP1; top strip at $sPtop"

# ---- rings: the substrate ladder (VSS) and the n-well ladder (VDDA) ----
set xR [expr {max($xN1, $xN2, $xN3, $xP1, $xP2, $xP3, $xP4, $xP5, $xP6, $xP7) + 0.6}]
set xL 0.45
foreach s [list $sN3 $sN2 $sN1 $sNtop] { tapbar p $s $xL $xR }
tapcol p $xL $sN3 $sNtop
tapcol p $xR $sN3 $sNtop
foreach s [list $sP7 $sP6 $sP5 $sP4 $sP3 $sP2 $sP1 $sPtop] { tapbar n $s $xL $xR }
tapcol n $xL $sP7 $sPtop
tapcol n $xR $sP7 $sPtop
rect nwell [expr {$xL - 0.475}] [expr {$sP7 - 0.475}] [expr {$xR + 0.475}] [expr {$sPtop + 0.475}]


#==== wiring ======================================================================================
# metal-3 runs between rows, by x (one net each):
#   dp1 1.935 | INN 3.4 | INP 4.4 | vb_p 5.4 | tn 25 | tp 30 | sf1b 35 | sf2b 40 | gnl 42 | gpl 44 |
#   PDBH 45 | a1 46.5 | a2 47.5 | sb 53.8 | b1 55.285 | gp 57 | b2 58.555 | gn 60.8 | vb_abp 62.5 |
#   vb_abn 64 | sf 65 | PDH 67 | GSP 70 | BSTBH 72.5 | gnl 74.8 | GSN 76.8 | BSTH 78.8 | dn1 81
#   (GSN, GSP: the boost units' switch gates; BSTH, BSTBH: the auxiliary pair's switch gates)
proc at {y d} { return [expr {$y + $d}] }

# ---- N3: tail units (vb_n), class-AB bias units, their switches ----
# tracks over the row: tn, vb_abp (+1.4) | stnb (+0.6) | stn (-0.2) | ssn1b (-1.0) | ssn1 (-1.8); gates vb_n, GSN, PDBH
dummy {DN3a DN3b} $sN3 $sN2
tie {STN SSN1} d $sN3
gbar {MTNB_1 MTNB_2 MTN_1 MTN_2 MTNB_3 MTNB_4 MSN1B MSN1}
track [at $yN3 1.4] {MTNB_1 d MTNB_2 d MTN_1 d MTN_2 d MTNB_3 d MTNB_4 d} {25}
track [at $yN3 1.4] {MSN1B d MSN1 d} {62.5}
track [at $yN3 0.6] {MTNB_1 s MTNB_2 s MTNB_3 s MTNB_4 s STNB d}
track [at $yN3 -0.2] {MTN_1 s MTN_2 s STNB s STN s}
track [at $yN3 -1.0] {MSN1B s SSN1B d}
track [at $yN3 -1.8] {MSN1 s SSN1B s SSN1 s}
gtrack 5.32 {MTN_1} {20} l
gtrack 5.92 {STNB SSN1B} {76.8}
gtrack 6.52 {STN SSN1} {45}

# ---- N2: SB, cascodes MNC1/MNC2, power-down pulls, MDN2, output sinks ----
# tracks: sb, b1, OUT (+1.3) | b2, xb (+0.6) | gnl (-0.2) | gn (-1.0) | vb_abn, dn1 (-1.8); gates vb_nc, gn, PDBH, PDH, BSTH
tie {SB MONA MON PK6 PK4 PK1 MDN2} d $sN2
diode MDN2 s
gbar {MNC1 MNC2}
gbar {PK6 PK4 PK1}
gbar {MONA MON}
track [at $yN2 1.3] {SB s} {53.8}
track [at $yN2 1.3] {MNC1 s}
track [at $yN2 1.3] {MON s SONA d} {91.02}
track [at $yN2 0.6] {MNC2 s}
track [at $yN2 0.6] {MONA s SONA s}
track [at $yN2 -0.2] {MNC1 d PK6 s} {42}
track [at $yN2 -1.0] {MNC2 d PK4 s} {60.8}
track [at $yN2 -1.8] {PK1 s} {64}
track [at $yN2 -1.8] {MDN2 s} {81.0}
gtrack 12.29 {MNC1} {}
gtrack 12.29 {MONA} {60.8}
gtrack 12.89 {SB} {45}
gtrack 12.89 {PK6} {67}
gtrack 12.89 {SONA} {78.8}

# ---- N1: input pair MN1/MN2 and summing mirror MB1/MB2 ----
# tracks: a1 (+4) | a2 (+2) | b1 (+1) | b2 (0) | sb (-1) | tn (-2); gates INN, INP above the pair, gnl above the mirror
dummy {DN1a DN1b DN1c DN1d} $sN1 $sNtop
track [at $yN1 4.0] {MN1_1 d MN1_2 d} {46.5}
track [at $yN1 2.0] {MN2_1 d MN2_2 d} {47.5}
track [at $yN1 -2.0] {MN1_1 s MN2_1 s MN2_2 s MN1_2 s} {25}
gbar {MN2_1 MN2_2}
gtrack 27.26 {MN1_1 MN1_2} {3.4}
gtrack 27.86 {MN2_1} {4.4}
track [at $yN1 1.0] {MB1_1 d MB1_2 d} {55.285}
track [at $yN1 0.0] {MB2_1 d MB2_2 d} {58.555 91.02}
track [at $yN1 -1.0] {MB1_1 s MB2_1 s MB1_2 s MB2_2 s} {53.8}
gbar {MB1_1 MB2_1 MB1_2 MB2_2}
gtrack 25.0 {MB1_1} {42 74.8} l

# ---- middle band: own n-wells (MDP1 MFP MABP), deep n-well islands (MABN MFN MDN1) ----
# tracks: vb_abp (MDP1), gnl (MFP), gn (MABP, on to MABN's ring) at +2 over the own wells; gp (MABN) and gpl
# (MFN) leave the islands at 34.955 and 34.255; gates vb_abp, vb_abn
tie MDP1 s $sM
tie MFP s $sM
tie MABP s $sM
diode MDP1 d
track [at $yM 2.0] {MDP1 d}
track [at $yM 2.0] {MFP d} {42}
track [at $yM 2.0] {MABP d} [list 60.8 [lindex $RING(MABN) 0]]
via1 [lindex $RING(MABN) 0] [at $yM 2.0]
gtrack 37.475 {MDP1 MFP MABP} {62.5}
tie MABN s $sD
tie MFN s $sD
tie MDN1 s $sD
diode MDN1 d
track 34.955 {MABN d} {57}
track 34.255 {MFN d} {44}
gtrack 36.73 {MABN MFN MDN1} {64}
# class-AB body nets from the rings: gp (MABP's ring), gpl (MFP's), dp1 (MDP1's), gnl, dn1 (islands)
via1 57 $sM
via1 1.935 $sMtop
via1 [lindex $RING(MFP) 2] 32.0
hw m2 32.0 [lindex $RING(MFP) 2] 44
via1 74.8 $sD
via1 81.0 $sD
# the deep n-well's ring to the n-well ladder (VDDA)
vw m1 84.2 [expr {$dY2 - 0.3}] $sP7 0.5

# ---- P7: input pair MP1/MP2 ----
# tracks: b1 (+4) | b2 (+2) | tp (0); gates INN, INP
dummy {DP7a DP7b} $sP7 $sP6
track [at $yP7 4.0] {MP1_1 d MP1_2 d MP1_3 d MP1_4 d} {55.285}
track [at $yP7 2.0] {MP2_1 d MP2_2 d MP2_3 d MP2_4 d} {58.555}
track [at $yP7 0.0] {MP1_1 s MP2_1 s MP2_2 s MP1_2 s MP1_3 s MP2_3 s MP2_4 s MP1_4 s} {30}
gbar {MP2_1 MP2_2}
gbar {MP1_2 MP1_3}
gbar {MP2_3 MP2_4}
gtrack 57.22 {MP1_1 MP1_2 MP1_4} {3.4}
gtrack 57.82 {MP2_1 MP2_3} {4.4}

# ---- P6: MDP2; PK2 PK5, cascodes MPC1/MPC2, PK3; output sources ----
# tracks: a1, OUT (+1.4) | a2, xa (+0.6) | gpl (-0.2) | gp (-1.0) | dp1, vb_abp (-1.8); gates vb_pc, gp, PDBH, BSTBH
tie {MDP2 PK2 PK5 PK3 MOPA MOP} d $sP6
diode MDP2 s
track [at $yP6 -1.8] {MDP2 s} {1.935}
track [at $yP6 -1.8] {PK2 s} {62.5}
track [at $yP6 1.4] {MPC1 s} {46.5}
track [at $yP6 0.6] {MPC2 s} {47.5}
track [at $yP6 -0.2] {PK5 s MPC1 d} {44}
track [at $yP6 -1.0] {MPC2 d PK3 s} {57}
track [at $yP6 1.4] {MOP s SOPA d} {91.02}
track [at $yP6 0.6] {MOPA s SOPA s}
gbar {MPC1 MPC2}
gbar {PK2 PK5}
gbar {MOPA MOP}
gtrack 64.235 {MPC1} {}
gtrack 64.235 {MOPA} {57}
gtrack 64.835 {PK2 PK3} {45}
gtrack 64.835 {SOPA} {72.5}

# ---- P5, P4: folding sources MF1/MF2 ----
# tracks: a1 (+2) | a2 (+0.8) | sf (-0.4); gates vb_p
dummy {DP5a DP5b} $sP5 $sP4
dummy {DP4a DP4b} $sP4 $sP3
track [at $yP5 2.0] {MF1_1 d} {46.5}
track [at $yP5 0.8] {MF2_1 d MF2_2 d} {47.5 91.02}
track [at $yP5 -0.4] {MF2_1 s MF1_1 s MF2_2 s} {65}
gbar {MF2_1 MF1_1 MF2_2}
gtrack 75.25 {MF2_1} {5.4} l
track [at $yP4 2.0] {MF1_2 d MF1_3 d} {46.5}
track [at $yP4 0.8] {MF2_3 d} {47.5}
track [at $yP4 -0.4] {MF1_2 s MF2_3 s MF1_3 s} {65}
gbar {MF1_2 MF2_3 MF1_3}
gtrack 85.065 {MF1_2} {5.4} l

# ---- P3, P2: boost folding units MF1B/MF2B and their switches ----
# tracks: a1 (+1.4) | a2 (+0.6) | sf1b (-0.2) | sf2b (-1.0) | sf (-1.8); gates vb_p, PDH (SF), GSP (SF1B, SF2B)
dummy {DP3a DP3b} $sP3 $sP2
dummy {DP2a DP2b} $sP2 $sP1
tie SF d $sP3
track [at $yP3 1.4] {MF1B_1 d MF1B_2 d MF1B_3 d} {46.5}
track [at $yP3 0.6] {MF2B_1 d MF2B_2 d MF2B_3 d} {47.5}
track [at $yP3 -0.2] {MF1B_1 s MF1B_2 s MF1B_3 s} {35}
track [at $yP3 -1.0] {MF2B_1 s MF2B_2 s MF2B_3 s} {40}
track [at $yP3 -1.8] {SF s} {65}
gbar {MF2B_1 MF1B_1 MF2B_2 MF1B_2 MF2B_3 MF1B_3}
gtrack 90.88 {MF2B_1} {5.4} l
gtrack 91.48 {SF} {67}
track [at $yP2 1.4] {MF1B_4 d MF1B_5 d MF1B_6 d} {46.5}
track [at $yP2 0.6] {MF2B_4 d MF2B_5 d MF2B_6 d} {47.5}
track [at $yP2 -0.2] {MF1B_4 s MF1B_5 s MF1B_6 s SF1B s} {35}
track [at $yP2 -1.0] {MF2B_4 s MF2B_5 s MF2B_6 s SF2B s} {40}
track [at $yP2 -1.8] {SF1B d SF2B d} {65}
gbar {MF1B_4 MF2B_4 MF1B_5 MF2B_5 MF1B_6 MF2B_6}
gbar {SF1B SF2B}
gtrack 97.895 {MF1B_4} {5.4} l
gtrack 98.495 {SF1B} {70}

# ---- P1: tail units (vb_p), class-AB bias units, their switches ----
# tracks: tp, vb_abn (+1.4) | stpb (+0.6) | stp (-0.2) | ssp1b (-1.0) | ssp1 (-1.8); gates vb_p, PDH, GSP
dummy {DP1a DP1b} $sP1 $sPtop
tie {STP SSP1} d $sP1
gbar {MTPB_1 MTPB_2 MTP_1 MTP_2 MTPB_3 MTPB_4 MSP1B MSP1}
track [at $yP1 1.4] {MTPB_1 d MTPB_2 d MTP_1 d MTP_2 d MTPB_3 d MTPB_4 d} {30}
track [at $yP1 1.4] {MSP1B d MSP1 d} {64}
track [at $yP1 0.6] {MTPB_1 s MTPB_2 s MTPB_3 s MTPB_4 s STPB s}
track [at $yP1 -0.2] {MTP_1 s MTP_2 s STP s STPB d}
track [at $yP1 -1.0] {MSP1B s SSP1B d}
track [at $yP1 -1.8] {MSP1 s SSP1B s SSP1 s}
gtrack 104.91 {MTPB_1} {5.4} l
gtrack 105.51 {STP SSP1} {67}
gtrack 106.11 {STPB SSP1B} {70}

# ---- metal-3 runs ----
up 1.935 [list $sMtop [at $yP6 -1.8]]
up 3.4 {27.26 57.22}
up 4.4 {27.86 57.82}
up 5.4 {75.25 85.065 90.88 97.895 104.91}
up 25 [list [at $yN3 1.4] [at $yN1 -2.0]]
up 30 [list [at $yP7 0.0] [at $yP1 1.4]]
up 35 [list [at $yP3 -0.2] [at $yP2 -0.2]]
up 40 [list [at $yP3 -1.0] [at $yP2 -1.0]]
up 42 [list [at $yN2 -0.2] 25.0 [at $yM 2.0]]
up 44 [list 32.0 34.255 [at $yP6 -0.2]]
up 45 {6.52 12.89 64.835}
up 46.5 [list [at $yN1 4.0] [at $yP6 1.4] [at $yP5 2.0] [at $yP4 2.0] [at $yP3 1.4] [at $yP2 1.4]]
up 47.5 [list [at $yN1 2.0] [at $yP6 0.6] [at $yP5 0.8] [at $yP4 0.8] [at $yP3 0.6] [at $yP2 0.6]]
up 53.8 [list [at $yN2 1.3] [at $yN1 -1.0]]
up 55.285 [list [at $yN2 1.3] [at $yN1 1.0] [at $yP7 4.0]]
up 57 [list $sM 34.955 [at $yP6 -1.0] 64.235]
up 58.555 [list [at $yN2 0.6] [at $yN1 0.0] [at $yP7 2.0]]
up 60.8 [list [at $yN2 -1.0] 12.29 [at $yM 2.0]]
up 62.5 [list [at $yN3 1.4] 37.475 [at $yP6 -1.8]]
up 64 [list [at $yN2 -1.8] 36.73 [at $yP1 1.4]]
up 65 [list [at $yP5 -0.4] [at $yP4 -0.4] [at $yP3 -1.8] [at $yP2 -1.8]]
up 67 {12.89 91.48 105.51}
up 70 {98.495 106.11}
up 72.5 {64.835}
vw m3 72.5 64.635 65.435 0.4
up 74.8 [list 25.0 $sD]
up 76.8 {5.92}
vw m3 76.8 5.72 6.52 0.4
up 78.8 {12.89}
vw m3 78.8 12.69 13.49 0.4
up 81.0 [list [at $yN2 -1.8] $sD]



# inner nets named as in the schematic
foreach {net x} {a1 46.5 a2 47.5 b1 55.285 b2 58.555 gp 57 gpl 44 vb_abn 64 vb_abp 62.5 dp1 1.935} {
    name $net m3 $x 50
}
name tp m3 30 60
foreach {net x y} {tn 25 10 sf 65 80 sf1b 35 91 sf2b 40 91 gn 60.8 30 gnl 42 20 dn1 81.0 20 sb 53.8 15} {
    name $net m3 $x $y
}
name stp m2 40 [at $yP1 -0.2]
name stpb m2 30 [at $yP1 0.6]
name ssp1 m2 80 [at $yP1 -1.8]
name ssp1b m2 75 [at $yP1 -1.0]
name stn m2 40 [at $yN3 -0.2]
name stnb m2 30 [at $yN3 0.6]
name ssn1 m2 80 [at $yN3 -1.8]
name ssn1b m2 75 [at $yN3 -1.0]
name xa m2 70 [at $yP6 0.6]
name xb m2 72 [at $yN2 0.6]

#==== Miller caps =================================================================================
# kit MIM 30 x 30 um, right of the core: CCN (b2 | OUT) low, CCP (a2 | OUT) high. The top plate (m4)
# reaches its m2 track through a strip of m4, via3 and via2 left of the plate; the bottom plates (m3)
# take OUT from the output rows' m2 tracks and are bridged to each other.
load mim30 -force
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 30
dict set p l 30
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
save mim30
load $TOP
set xC 108.5
proc mim {yc ytop yout} {
    global xC
    box values [um $xC] [um $yc] [um $xC] [um $yc]
    getcell mim30 child 0 0
    set xv [expr {$xC - 15.93 - 1.55}]
    # top plate: m4 strip to via3 + via2 onto the m2 track at ytop (the stack 1.34 um from the cap)
    hw m4 $ytop [expr {$xv - 0.2}] [expr {$xC - 15.0}] 0.6
    via3 $xv $ytop
    via2 $xv $ytop
    vw m3 $xv [expr {$ytop - 0.35}] [expr {$ytop + 0.35}] 0.4
    # bottom plate: m3 tab to via2 onto the m2 track at yout
    hw m3 $yout [expr {$xv - 0.2}] [expr {$xC - 15.0}] 0.6
    via2 $xv $yout
}
mim 19.0 [at $yN1 0.0] [at $yN2 1.3]
mim 60.0 [at $yP5 0.8] [at $yP6 1.4]
# OUT: the two bottom plates joined
rect m3 100.0 33.0 104.0 46.0

#==== ports =======================================================================================
pin VDDA m1 45 $sPtop
pin VSS m1 45 $sN3
pin INP m3 4.4 40
pin INN m3 3.4 40
pin OUT m3 102 39.5
pin PDH m3 67 50
pin PDBH m3 45 40
pin BSTH m3 78.8 12.89
pin BSTBH m3 72.5 64.835
pin GSN m3 76.8 5.92
pin GSP m3 70 100
pin vb_n m2 20 5.32
pin vb_p m3 5.4 80
pin vb_nc m2 [expr {($T(MNC1,gx1) + $T(MNC1,gx2)) / 2.0}] 12.29
pin vb_pc m2 [expr {($T(MPC1,gx1) + $T(MPC1,gx2)) / 2.0}] 64.235

save $TOP
gds write $TOP.gds
