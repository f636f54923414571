# Jarrow's column (netlist/column.sp): 16 bitcells, precharge-equalize, write driver and sense
# amplifier, drawn by Magic in batch from the kit's device generators under the ordinary logic
# rules. Wires are straight Metal1 to Metal4 rectangles placed by coordinates below.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl
#
# writes build/layout/column.gds (top cell "column") and one GDS per block (bitcell, precharge,
# write_driver, sense_amp), each with its own ports labelled, for checking a block alone.
#
# Sizes: each device's W (total), L and fingers are the variables just below; a size change in a
# netlist is the same one-line change here. Placement follows from the generated devices, so the
# blocks grow or shrink with them.

# ---- device sizes, um (netlist/bitcell.sp, precharge.sp, write_driver.sp, sense_amp.sp) ----
# bitcell
set PD_W 0.36;  set PD_L 0.13           ;# xpd0, xpd1: pull-downs
set PG_W 0.2;   set PG_L 0.13           ;# xpg0, xpg1: access devices
set PU_W 0.15;  set PU_L 2.0            ;# xpu0, xpu1: pull-ups
# precharge
set PRE_W 0.6;  set PRE_L 0.13          ;# xp0, xp1
set EQ_W 0.4;   set EQ_L 0.13           ;# xeq
# write driver
set WD_W 0.8;   set WD_L 0.13           ;# xn0..xn3
# sense amplifier
set SAT_W 1.0;  set SAT_L 0.13          ;# xtail
set SAI_W 4.6;  set SAI_L 0.13; set SAI_NG 2   ;# xin1, xin2: input pair
set SAN_W 2.0;  set SAN_L 0.25; set SAN_NG 2   ;# xn1, xn2: cross-coupled NMOS
set SAP_W 0.6;  set SAP_L 0.2           ;# xp1, xp2: cross-coupled PMOS
set SAR_W 0.4;  set SAR_L 0.13          ;# xr1, xr2: output reset
set SAQ_W 0.3;  set SAQ_L 0.13          ;# xr3, xr4: internal-node reset
set SAC_W 0.45; set SAC_L 0.8           ;# xc1, xc2: p and q capacitors (netlist/sense_amp.sp)
set SA_DGAP 0.2                         ;# R1, R2: outer dummies this much further out (p-VSS)

# ---- layout choices ----
set NCELLS 16                           ;# bitcells in the column
set OUT build/layout                    ;# GDS output folder (never committed)
if {[info exists env(JARROW_LAYOUT_OUT)]} { set OUT $env(JARROW_LAYOUT_OUT) }

units microns
drc off
snap internal

# ---------------------------------------------------------------------------------------------
# Drawing helpers. Every coordinate is in um, rounded to the 5 nm grid.
# ---------------------------------------------------------------------------------------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

# a rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] \
               [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
# a horizontal wire centred on y from x1 to x2, and a vertical one centred on x; each runs ext
# beyond its end points (0 by default: a wire ends at the centre of what it joins)
proc hwire {layer y x1 x2 {w 0.2} {ext 0}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $ext}] [expr {$y - $h}] [expr {max($x1, $x2) + $ext}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.2} {ext 0}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $ext}] [expr {$x + $h}] [expr {max($y1, $y2) + $ext}]
}
# vias centred on (x, y), with the kit's enclosures (sg13g2::via*_draw)
# (the kit's via procs read the box in internal units)
proc via {n x y} {
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    units internal
    sg13g2::via${n}_draw
    units microns
}
proc via1 {x y} { via 1 $x $y }
proc via2 {x y} { via 2 $x $y }
# Metal2 landing between a via1 and a via2 at one point: large enough for Metal2's minimum area
proc via12 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via2 $x $y
}
# Metal1 pad of at least the minimum area (0.09 um2) over a contact at (x, y), h high, running
# from the contact towards dx (negative: to the left)
proc m1pad {x y dx {h 0.22}} {
    set len [expr {0.09 / $h + 0.01}]
    set x1 [expr {$dx < 0 ? $x + 0.13 - $len : $x - 0.13}]
    rect m1 $x1 [expr {$y - $h / 2.0}] [expr {$x1 + $len}] [expr {$y + $h / 2.0}]
}

# Metal1 joining two contacts of one row (the right contact of a, the left of b, or any two x)
# over the height of the smaller contact
proc join {y x1 x2 h} { rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$y - $h / 2.0}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $h / 2.0}] }
proc chmin {a b} { global D; return [expr {min($D($a,ch), $D($b,ch))}] }

# substrate tie (P+ in the substrate) and well tie (N+ in an NWell) centred on (x, y): a strip
# of diffusion len long (at least 0.122 um2 of Activ, 0.25 um2 of pSD) with its contacts and
# Metal1, and a via1 up to a Metal2 rail at (x, y) when asked
proc tap {ctype dtype x y len via} {
    set n [expr {max(1, int(($len - 0.14 + 0.18) / 0.36))}]
    set x0 [expr {$x - ($n - 1) * 0.18}]
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$x0 + $i * 0.36}]
        box values [g [expr {$cx - 0.08}]] [g [expr {$y - 0.08}]] [g [expr {$cx + 0.08}]] [g [expr {$y + 0.08}]]
        paint $ctype
    }
    rect $dtype [expr {$x - $len / 2.0}] [expr {$y - 0.15}] [expr {$x + $len / 2.0}] [expr {$y + 0.15}]
    rect m1 [expr {$x - $len / 2.0 + 0.02}] [expr {$y - 0.08}] [expr {$x + $len / 2.0 - 0.02}] [expr {$y + 0.08}]
    if {$via} { via1 $x $y }
}
proc ptap {x y {len 1.0} {via 1}} { tap psc psd $x $y $len $via }
proc ntap {x y {len 1.0} {via 1}} { tap nsc nsd $x $y $len $via }

# a port: a label on metal at (x, y), made a port of the cell being edited
proc pin {name layer x y} {
    box values [g [expr {$x - 0.05}]] [g [expr {$y - 0.05}]] [g [expr {$x + 0.05}]] [g [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------------------------
# Devices from the kit's generator. mos INST TYPE W L ?GATE? places one single-finger device of
# the generator (sg13g2::sg13_lv_nmos or _pmos, no guard ring, no vias) with the centre of its
# diffusion contacts at (x, y) and records its geometry in the array D:
#   D(INST,l) D(INST,r)  x of the left and right diffusion contacts
#   D(INST,x) D(INST,y)  gate x, contact-row y
#   D(INST,gt) D(INST,gb) y of the top and bottom gate contacts (where drawn)
#   D(INST,dl) D(INST,dr) D(INST,dt) D(INST,db) diffusion extent; D(INST,ch) contact height
# GATE is top, bottom or both: where the gate contact is drawn.
# measure INST TYPE W L GATE gives the same without drawing (x, y at 0) so that a block can be
# laid out from the device sizes before anything is placed.
# ---------------------------------------------------------------------------------------------
array set D {}
array set GEOM {}

proc devcell {type w l gate} {
    global GEOM
    set key "$type,$w,$l,$gate"
    if {[info exists GEOM($key)]} { return $GEOM($key) }
    set topc [expr {$gate ne "bottom"}]
    set botc [expr {$gate ne "top"}]
    set cd [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 m 1 guard 0 \
                viasrc 0 viadrn 0 viagate 0 doports 0 topc $topc botc $botc]
    set here [cellname list self]
    load $cd
    select top cell
    set bb [box values]
    box values {*}$bb
    select clear; select area ndc,pdc
    set dc [select bbox]
    select clear; select area ndiff,pdiff,nfet,pfet
    set df [select bbox]
    select clear; select area pc
    set pc [select bbox]
    select clear
    if {$here ne ""} { load $here }
    lassign $dc cx1 cy1 cx2 cy2
    set cy [expr {($cy1 + $cy2) / 2.0}]
    set geo [dict create cell $cd bb $bb l [expr {$cx1 + 0.08}] r [expr {$cx2 - 0.08}] \
                 x [expr {($cx1 + $cx2) / 2.0}] y $cy ch [expr {$cy2 - $cy1}] \
                 dl [lindex $df 0] dr [lindex $df 2] db [lindex $df 1] dt [lindex $df 3]]
    lassign $pc px1 py1 px2 py2
    if {$topc} { dict set geo gt [expr {$py2 - 0.08}] }
    if {$botc} { dict set geo gb [expr {$py1 + 0.08}] }
    set GEOM($key) $geo
    return $geo
}

# the width of a device's diffusion and how far its contact centres lie from its edges
proc mwidth {type w l {gate top}} {
    set geo [devcell $type $w $l $gate]
    return [expr {[dict get $geo dr] - [dict get $geo dl]}]
}

proc mos {inst type w l x y {gate top}} {
    global D
    set geo [devcell $type $w $l $gate]
    set ox [expr {$x - [dict get $geo x]}]
    set oy [expr {$y - [dict get $geo y]}]
    lassign [dict get $geo bb] bx1 by1 bx2 by2
    box values [g [expr {$ox + $bx1}]] [g [expr {$oy + $by1}]] [g [expr {$ox + $bx1}]] [g [expr {$oy + $by1}]]
    getcell [dict get $geo cell]
    identify $inst
    foreach k {l r x dl dr} { set D($inst,$k) [g [expr {[dict get $geo $k] + $ox}]] }
    foreach k {y db dt} { set D($inst,$k) [g [expr {[dict get $geo $k] + $oy}]] }
    foreach k {gt gb} { if {[dict exists $geo $k]} { set D($inst,$k) [g [expr {[dict get $geo $k] + $oy}]] } }
    set D($inst,ch) [dict get $geo ch]
}

# place devices left to right from x0 with their contact rows on y; each item is
# {INST TYPE W L GATE GAP}, GAP being the diffusion space before it. Returns the right edge.
proc row {x0 y items} {
    global D
    set x $x0
    foreach item $items {
        lassign $item inst type w l gate gap
        set geo [devcell $type $w $l $gate]
        set left [expr {[dict get $geo x] - [dict get $geo dl]}]
        set x [expr {$x + $gap + $left}]
        mos $inst $type $w $l $x $y $gate
        set x $D($inst,dr)
    }
    return $x
}

proc start {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# ---------------------------------------------------------------------------------------------
# Bitcell (netlist/bitcell.sp; ports BL BLB WL VDD VVSS VSUB).
# One row: access, pull-down, pull-up | pull-up, pull-down, access, the two pull-ups in one
# NWell in the middle. q (left) and qb (right) are Metal1: q on a track below the devices to the
# gates of xpu1 and xpd1, qb on a track above them to the gates of xpu0 and xpd0. Vertical
# Metal2 rails: BL, VSUB, VVSS, VDD, VVSS, VSUB, BLB; WL is Metal1 across the top; a Metal3
# strap joins the two VVSS rails; a substrate tie on each side and a well tie in the middle
# make a tap row along the bottom. Cells stack at pitch BC(h) and continue every rail.
# ---------------------------------------------------------------------------------------------
array set BC {}

proc bitcell {} {
    global PD_W PD_L PG_W PG_L PU_W PU_L D BC
    start bitcell
    set nn 0.30          ;# diffusion space between NMOS of one side
    set np 0.90          ;# NMOS diffusion to PMOS diffusion, across the NWell edge (0.31 + 0.31 + margin)
    set pp 0.60          ;# between the two pull-ups (the VDD rail and its via between them)
    set bloff 0.40       ;# BL rail outside the access device's outer contact
    set edge 0.25        ;# cell edge beyond the BL and BLB rails
    set x0 [expr {$edge + 0.1 + $bloff - ([dict get [devcell nmos $PG_W $PG_L top] l] - [dict get [devcell nmos $PG_W $PG_L top] dl])}]
    set right [row $x0 0 [list \
        [list pg0 nmos $PG_W $PG_L top 0] \
        [list pd0 nmos $PD_W $PD_L top $nn] \
        [list pu0 pmos $PU_W $PU_L top $np] \
        [list pu1 pmos $PU_W $PU_L bottom $pp] \
        [list pd1 nmos $PD_W $PD_L bottom $np] \
        [list pg1 nmos $PG_W $PG_L top $nn]]]
    set xbl  [expr {$D(pg0,l) - $bloff}]
    set xblb [expr {$D(pg1,r) + $bloff}]
    set xvdd [expr {($D(pu0,r) + $D(pu1,l)) / 2.0}]
    set xsl $D(pd0,l); set xsr $D(pd1,r)        ;# VSUB rails
    set xvl $D(pd0,r); set xvr $D(pd1,l)        ;# VVSS rails
    set width [expr {$xblb + 0.1 + $edge}]
    # vertical levels: contact row at 0, qb track above, q track below, taps, WL on top
    set ytop [expr {max(0.40, max($D(pd0,gt), $D(pu0,gt)))}]
    set ybot [expr {min(-0.40, min($D(pd1,gb), $D(pu1,gb)))}]
    set ywl  [expr {max($ytop + 0.08 + 0.18 + 0.08, $D(pg0,gt) + 0.34)}]
    set ytap [expr {$ybot - 0.08 - 0.18 - 0.15}]
    set ylo  [expr {$ytap - 0.15 - 0.25}]
    set yhi  [expr {$ywl + 0.08 + 0.09}]
    # access devices to the bitlines, on Metal1 to the rail then a via
    hwire m1 0 $xbl $D(pg0,l) 0.16;  via1 $xbl 0
    hwire m1 0 $D(pg1,r) $xblb 0.16; via1 $xblb 0
    # q: pg0 right and pd0 left joined on the contact row, down to the q track; pu0 left down too
    hwire m1 0 $D(pg0,r) $D(pd0,l) 0.16
    vwire m1 $D(pd0,l) 0 $ybot 0.26
    vwire m1 $D(pu0,l) 0 $ybot 0.26
    hwire m1 $ybot $D(pd0,l) $D(pd1,x) 0.16 0.13
    vwire m1 $D(pu1,x) $D(pu1,gb) $ybot 0.26
    vwire m1 $D(pd1,x) $D(pd1,gb) $ybot 0.26
    # qb: mirrored, above
    hwire m1 0 $D(pd1,r) $D(pg1,l) 0.16
    vwire m1 $D(pd1,r) 0 $ytop 0.26
    vwire m1 $D(pu1,r) 0 $ytop 0.26
    hwire m1 $ytop $D(pd0,x) $D(pd1,r) 0.16 0.13
    vwire m1 $D(pu0,x) $D(pu0,gt) $ytop 0.26
    vwire m1 $D(pd0,x) $D(pd0,gt) $ytop 0.26
    # WL: gate contacts of the access devices up to the Metal1 word line
    vwire m1 $D(pg0,x) $D(pg0,gt) $ywl 0.26
    vwire m1 $D(pg1,x) $D(pg1,gt) $ywl 0.26
    rect m1 0 [expr {$ywl - 0.08}] $width [expr {$ywl + 0.08}]
    # supplies: pull-down sources to the VVSS rails, pull-up sources joined to the VDD rail
    m1pad $D(pd0,r) 0 1 $D(pd0,ch); via1 $D(pd0,r) 0
    m1pad $D(pd1,l) 0 -1 $D(pd1,ch); via1 $D(pd1,l) 0
    hwire m1 0 $D(pu0,r) $D(pu1,l) 0.16
    via1 $xvdd 0
    # taps: substrate ties under the outer contacts of the pull-downs, a well tie under VDD
    ptap $xsl $ytap; ptap $xsr $ytap
    ntap $xvdd $ytap
    # the NWell: the two pull-ups and the well tie, over the whole cell height so cells join
    rect nwell [expr {$D(pu0,dl) - 0.31}] $ylo [expr {$D(pu1,dr) + 0.31}] $yhi
    # rails
    foreach x [list $xbl $xsl $xvl $xvdd $xvr $xsr $xblb] { rect m2 [expr {$x - 0.1}] $ylo [expr {$x + 0.1}] $yhi }
    # VVSS strap on Metal3 along the q track's height
    via2 $xvl $ybot; via2 $xvr $ybot
    hwire m3 $ybot $xvl $xvr 0.2
    # ports
    pin BL m2 $xbl $ylo; pin BLB m2 $xblb $ylo
    pin WL m1 [expr {$width / 2.0}] $ywl
    pin VDD m2 $xvdd $ylo; pin VVSS m2 $xvl $ylo; pin VSUB m2 $xsl $ylo
    array set BC [list h [g [expr {$yhi - $ylo}]] w [g $width] y0 [g $ylo] ywl [g $ywl] \
        bl [g $xbl] blb [g $xblb] vdd [g $xvdd] vsl [g $xsl] vsr [g $xsr] vvl [g $xvl] vvr [g $xvr] \
        nwl [g [expr {$D(pu0,dl) - 0.31}]] nwr [g [expr {$D(pu1,dr) + 0.31}]]]
}

# ---------------------------------------------------------------------------------------------
# Periphery blocks. Each is a cell of the column's width with its origin at its bottom left; the
# column stacks them under the array. They keep the bitcell's rail positions (BC): BL and BLB
# come down on Metal2 at BC(bl) and BC(blb), VDD at BC(vdd), VVSS at BC(vvl) and BC(vvr), VSS
# (the substrate) at BC(vsl) and BC(vsr); each block draws the Metal2 of the rails it uses over
# its own height. Control ports (PRE_N, WEN, DW, DWB, SAE) and VDDL are Metal3 lines across the
# whole width. A via stack to Metal3 is placed where no rail runs (stackx).
# ---------------------------------------------------------------------------------------------
set MARGIN 0.40          ;# empty band at the top and bottom of each periphery block

proc railseg {x y1 y2} { rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }
# Metal1 from a gate contact (x, yg) along y to yline, then a via stack to the Metal3 line there
proc gate_to_m3 {x yg yline} {
    vwire m1 $x $yg $yline 0.26
    rect m1 [expr {$x - 0.13}] [expr {$yg - 0.08}] [expr {$x + 0.13}] [expr {$yg + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$yline - 0.13}] [expr {$x + 0.13}] [expr {$yline + 0.13}]
    via12 $x $yline
}
# a free x for a via stack between two rails a and b
proc stackx {a b} { return [g [expr {($a + $b) / 2.0}]] }

# Precharge-equalize (netlist/precharge.sp; ports BL BLB PRE_N VDD VNW; in the column VDD is
# VDDL and VNW is VDD), in one NWell. Row B: xp0 (BL | src) and xp1 (src | BLB) about the VDD
# rail's x, gates up to the PRE_N track; row A: xeq (BL | BLB), its gate down to the same track;
# a well tie above. Two nets: the sources go up from their shared contact to a Metal3 line across
# the width (port VDD, the column's VDDL, which the column joins to the sense amplifier's VDDL
# line on Metal4); the well tie is on the Metal2 rail at BC(vdd) (port VNW), which starts above
# the sources' via stack and continues into the array's VDD rail.
array set PC {}
proc precharge {} {
    global PRE_W PRE_L EQ_W EQ_L D BC PC MARGIN
    start precharge
    set xc $BC(vdd)
    set geo [devcell pmos $PRE_W $PRE_L top]
    set wd [expr {[dict get $geo dr] - [dict get $geo dl]}]
    set gap 0.30
    set yB [expr {$MARGIN + 0.31 + ([dict get $geo y] - [dict get $geo db])}]
    row [expr {$xc - $wd - $gap / 2.0}] $yB [list [list xp0 pmos $PRE_W $PRE_L top 0] [list xp1 pmos $PRE_W $PRE_L top $gap]]
    set yP $D(xp0,gt)
    set geq [devcell pmos $EQ_W $EQ_L bottom]
    set yA [expr {$yP + [dict get $geq y] - [dict get $geq gb]}]
    mos xeq pmos $EQ_W $EQ_L $xc $yA bottom
    set yT [expr {$D(xeq,dt) + 0.60}]
    set h [expr {$yT + 0.15 + 0.24 + $MARGIN}]
    # bitlines: Metal1 from each device to its rail, a via there
    hwire m1 $yB $BC(bl) $D(xp0,l) 0.16; via1 $BC(bl) $yB
    hwire m1 $yA $BC(bl) $D(xeq,l) 0.16; via1 $BC(bl) $yA
    hwire m1 $yB $D(xp1,r) $BC(blb) 0.16; via1 $BC(blb) $yB
    hwire m1 $yA $D(xeq,r) $BC(blb) 0.16; via1 $BC(blb) $yA
    # sources: joined between xp0 and xp1, a via stack up to the source line (Metal3)
    join $yB $D(xp0,r) $D(xp1,l) [chmin xp0 xp1]
    via12 $xc $yB
    hwire m3 $yB 0 $BC(w) 0.2 0
    # the well tie above, on the well's Metal2 rail (from just under the tie to the top)
    ntap $xc $yT
    set ynw [expr {$yT - 0.25}]
    if {$ynw - ($yB + 0.19) < 0.21} { error "precharge: the well rail comes within 0.21 of the sources' via stack" }
    # PRE_N: gate track, a via stack left of the VDD rail, the Metal3 port line
    set xs [stackx $BC(vvl) $BC(vdd)]
    hwire m1 $yP $xs $D(xp1,x) 0.16
    gate_to_m3 $xs $yP $yP
    hwire m3 $yP 0 $BC(w) 0.2 0
    # NWell over the block, as wide as the array's
    rect nwell $BC(nwl) 0 $BC(nwr) $h
    # the rails this block uses
    railseg $BC(bl) 0 $h; railseg $BC(blb) 0 $h; railseg $xc $ynw $h
    pin BL m2 $BC(bl) [expr {$h / 2.0}]; pin BLB m2 $BC(blb) [expr {$h / 2.0}]
    pin VNW m2 $xc [expr {$h - 0.1}]; pin VDD m3 [expr {$BC(w) - 0.2}] $yB
    pin PRE_N m3 [expr {$BC(w) - 0.2}] $yP
    array set PC [list h [g $h] pre_n [g $yP] src [g $yB]]
}

# Write driver (netlist/write_driver.sp; ports BL BLB WEN DW DWB VVSS VSUB), NMOS on the VSS
# substrate. Left stack xn0 (BL | n0), xn1 (n0 | VVSS) with xn1's source on the left VVSS
# rail; the right stack mirrors it (xn3 on the right VVSS rail, xn2 to BLB). Gates go up to the
# Metal3 lines WEN, DWB, DW; substrate ties below on the VSS rails; a Metal3 strap joins VVSS.
array set WC {}
proc write_driver {} {
    global WD_W WD_L D BC WC MARGIN
    start write_driver
    set geo [devcell nmos $WD_W $WD_L top]
    set half [expr {[dict get $geo x] - [dict get $geo dl]}]   ;# diffusion edge to gate
    set cd [expr {[dict get $geo r] - [dict get $geo x]}]      ;# gate to contact
    set gap 0.21
    set ytap [expr {$MARGIN + 0.15}]
    set yR [expr {$ytap + 0.15 + 0.45 + ([dict get $geo y] - [dict get $geo db])}]
    # xn1's right contact on the left VVSS rail, xn3's left contact on the right one
    set x1 [expr {$BC(vvl) - $cd}]
    set x0 [expr {$x1 - 2 * $half - $gap}]
    set x3 [expr {$BC(vvr) + $cd}]
    set x2 [expr {$x3 + 2 * $half + $gap}]
    mos xn0 nmos $WD_W $WD_L $x0 $yR top
    mos xn1 nmos $WD_W $WD_L $x1 $yR top
    mos xn3 nmos $WD_W $WD_L $x3 $yR top
    mos xn2 nmos $WD_W $WD_L $x2 $yR top
    set yg $D(xn0,gt)
    set yDWB [expr {$yg + 0.50}]
    set yDW  [expr {$yg + 1.00}]
    set yWEN [expr {$yg + 1.50}]
    set yVV  [expr {$yg + 2.00}]
    set h [expr {$yVV + 0.2 + $MARGIN}]
    # bitlines and the stacks' middle nodes
    hwire m1 $yR $BC(bl) $D(xn0,l) 0.16;  via1 $BC(bl) $yR
    hwire m1 $yR $D(xn2,r) $BC(blb) 0.16; via1 $BC(blb) $yR
    join $yR $D(xn0,r) $D(xn1,l) [chmin xn0 xn1]
    join $yR $D(xn3,r) $D(xn2,l) [chmin xn3 xn2]
    # sources on the VVSS rails, joined by a Metal3 strap above the gates
    m1pad $D(xn1,r) $yR 1 $D(xn1,ch); via1 $D(xn1,r) $yR
    m1pad $D(xn3,l) $yR -1 $D(xn3,ch); via1 $D(xn3,l) $yR
    railseg $BC(vvl) $yR $h; railseg $BC(vvr) $yR $h
    via2 $BC(vvl) $yVV; via2 $BC(vvr) $yVV
    hwire m3 $yVV $BC(vvl) $BC(vvr) 0.2
    # gates: WEN straight up; DWB and DW along the gate row to a free place, then up
    gate_to_m3 $D(xn0,x) $yg $yWEN
    gate_to_m3 $D(xn2,x) $yg $yWEN
    set xb [stackx $BC(vvl) $BC(vdd)]
    set xw [stackx $BC(vdd) $BC(vvr)]
    hwire m1 $yg $D(xn1,x) $xb 0.16
    gate_to_m3 $xb $yg $yDWB
    hwire m1 $yg $xw $D(xn3,x) 0.16
    gate_to_m3 $xw $yg $yDW
    foreach {y} [list $yDWB $yDW $yWEN] { hwire m3 $y 0 $BC(w) 0.2 }
    # substrate ties under the devices, on the VSS rails
    ptap $BC(vsl) $ytap; ptap $BC(vsr) $ytap
    railseg $BC(vsl) 0 $h; railseg $BC(vsr) 0 $h
    railseg $BC(bl) 0 $h; railseg $BC(blb) 0 $h
    pin BL m2 $BC(bl) [expr {$h / 2.0}]; pin BLB m2 $BC(blb) [expr {$h / 2.0}]
    pin WEN m3 [expr {$BC(w) - 0.2}] $yWEN; pin DW m3 [expr {$BC(w) - 0.2}] $yDW; pin DWB m3 [expr {$BC(w) - 0.2}] $yDWB
    pin VVSS m2 $BC(vvl) [expr {$h - 0.1}]; pin VSUB m2 $BC(vsl) [expr {$h / 2.0}]
    array set WC [list h [g $h] wen [g $yWEN] dw [g $yDW] dwb [g $yDWB] vvss [g $yVV]]
}

# Sense amplifier (netlist/sense_amp.sp; ports INP INN SAE SO SOB VDD VSS; in the column INP
# is BL, INN is BLB, VDD is VDDL). Rows from the top:
#   R0  xc1 (gate p), xtail, xc2 (gate q), under a substrate-tie strip (VSS)
#   R1  input pair, common centroid: dummy A1 B1 B2 A2 dummy (A = xin1 on INP, B = xin2 on INN);
#       contacts p | tail | q | tail | p, the tails up to a Metal3 line to xtail
#   R2  cross-coupled NMOS on the same gate pitch: dummy C1 D1 D2 C2 dummy (C = xn1, D = xn2);
#       contacts p | SOB, SO | q | SO, SOB | p
#   R3a cross-coupled PMOS between dummies (xp1 | xp2), gates crossed to the other's drain
#   R3b resets xr3 (p), xr1 (SOB), xr2 (SO), xr4 (q) on SAE; a well tie strip between R3a and R3b
# Metal2 verticals carry p (outer), q (centre), SO and SOB between the rows; Metal3 lines join
# p's and q's verticals; the dummies (all terminals on VSS, or VDD for the PMOS) are dropped by
# LVS as shorted devices. SAE runs on Metal3 across the bottom (R3b's gates) and above the
# tail's line (xtail's gate), the two joined by a Metal4 vertical at the left.
# Symmetry: the inputs float while SAE rises, so a few tenths of a fF of wiring that only one
# side has moves the trip point by millivolts (drawn with the SAE line beside INP on Metal1 and
# the dummies 0.25 um from p's contacts: -30 mV mean offset at fast, 50 samples; each coupling
# taken out of the extraction in turn, nominal models: SAE to INP -62 mV, SAE to p +11, p's
# 0.5 fF more to VSS than q's +11, INP's 0.2 fF more to the tail +8). Hence: SAE away from
# INP and met by p and q alike, INN's line under A1 as INP's is over it, q's Metal3 line the
# mirror of p's, and the outer dummies SA_DGAP further out.
array set SC {}
proc sense_amp {} {
    global SAT_W SAT_L SAI_W SAI_L SAI_NG SAN_W SAN_L SAN_NG SAP_W SAP_L SAR_W SAR_L SAQ_W SAQ_L \
        SAC_W SAC_L SA_DGAP D BC SC MARGIN
    if {$SAI_NG != 2 || $SAN_NG != 2} {
        error "sense_amp: the matched rows are drawn for two fingers a device (A B B A); SAI_NG $SAI_NG SAN_NG $SAN_NG"
    }
    start sense_amp
    set xc $BC(vdd)
    set wi [expr {$SAI_W / $SAI_NG}]
    set wn [expr {$SAN_W / $SAN_NG}]
    set gi [devcell nmos $wi $SAI_L top]
    set gn [devcell nmos $wn $SAN_L top]
    set cdi [expr {[dict get $gi r] - [dict get $gi x]}]
    set cdn [expr {[dict get $gn r] - [dict get $gn x]}]
    set pitch [expr {max([dict get $gi dr] - [dict get $gi dl], [dict get $gn dr] - [dict get $gn dl]) + 0.25}]
    for {set k 0} {$k < 6} {incr k} { set gx($k) [g [expr {$xc + ($k - 2.5) * $pitch}]] }
    set gx(0) [g [expr {$gx(0) - $SA_DGAP}]]; set gx(5) [g [expr {$gx(5) + $SA_DGAP}]]
    set xpv $gx(0)                       ;# p's vertical to xc1 and xr3, over the left dummies
    set xqv $gx(5)                       ;# q's vertical to xc2 and xr4, over the right dummies
    set xsae [stackx $BC(bl) $BC(vsl)]   ;# SAE's Metal4 vertical, left of the rows
    set xsob [g [expr {$gx(2) - $cdn}]]  ;# SOB's vertical (D1's outer contact x)
    set xso  [g [expr {$gx(3) + $cdn}]]  ;# SO's vertical (D2's outer contact)
    set xpl  [g [expr {$gx(1) - $cdi}]]  ;# p's verticals between R1 and R2
    set xpr  [g [expr {$gx(4) + $cdi}]]
    set xt1  [g [expr {($gx(1) + $gx(2)) / 2.0}]]
    set xt2  [g [expr {($gx(3) + $gx(4)) / 2.0}]]

    # ---- R3b: resets, gates down to the SAE track ----
    set gq [devcell pmos $SAQ_W $SAQ_L bottom]
    set gr [devcell pmos $SAR_W $SAR_L bottom]
    set cdq [expr {[dict get $gq r] - [dict get $gq x]}]
    set cdr [expr {[dict get $gr r] - [dict get $gr x]}]
    set lo [expr {min([dict get $gq gb], [dict get $gr gb]) - [dict get $gr y]}]
    set y3b [expr {$MARGIN + 0.5 - $lo}]
    mos xr3 pmos $SAQ_W $SAQ_L [expr {$xpv + $cdq}] $y3b bottom
    mos xr1 pmos $SAR_W $SAR_L [expr {$xsob - $cdr}] $y3b bottom
    mos xr2 pmos $SAR_W $SAR_L [expr {$xso + $cdr}] $y3b bottom
    mos xr4 pmos $SAQ_W $SAQ_L [expr {$xqv - $cdq}] $y3b bottom
    set ysae [expr {min($D(xr3,gb), $D(xr1,gb))}]
    foreach d {xr3 xr1 xr2 xr4} { vwire m1 $D($d,x) $D($d,gb) $ysae 0.26 }
    # (from one outer vertical to the other, so that it passes xr3's and xr4's drains alike)
    set xsaer [g [expr {$BC(w) - $xsae}]]
    hwire m1 $ysae $xsae $xsaer 0.16
    foreach x [list $xsae $xsaer] {
        rect m1 [expr {$x - 0.15}] [expr {$ysae - 0.105}] [expr {$x + 0.15}] [expr {$ysae + 0.105}]
        via12 $x $ysae
    }
    hwire m3 $ysae 0 $BC(w) 0.2
    # drains on the verticals
    foreach {d side dir} {xr3 l -1 xr1 r 1 xr2 l -1 xr4 r 1} {
        via1 $D($d,$side) $y3b
        m1pad $D($d,$side) $y3b $dir $D($d,ch)
    }
    # ---- well-tie strip (VDD) ----
    set ynt [expr {max($D(xr3,dt), $D(xr1,dt)) + 0.60}]
    # ---- R3a: cross-coupled PMOS and dummies ----
    set gp [devcell pmos $SAP_W $SAP_L top]
    set gpb [devcell pmos $SAP_W $SAP_L bottom]
    set cdp [expr {[dict get $gp r] - [dict get $gp x]}]
    set wdp [expr {[dict get $gp dr] - [dict get $gp dl]}]
    set y3a [expr {$ynt + 0.15 + 0.45 + [dict get $gpb y] - [dict get $gpb gb]}]
    mos xp1 pmos $SAP_W $SAP_L [expr {$xsob + $cdp}] $y3a top
    mos xp2 pmos $SAP_W $SAP_L [expr {$xso - $cdp}] $y3a bottom
    if {$D(xp2,dl) - $D(xp1,dr) < 0.21} { error "sense_amp: xp1 and xp2 overlap; widen the gate pitch" }
    mos dpl pmos $SAP_W $SAP_L [expr {$D(xp1,x) - $wdp - 0.25}] $y3a top
    mos dpr pmos $SAP_W $SAP_L [expr {$D(xp2,x) + $wdp + 0.25}] $y3a top
    # crossed gates: xp1's (SO) over to xp2's drain, xp2's (SOB) under to xp1's drain
    hwire m1 $D(xp1,gt) $D(xp1,x) $xso 0.16 0.13
    vwire m1 $xso $y3a $D(xp1,gt) 0.26
    hwire m1 $D(xp2,gb) $xsob $D(xp2,x) 0.16 0.13
    vwire m1 $xsob $y3a $D(xp2,gb) 0.26
    via1 $xsob $y3a; via1 $xso $y3a
    # sources joined at the centre, down to the well tie
    join $y3a $D(xp1,r) $D(xp2,l) [chmin xp1 xp2]
    via1 $xc $y3a
    # dummies: every terminal on VDD, down to the well tie
    foreach d {dpl dpr} {
        join $y3a $D($d,l) $D($d,r) $D($d,ch)
        vwire m1 $D($d,r) $y3a $D($d,gt) 0.26
        rect m1 [expr {min($D($d,r), $D($d,x)) - 0.13}] [expr {$D($d,gt) - 0.08}] [expr {max($D($d,r), $D($d,x)) + 0.13}] [expr {$D($d,gt) + 0.08}]
        vwire m1 $D($d,l) $y3a $ynt 0.26
    }
    # resets' sources up to the well tie
    foreach {d side} {xr3 r xr1 l xr2 r xr4 l} { vwire m1 $D($d,$side) $y3b $ynt 0.26 }
    set x1 [expr {$D(xr3,r) - 0.3}]; set x2 [expr {$D(xr4,l) + 0.3}]
    ntap [expr {($x1 + $x2) / 2.0}] $ynt [expr {$x2 - $x1}] 0
    vwire m2 $xc $ynt $y3a 0.2
    via1 $xc $ynt; via2 $xc $ynt
    hwire m3 $ynt 0 $BC(w) 0.2
    set nwlo [expr {min($D(xr3,db), $D(xr1,db)) - 0.41}]
    set nwhi [expr {$D(xp1,dt) + 0.41}]
    rect nwell [expr {min($D(xr3,dl), $D(dpl,dl)) - 0.41}] $nwlo [expr {max($D(xr4,dr), $D(dpr,dr)) + 0.41}] $nwhi

    # ---- R2: cross-coupled NMOS, C1 D1 D2 C2 between dummies ----
    set gnb [devcell nmos $wn $SAN_L bottom]
    set y2 [expr {$nwhi + 0.31 + 0.1 + [dict get $gnb y] - min([dict get $gnb db], [dict get $gnb gb] - 0.15)}]
    foreach {k name gate} {0 n2dl top 1 c1 top 2 d1 bottom 3 d2 bottom 4 c2 top 5 n2dr top} {
        mos $name nmos $wn $SAN_L $gx($k) $y2 $gate
    }
    # q at the centre, SO's contacts up to the SO track (C gates), SOB's down to the SOB track (D gates)
    join $y2 $D(d1,r) $D(d2,l) [chmin d1 d2]; via1 $xc $y2
    set yso $D(c1,gt); set ysob $D(d1,gb)
    hwire m1 $yso $D(c1,x) $D(c2,x) 0.16 0.13
    vwire m1 $D(d1,l) $y2 $yso 0.26; vwire m1 $D(d2,r) $y2 $yso 0.26
    hwire m1 $ysob $D(c1,r) $D(c2,l) 0.16 0.13
    vwire m1 $D(c1,r) $y2 $ysob 0.26; vwire m1 $D(c2,l) $y2 $ysob 0.26
    via1 $xso $y2; via1 $xsob $ysob
    vwire m2 $xso $y2 $y3b 0.2; vwire m2 $xsob $ysob 0 0.2; vwire m2 $xso $y3b 0 0.2
    # p's outer contacts (on R1's verticals)
    via1 $xpl $y2; via1 $xpr $y2

    # ---- R1: input pair, A1 B1 B2 A2 between dummies; A gates up to INP, B gates down to INN ----
    set gib [devcell nmos $wi $SAI_L bottom]
    set y1 [expr {$D(c1,gt) + 0.6 + [dict get $gib y] - [dict get $gib gb]}]
    foreach {k name gate} {0 n1dl bottom 1 a1 top 2 b1 bottom 3 b2 bottom 4 a2 top 5 n1dr top} {
        mos $name nmos $wi $SAI_L $gx($k) $y1 $gate
    }
    join $y1 $D(a1,r) $D(b1,l) [chmin a1 b1]; via1 $xt1 $y1
    join $y1 $D(b2,r) $D(a2,l) [chmin b2 a2]; via1 $xt2 $y1
    join $y1 $D(b1,r) $D(b2,l) [chmin b1 b2]; via1 $xc $y1
    via1 $xpl $y1; via1 $xpr $y1
    vwire m2 $xpl $y1 $y2 0.2; vwire m2 $xpr $y1 $y2 0.2; vwire m2 $xc $y1 $y2 0.2
    set yinp $D(a1,gt); set yinn $D(b1,gb)
    hwire m1 $yinp $BC(bl) $D(a2,x) 0.16 0.13
    # (INN from A1's gate, under A1 as INP runs over it to A2: each input line passes the same
    # tail and p contacts; from B1 only, INP saw 0.40 fF of tail against INN's 0.20)
    hwire m1 $yinn $D(a1,x) $BC(blb) 0.16 0.13
    via1 $BC(bl) $yinp; via1 $BC(blb) $yinn
    # p and q: Metal3 lines between R1 and R2 join the verticals
    set yp [expr {($yinn + $yso) / 2.0 + 0.3}]
    set yq [expr {($yinn + $yso) / 2.0 - 0.3}]
    # (q's line reaches as far left, to xpl, as p's reaches right, to xpr: mirror images)
    hwire m3 $yp $xpv $xpr 0.2; hwire m3 $yq $xpl $xqv 0.2
    foreach x [list $xpv $xpl $xpr] { via2 $x $yp }
    foreach x [list $xc $xqv] { via2 $x $yq }

    # ---- R0: xc1 (gate p), xtail (gate SAE), xc2 (gate q), gates down ----
    set gt0 [devcell nmos $SAT_W $SAT_L bottom]
    set gc0 [devcell nmos $SAC_W $SAC_L bottom]
    set ysae1 [expr {$yinp + 1.0}]
    set ytt [expr {$yinp + 0.3}]
    set y0 [expr {$ysae1 + 0.5 + max([dict get $gt0 y] - [dict get $gt0 gb], [dict get $gc0 y] - [dict get $gc0 gb])}]
    mos xc1 nmos $SAC_W $SAC_L $xpv $y0 bottom
    mos xtail nmos $SAT_W $SAT_L $xc $y0 bottom
    mos xc2 nmos $SAC_W $SAC_L $xqv $y0 bottom
    via1 $xpv $D(xc1,gb); via1 $xqv $D(xc2,gb)
    vwire m2 $xpv $D(xc1,gb) $y3b 0.2; vwire m2 $xqv $D(xc2,gb) $y3b 0.2
    # SAE: xtail's gate down to ysae1, right (under xtail's source, clear of its drain's Metal2)
    # to a via stack, and a Metal3 line at ysae1 from SAE's Metal4 vertical on the left (from
    # the SAE line of R3b) to just past q's vertical, so that it crosses p's and q's alike.
    # Metal4 and a line 0.5 um above the tail's, not Metal1 beside INP: the SAE edge couples
    # into a floating input one-sidedly (0.645 fF to INP, 0.244 fF to p with the Metal1 line
    # along INP: -29 mV mean offset at fast). A second Metal4 vertical on the right and the line
    # across the block, 0.25 um from the tail's, added 1.25 fF to SAE (2.1 fC a decision).
    set xsr [g [expr {$D(xtail,x) + 0.55}]]
    vwire m1 $D(xtail,x) $D(xtail,gb) $ysae1 0.26
    hwire m1 $ysae1 $D(xtail,x) $xsr 0.16 0.13
    rect m1 [expr {$xsr - 0.15}] [expr {$ysae1 - 0.105}] [expr {$xsr + 0.15}] [expr {$ysae1 + 0.105}]
    via12 $xsr $ysae1
    hwire m3 $ysae1 $xsae [expr {$xqv + 0.4}] 0.2 0.1
    via 3 $xsae $ysae1; via 3 $xsae $ysae
    vwire m4 $xsae $ysae $ysae1 0.2
    # tail: R1's tail contacts and xtail's drain on a Metal3 line
    vwire m2 $xt1 $y1 $ytt 0.2; vwire m2 $xt2 $y1 $ytt 0.2
    via1 $D(xtail,l) $y0; vwire m2 $D(xtail,l) $y0 $ytt 0.2
    hwire m3 $ytt $xt1 $xt2 0.2
    foreach x [list $xt1 $xt2 $D(xtail,l)] { via2 $x $ytt }
    # VSS: a substrate-tie strip above R0; the capacitors' contacts and xtail's source up to it
    set ytap [expr {max($D(xc1,dt), $D(xtail,dt)) + 0.6}]
    foreach {d side} {xc1 l xc1 r xtail r xc2 l xc2 r} { vwire m1 $D($d,$side) $y0 $ytap 0.26 }
    ptap $xc $ytap [expr {$BC(vsr) - $BC(vsl) + 0.4}] 0
    via1 $BC(vsl) $ytap; via1 $BC(vsr) $ytap
    # dummies of R1 and R2: every terminal on VSS, out to the VSS rails
    foreach {d y gate} [list n1dl $y1 gb n1dr $y1 gt n2dl $y2 gt n2dr $y2 gt] {
        join $y $D($d,l) $D($d,r) 0.30
        set side [expr {$D($d,x) < $xc ? "l" : "r"}]
        set rail [expr {$D($d,x) < $xc ? $BC(vsl) : $BC(vsr)}]
        vwire m1 $D($d,$side) $y $D($d,$gate) 0.26
        rect m1 [expr {min($D($d,$side), $D($d,x)) - 0.13}] [expr {$D($d,$gate) - 0.08}] [expr {max($D($d,$side), $D($d,x)) + 0.13}] [expr {$D($d,$gate) + 0.08}]
        # (0.12 lower than the contact, to keep 0.22 from the gate tracks along a run over 1 um)
        join $y $rail $D($d,$side) [expr {$D($d,ch) - 0.12}]
        via1 $rail $y
    }
    set h [expr {$ytap + 0.15 + $MARGIN}]
    # rails: BL down to INP, BLB down to INN, VSS down to R2
    railseg $BC(bl) $yinp $h; railseg $BC(blb) $yinn $h
    railseg $BC(vsl) $y2 $h; railseg $BC(vsr) $y2 $h
    # ports
    pin INP m2 $BC(bl) [expr {$h - 0.1}]; pin INN m2 $BC(blb) [expr {$h - 0.1}]
    pin SO m2 $xso 0.1; pin SOB m2 $xsob 0.1
    pin SAE m3 [expr {$BC(w) - 0.2}] $ysae; pin VDD m3 [expr {$BC(w) - 0.2}] $ynt
    pin VSS m2 $BC(vsl) [expr {$h - 0.1}]
    array set SC [list h [g $h] sae [g $ysae] vddl [g $ynt] so [g $xso] sob [g $xsob]]
}

# ---------------------------------------------------------------------------------------------
# The column (netlist/column.sp; ports WL0..WL15 PRE_N WEN DW DWB SAE SO SOB VDD VDDL VVSS VSS):
# from the bottom, the sense amplifier, the write driver, the precharge-equalize and the 16
# bitcells (cell 0 lowest), each block abutting the next, so that the rails each draws join.
# The column adds the Metal2 rails that cross a block which does not use them (VVSS and VSS
# through the precharge), the Metal4 line that joins the precharge's source line to the sense
# amplifier's VDDL line (over the write driver), and labels every port in the top cell. VSS is
# the substrate: every substrate tie is on it. VDD reaches only the bitcells and the
# precharge's well tie; VDDL the precharge's sources and the sense amplifier.
# ---------------------------------------------------------------------------------------------
array set CC {}
proc place {cell x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell
}
proc column {} {
    global BC PC WC SC CC NCELLS
    start column
    set W $BC(w)
    set ywd $SC(h)
    set ypre [expr {$ywd + $WC(h)}]
    set yarr [expr {$ypre + $PC(h)}]
    place sense_amp 0 0
    place write_driver 0 $ywd
    place precharge 0 $ypre
    for {set i 0} {$i < $NCELLS} {incr i} {
        place bitcell 0 [expr {$yarr + $i * $BC(h)}]
        identify xc$i
    }
    set top [expr {$yarr + $NCELLS * $BC(h)}]
    # rails through the precharge: VVSS (array to write driver) and VSS (array to sense amplifier)
    foreach x [list $BC(vvl) $BC(vvr) $BC(vsl) $BC(vsr)] { railseg $x $ypre $yarr }
    # VDDL: the precharge's source line down to the sense amplifier's VDDL line, on Metal4 at
    # the VDD rail's x (a via3 on each Metal3 line, over the via2 already there)
    set ysrc [expr {$ypre + $PC(src)}]
    via 3 $BC(vdd) $ysrc; via 3 $BC(vdd) $SC(vddl)
    vwire m4 $BC(vdd) $SC(vddl) $ysrc 0.2
    # ports, in the top cell, on the metal of the blocks below them
    for {set i 0} {$i < $NCELLS} {incr i} {
        set y [expr {$yarr + $i * $BC(h) + $BC(ywl) - $BC(y0)}]
        rect m1 0.1 [expr {$y - 0.08}] 0.4 [expr {$y + 0.08}]
        pin WL$i m1 0.25 $y
    }
    foreach {name y} [list PRE_N [expr {$ypre + $PC(pre_n)}] WEN [expr {$ywd + $WC(wen)}] \
                          DW [expr {$ywd + $WC(dw)}] DWB [expr {$ywd + $WC(dwb)}] SAE $SC(sae) VDDL $SC(vddl)] {
        rect m3 0.05 [expr {$y - 0.1}] 0.45 [expr {$y + 0.1}]
        pin $name m3 0.25 $y
    }
    foreach {name x} [list SO $SC(so) SOB $SC(sob)] {
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3
        pin $name m2 $x 0.1
    }
    foreach {name x} [list VDD $BC(vdd) VVSS $BC(vvl) VSS $BC(vsl)] {
        rect m2 [expr {$x - 0.1}] [expr {$top - 0.3}] [expr {$x + 0.1}] $top
        pin $name m2 $x [expr {$top - 0.1}]
    }
    array set CC [list h [g $top] w [g $W] yarr [g $yarr] ypre [g $ypre] ywd [g $ywd]]
}

# ---------------------------------------------------------------------------------------------
bitcell
precharge
write_driver
sense_amp
column
file mkdir $OUT
foreach c {bitcell precharge write_driver sense_amp column} {
    load $c
    gds write $OUT/$c.gds
}
puts "bitcell: [array get BC]"
puts "precharge: [array get PC]"
puts "write_driver: [array get WC]"
puts "sense_amp: [array get SC]"
puts "column: [array get CC]"
quit -noprompt
