# bridge: the cascode power bridge of yuccabuck with its last gate-driver
# stages and keepers, drawn in Magic on IHP SG13G2 (schematic xschem/bridge.sch).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/bridge.tcl          (run by `make layout`, writes build/layout/bridge.{mag,gds})
#
# Floorplan, top to bottom (x: ten equal units side by side, keepers at the right end):
#   R1  MNDH  GP driver N, isolated p-well at VMID    strips  GP | VMID | gate GPI
#   R2  MPDH  GP driver P, n-well VIN                 gate GPI | VIN | GP
#   R3  MP1   P switch,    n-well VIN                 gate GP  | VIN | PI
#   R4  MP2   P cascode,   own n-well at PI           PI | LX | gate VMID
#   R5  MN2   N cascode,   isolated p-well at NI      gate VMID | LX | NI
#   R6  MN1   N switch,    substrate (VSS)            NI | VSS | gate GN
#   R7  MNDL  GN driver N, substrate                  GN | VSS | gate GNI
#   R8  MPDL  GN driver P, n-well VMID                gate GNI | VMID | GN
# Each row carries its source, drain and gate as horizontal Metal2 strips over
# its own halves; neighbouring strips of one net (PI, NI, GP, GN, GPI, GNI, VMID)
# merge into one slab across the gap, so the stack nodes PI and NI never leave
# Metal2 and LX is collected in the middle, between the cascodes.
# VIN, LX and VSS go up through stacked vias in every unit to TopMetal2 buses
# (Magic: metal7), with TopMetal1 (metal6) under them; VMID has its own Metal3
# straps at both ends of the array.
#
# Sheet resistance (the kit's Magic extraction file, typical): Metal1 110,
# Metal2-5 88, TopMetal1 18, TopMetal2 11 mohm/sq.
# Units are microns.

set here [file dirname [file normalize [info script]]]
set out  [expr {[info exists env(BRIDGE_OUT)] ? $env(BRIDGE_OUT) : "$here/../build/layout"}]
file mkdir $out
cd $out

drc off
load bridge -silent
box values 0 0 0 0
select top cell
erase *

proc R {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Via arrays of Via2-Via4 as 1.05 um blocks (3 x 3 cuts at the 0.22 pitch)
# 0.35 apart: each block stays a small array (cut space 0.22, not the 0.29 of
# arrays over 3 x 3), so the stacks hold more cuts per area.
proc varr {layer x1 y1 x2 y2} {
    set b 1.05 ; set p 1.40
    set nx [expr {max(1, int(($x2-$x1+0.35)/$p))}]
    set ny [expr {max(1, int(($y2-$y1+0.35)/$p))}]
    set ox [expr {$x1 + (($x2-$x1) - ($nx*$p-0.35))/2.0}]
    set oy [expr {$y1 + (($y2-$y1) - ($ny*$p-0.35))/2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set a [expr {$ox+$i*$p}] ; set c [expr {$oy+$j*$p}]
            R $layer $a $c [expr {$a+$b}] [expr {$c+$b}]
        }
    }
}

# ---- device primitive --------------------------------------------------------
# Gate pitch 0.60: L 0.13 + S/D 0.47 (contact 0.16 with 0.155 to poly, Cnt.f
# asks 0.11); Metal1 columns 0.26 wide over each S/D leave 0.34 between columns
# (M1.b 0.18) and take a 0.20 Via1 each. Even S/D columns are sources, odd ones
# drains, so an even finger count has sources at both ends.
set P 0.60 ; set SD 0.47 ; set L 0.13

# mos: fingers' active, gates, S/D contacts and Metal1 columns, gate pads and the
# Metal1 gate bar (0.7 tall: pads below, a Via1 row above) on side gside.
proc mos {pol x0 y0 nf wf gside {l 0.13}} {
    global P SD
    set diff [expr {$pol eq "n" ? "ndiff" : "pdiff"}]
    set fet  [expr {$pol eq "n" ? "nfet" : "pfet"}]
    set dc   [expr {$pol eq "n" ? "ndc" : "pdc"}]
    set pp [expr {$SD + $l}]
    set x1 [expr {$x0 + $nf*$pp + $SD}]
    set y1 [expr {$y0 + $wf}]
    R $diff $x0 $y0 $x1 $y1
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x0 + $i*$pp + $SD/2.0}]
        R $dc [expr {$xc-0.08}] [expr {$y0+0.07}] [expr {$xc+0.08}] [expr {$y1-0.07}]
        R metal1 [expr {$xc-0.13}] $y0 [expr {$xc+0.13}] $y1
    }
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x0 + $i*$pp + $SD}]
        set xm [expr {$xg + $l/2.0}]
        R $fet $xg $y0 [expr {$xg+$l}] $y1
        if {$gside eq "top"} {
            R poly $xg $y1 [expr {$xg+$l}] [expr {$y1+0.30}]
            R poly $xg [expr {$y0-0.18}] [expr {$xg+$l}] $y0
            R poly [expr {$xm-0.15}] [expr {$y1+0.30}] [expr {$xm+0.15}] [expr {$y1+0.60}]
            R pc [expr {$xm-0.08}] [expr {$y1+0.37}] [expr {$xm+0.08}] [expr {$y1+0.53}]
        } else {
            R poly $xg [expr {$y0-0.30}] [expr {$xg+$l}] $y0
            R poly $xg $y1 [expr {$xg+$l}] [expr {$y1+0.18}]
            R poly [expr {$xm-0.15}] [expr {$y0-0.60}] [expr {$xm+0.15}] [expr {$y0-0.30}]
            R pc [expr {$xm-0.08}] [expr {$y0-0.53}] [expr {$xm+0.08}] [expr {$y0-0.37}]
        }
    }
    set gx0 [expr {$x0 + $SD + $l/2.0 - 0.15}]
    set gx1 [expr {$x0 + ($nf-1)*$pp + $SD + $l/2.0 + 0.15}]
    if {$gside eq "top"} {
        R metal1 $gx0 [expr {$y1+0.30}] $gx1 [expr {$y1+1.00}]
    } else {
        R metal1 $gx0 [expr {$y0-1.00}] $gx1 [expr {$y0-0.30}]
    }
    return [list $gx0 $gx1]
}

# Via1 from the S (even) or D (odd) columns into a Metal2 strip between ya and yb
proc colvia {x0 nf parity ya yb {l 0.13}} {
    global SD
    set pp [expr {$SD + $l}]
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set xc [expr {$x0 + $i*$pp + $SD/2.0}]
        R via1 [expr {$xc-0.10}] [expr {$ya+0.10}] [expr {$xc+0.10}] [expr {$yb-0.10}]
    }
}

# tap column: p+ (pol n, in p-well or substrate) or n+ (pol p, in n-well),
# 0.5 wide, with its Metal1 and a Via1 into the source strip ya..yb
proc tap {pol x y0 y1 ya yb} {
    set d [expr {$pol eq "n" ? "psd" : "nsd"}]
    set c [expr {$pol eq "n" ? "psc" : "nsc"}]
    R $d $x $y0 [expr {$x+0.5}] $y1
    R $c [expr {$x+0.17}] [expr {$y0+0.07}] [expr {$x+0.33}] [expr {$y1-0.07}]
    R metal1 [expr {$x+0.12}] $y0 [expr {$x+0.38}] $y1
    R via1 [expr {$x+0.15}] [expr {$ya+0.10}] [expr {$x+0.35}] [expr {$yb-0.10}]
}

# ---- the array ---------------------------------------------------------------
# Units: 10 along x. Each power device is 10 units x 36 fingers x 10 um = 3600 um
# (schematic w=3600u ng=360: the same 10 um finger). 10 um fingers keep the
# poly gate's own RC to a few ps (rsil-like salicided poly, pad at one end) and
# make a row 10 um tall, which takes two 4.7 um Metal2 strips over it.
# A unit is 22.07 um of active; a tap column (0.5 um, 0.6 um either side) sits
# between units, so every diffusion is within 12 um of its body tie (LU 20 um).
# The drivers are split into the same 10 units so that each unit's gate is
# driven from its own spot: no long gate bus (a 3600 um gate is about 5 pF;
# 240 um of Metal2 gate strip end-fed would add ~100 ps to the edges).
#   MPDH, MPDL: 10 x 4 fingers x 3.5 um = 140 um (schematic 140u)
#   MNDH, MNDL: 10 x 2 fingers x 3.5 um =  70 um (schematic 70u)
set NU 10
set NF 36
set WF 10.0
set UA [expr {$NF*($SD+$L) + $SD}]     ;# unit active length 22.07
set UP 23.8                            ;# unit pitch
set X0 12.0
set XE [expr {$X0 + $NU*$UP}]          ;# right end of the last gap
set SX0 [expr {$X0 - 1.4}]             ;# strips' left end (covers the first tap)
set SX1 [expr {$XE - 0.3}]             ;# strips' right end (covers the last tap)
set DXD 9.5                            ;# driver device offset in its unit
set WD 3.5

# rows: name pol nf wf gside source-half S D G well
# y0 is placed below; gaps follow from wells (see each gap's comment)
set rows {
    R8 p 4  3.5  top upper VMID GN   GNI {nw VMID}
    R7 n 2  3.5  bot lower VSS  GN   GNI {sub}
    R6 n 36 10.0 bot lower VSS  NI   GN  {sub}
    R5 n 36 10.0 top lower NI   LX   VMID {iso NI}
    R4 p 36 10.0 bot upper PI   LX   VMID {nw PI}
    R3 p 36 10.0 top upper VIN  PI   GP  {nw VIN}
    R2 p 4  3.5  top upper VIN  GP   GPI {nw VIN}
    R1 n 2  3.5  bot lower VMID GP   GPI {iso VMID}
}
# active-to-active gaps (from the row below to the row above):
#   R8-R7 2.6: GNI bars of both (0.3-1.0 each side) with 0.6 Metal1 between
#   R7-R6 1.6: R6's GN bar below it, 0.6 from R7's columns
#   R6-R5 3.3: nBuLay 1.2 from R6's n+ (NBL.e 1.0), ring 1.6, 0.5 to R5 (nmosi.c 0.39)
#   R5-R4 5.5: R5's gate bar, ring, 2.2 of p-well to R4's n-well (NBL.d 2.2)
#   R4-R3 2.0: two n-wells at 0.5 margin, 1.0 apart (NW.b 0.62)
#   R3-R2 1.6: R3's GP bar, one n-well
#   R2-R1 5.5: as R5-R4
set gaps {2.6 1.6 3.3 5.5 2.0 1.6 5.5}

set y 4.0
set i 0
foreach {name pol nf wf gside shalf S D G well} $rows {
    set row($name) [list $pol $nf $wf $gside $shalf $S $D $G $well $y]
    set y0($name) $y
    set y1($name) [expr {$y + $wf}]
    set ym [expr {$y + $wf/2.0}]
    set up($name) [list [expr {$ym+0.3}] [expr {$y+$wf}]]
    set lo($name) [list $y [expr {$ym-0.3}]]
    if {$gside eq "top"} {
        set gb($name) [list [expr {$y+$wf+0.3}] [expr {$y+$wf+1.0}]]
    } else {
        set gb($name) [list [expr {$y-1.0}] [expr {$y-0.3}]]
    }
    if {$shalf eq "upper"} {
        set sy($name) $up($name) ; set dy($name) $lo($name)
    } else {
        set sy($name) $lo($name) ; set dy($name) $up($name)
    }
    if {$i < [llength $gaps]} { set y [expr {$y + $wf + [lindex $gaps $i]}] }
    incr i
}

# draw rows: devices, taps; strips as {net ya yb} bottom to top
foreach name {R1 R2 R3 R4 R5 R6 R7 R8} {
    lassign $row($name) pol nf wf gside shalf S D G well y
    set yt [expr {$y + $wf}]
    set pw [expr {$nf == 36 ? 0 : $DXD}]
    for {set u 0} {$u < $NU} {incr u} {
        set x [expr {$X0 + $u*$UP + $pw}]
        lassign [mos $pol $x $y $nf $wf $gside] gx0 gx1
        colvia $x $nf 0 {*}$sy($name)
        colvia $x $nf 1 {*}$dy($name)
        lassign $gb($name) g0 g1
        if {$gside eq "top"} {
            R via1 [expr {$gx0+0.1}] [expr {$g0+0.40}] [expr {$gx1-0.1}] [expr {$g1-0.08}]
        } else {
            R via1 [expr {$gx0+0.1}] [expr {$g0+0.08}] [expr {$gx1-0.1}] [expr {$g1-0.40}]
        }
    }
    for {set u 0} {$u <= $NU} {incr u} {
        tap $pol [expr {$X0 + $u*$UP - 1.1}] $y $yt {*}$sy($name)
    }
    set st [list [list $S {*}$sy($name)] [list $D {*}$dy($name)] [list $G {*}$gb($name)]]
    set strips($name) [lsort -real -index 1 $st]
    foreach s $strips($name) { R metal2 $SX0 [lindex $s 1] $SX1 [lindex $s 2] }
}
# same-net strips of neighbouring rows merge into one slab
foreach {a b} {R8 R7 R7 R6 R6 R5 R5 R4 R4 R3 R3 R2 R2 R1} {
    set ta [lindex $strips($a) end] ; set bb [lindex $strips($b) 0]
    if {[lindex $ta 0] eq [lindex $bb 0]} {
        R metal2 $SX0 [lindex $ta 1] $SX1 [lindex $bb 2]
        set slab([lindex $ta 0]) [list [lindex $ta 1] [lindex $bb 2]]
    }
}
proc strip {name net} {
    global strips
    foreach s $strips($name) { if {[lindex $s 0] eq $net} { return [lrange $s 1 2] } }
    error "no $net strip in $name"
}

# ---- wells ---------------------------------------------------------------
# n-wells 0.5 beyond their p+ actives and n+ taps (NW.c 0.31, NW.e 0.24).
set WX0 [expr {$X0 - 1.6}] ; set WX1 [expr {$XE - 0.1}]
R nwell $WX0 [expr {$y0(R8)-0.5}] $WX1 [expr {$y1(R8)+0.5}]
R nwell $WX0 [expr {$y0(R4)-0.5}] $WX1 [expr {$y1(R4)+0.5}]
R nwell $WX0 [expr {$y0(R3)-0.5}] $WX1 [expr {$y1(R2)+0.5}]
# Isolated p-wells (nBuLay under a closed n-well ring 1.6 wide, nmosi.d 0.62):
# MN2's body is NI, as in the schematic, and MNDH's body is VMID: an lv NMOS on
# the p-substrate would have VSS as its body and would not match. The rings are
# tied to VMID: it is >= both p-wells (NI <= VMID, VMID = VMID), so the junctions
# are never forward, and the VMID straps pass right over the ring sides.
proc isoring {ya yb} {
    global X0 XE
    set xa [expr {$X0 - 3.9}] ; set xb [expr {$XE + 2.2}]
    R dnwell $xa $ya $xb $yb
    R nwell $xa $ya $xb [expr {$ya+1.6}]
    R nwell $xa [expr {$yb-1.6}] $xb $yb
    R nwell $xa $ya [expr {$xa+1.6}] $yb
    R nwell [expr {$xb-1.6}] $ya $xb $yb
    # n+ tie along both vertical sides
    foreach x [list [expr {$xa+0.55}] [expr {$xb-1.05}]] {
        R nsd $x [expr {$ya+0.55}] [expr {$x+0.5}] [expr {$yb-0.55}]
        R nsc [expr {$x+0.17}] [expr {$ya+0.62}] [expr {$x+0.33}] [expr {$yb-0.62}]
        R metal1 [expr {$x+0.05}] [expr {$ya+0.55}] [expr {$x+0.45}] [expr {$yb-0.55}]
    }
}
isoring [expr {$y0(R5)-2.1}] [expr {$y1(R5)+2.8}]
isoring [expr {$y0(R1)-2.8}] [expr {$y1(R1)+2.1}]
# ring ties: Via1/Via2 from the left side into the left VMID strap, at the
# height of that row's VMID strip
foreach {name} {R5 R1} {
    lassign [strip $name VMID] a b
    set x [expr {$X0 - 3.9 + 0.55}]
    R via1 [expr {$x+0.15}] [expr {$a+0.1}] [expr {$x+0.35}] [expr {$b-0.1}]
}

# ---- VMID: its own Metal3 straps at both ends (1.5 um, DC plus the cascode
# gates' Miller charge at LX edges), joined to every VMID strip ----------------
set VL0 [expr {$X0 - 4.0}] ; set VL1 [expr {$X0 - 2.5}]
set VR0 [expr {$XE + 0.6}] ; set VR1 [expr {$XE + 2.1}]
set vya [expr {$y0(R8) - 1.5}] ; set vyb [expr {$y1(R1) + 2.8}]
R metal3 $VL0 $vya $VL1 $vyb
R metal3 $VR0 $vya $VR1 $vyb
foreach {name} {R8 R5 R1} {
    lassign [strip $name VMID] a b
    R metal2 $VL0 $a $SX0 $b
    R metal2 $SX1 $a $VR1 $b
    R via2 [expr {$VL0+0.2}] [expr {$a+0.1}] [expr {$VL1-0.2}] [expr {$b-0.1}]
    R via2 [expr {$VR0+0.2}] [expr {$a+0.1}] [expr {$VR1-0.2}] [expr {$b-0.1}]
}

# ---- VIN, LX, VSS: via stacks Metal2..TopMetal2 in each unit ------------------
# Three 3.0 um stacks a unit (30 in all on each net): Via2-Via4 arrays on
# 3 x ~5 um, TopVia1 and TopVia2 arrays on 2.4 um. 60 mA peak spread over 30
# stacks is 2 mA a stack; the buses are TopMetal1 under TopMetal2 of the same
# outline (TM2 11 + TM1 18 mohm/sq in parallel: ~7 mohm/sq), 10-16 um wide and
# 240 um long: about 0.1 ohm end to end, far less seen from a distributed load.
# TopMetal2 buses are 5 um or more apart (TM2.bR for wide, long lines).
proc stack {xc ya yb} {
    R metal3 [expr {$xc-1.5}] $ya [expr {$xc+1.5}] $yb
    R metal4 [expr {$xc-1.5}] $ya [expr {$xc+1.5}] $yb
    R metal5 [expr {$xc-1.5}] $ya [expr {$xc+1.5}] $yb
    varr via3 [expr {$xc-1.3}] [expr {$ya+0.2}] [expr {$xc+1.3}] [expr {$yb-0.2}]
    varr via4 [expr {$xc-1.3}] [expr {$ya+0.2}] [expr {$xc+1.3}] [expr {$yb-0.2}]
    R via5 [expr {$xc-1.1}] [expr {$ya+0.4}] [expr {$xc+1.1}] [expr {$yb-0.4}]
    R via6 [expr {$xc-1.2}] [expr {$ya+0.4}] [expr {$xc+1.2}] [expr {$yb-0.4}]
}
proc v2on {xc ab} {
    lassign $ab a b
    varr via2 [expr {$xc-1.3}] [expr {$a+0.15}] [expr {$xc+1.3}] [expr {$b-0.15}]
}
set nets {VIN R2 R3 LX R4 R5 VSS R7 R6}
foreach {net ra rb} $nets {
    set sa [strip $ra $net] ; set sb [strip $rb $net]
    set ya [expr {min([lindex $sa 0],[lindex $sb 0])}]
    set yb [expr {max([lindex $sa 1],[lindex $sb 1])}]
    for {set u 0} {$u < $NU} {incr u} {
        foreach off {3.2 11.0 18.8} {
            set xc [expr {$X0 + $u*$UP + $off}]
            stack $xc $ya $yb
            v2on $xc $sa ; v2on $xc $sb
        }
    }
    R metal6 $SX0 $ya $SX1 $yb
    R metal7 $SX0 $ya $SX1 $yb
    set bus($net) [list $ya $yb]
}

# ---- GP and GN: two 1.0 um Metal3 straps a unit join the driver rows' drains
# (R1 to R2/R3 for GP, R8 to R7/R6 for GN) --------------------------------------
for {set u 0} {$u < $NU} {incr u} {
    foreach off {7.1 14.9} {
        set xc [expr {$X0 + $u*$UP + $off}]
        foreach {net ra rb} {GP R1 R2 GN R8 R7} {
            lassign [strip $ra $net] a1 b1
            lassign [strip $rb $net] a2 b2
            set ya [expr {min($a1,$a2)}] ; set yb [expr {max($b1,$b2)}]
            R metal3 [expr {$xc-0.5}] $ya [expr {$xc+0.5}] $yb
            R via2 [expr {$xc-0.35}] [expr {$a1+0.15}] [expr {$xc+0.35}] [expr {$b1-0.15}]
            R via2 [expr {$xc-0.35}] [expr {$a2+0.15}] [expr {$xc+0.35}] [expr {$b2-0.15}]
        }
    }
}

# ---- keepers and the HSK inverter chain: once, at the right end -------------
# Vertical Metal3 tracks (0.6 um, 1.2 um pitch) carry the nets the keepers
# share with the array; the slabs of PI, GP, NI, GN and R7's VSS strip run out
# to their tracks on Metal2. Each keeper device sits in one column at XD with
# its gate (top bar), drain (Metal2 over its middle) and source (bottom bar)
# lifted to Metal4 at XD-1.5 and run left to its track: no crossing by design.
set tnets {PI GP NI GN VSS HSK K1 K2 KN KM}
set k 0
foreach n $tnets { set tx($n) [expr {$XE + 3.0 + $k*1.2}] ; incr k }
set tx(VMID) [expr {$VR0 + 0.45}]
set XD [expr {$XE + 18.0}]
set XS [expr {$XD - 1.5}]
foreach n $tnets { R metal3 $tx($n) $vya [expr {$tx($n)+0.6}] $vyb }
foreach n {PI GP NI GN} {
    lassign $slab($n) a b
    R metal2 $SX1 $a [expr {$tx($n)+0.6}] $b
    R via2 [expr {$tx($n)+0.1}] [expr {$a+0.15}] [expr {$tx($n)+0.5}] [expr {$b-0.15}]
}
lassign [strip R7 VSS] a b
R metal2 $SX1 $a [expr {$tx(VSS)+0.6}] $b
R via2 [expr {$tx(VSS)+0.1}] [expr {$a+0.15}] [expr {$tx(VSS)+0.5}] [expr {$b-0.15}]

# lift a terminal at XS (M1 pad when m1 is set) to Metal4 and run it to its track
proc lift {net ya yb m1} {
    global XS tx
    set x [expr {$net eq "VMID" ? $tx(VMID) : $tx($net)}]
    if {$m1} { R via1 [expr {$XS+0.1}] [expr {$ya+0.1}] [expr {$XS+0.5}] [expr {$yb-0.1}] }
    R metal2 $XS $ya [expr {$XS+0.6}] $yb
    R via2 [expr {$XS+0.1}] [expr {$ya+0.1}] [expr {$XS+0.5}] [expr {$yb-0.1}]
    R metal3 $XS $ya [expr {$XS+0.6}] $yb
    R via3 [expr {$XS+0.1}] [expr {$ya+0.1}] [expr {$XS+0.5}] [expr {$yb-0.1}]
    R metal4 $x $ya [expr {$XS+0.6}] $yb
    R via3 [expr {$x+0.1}] [expr {$ya+0.1}] [expr {$x+0.5}] [expr {$yb-0.1}]
}

# one keeper device: nf fingers of wf, gate on top; tap (body tie, tied to the
# source bar) 0.6 um left of it unless notap
proc keeper {pol y0 nf wf G S D {notap 0}} {
    global XD XS SD L
    set pp [expr {$SD + $L}]
    set y1 [expr {$y0 + $wf}]
    lassign [mos $pol $XD $y0 $nf $wf top] gx0 gx1
    R metal1 $XS [expr {$y1+0.3}] $gx0 [expr {$y1+1.0}]
    lift $G [expr {$y1+0.3}] [expr {$y1+1.0}] 1
    # sources down to a bar
    set xl [expr {$XD + $nf*$pp + $SD/2.0 + 0.13}]
    for {set i 0} {$i <= $nf} {incr i 2} {
        set xc [expr {$XD + $i*$pp + $SD/2.0}]
        R metal1 [expr {$xc-0.13}] [expr {$y0-1.3}] [expr {$xc+0.13}] $y0
    }
    R metal1 $XS [expr {$y0-1.3}] [expr {$XD + $SD/2.0 + ($nf - $nf%2)*$pp + 0.13}] [expr {$y0-0.9}]
    lift $S [expr {$y0-1.3}] [expr {$y0-0.9}] 1
    # drains: Via1 at mid-height into a Metal2 wire
    set yc [expr {$y0 + $wf/2.0}]
    for {set i 1} {$i <= $nf} {incr i 2} {
        set xc [expr {$XD + $i*$pp + $SD/2.0}]
        R via1 [expr {$xc-0.1}] [expr {$yc-0.1}] [expr {$xc+0.1}] [expr {$yc+0.1}]
    }
    R metal2 $XS [expr {$yc-0.2}] [expr {$XD + $nf*$pp + $SD/2.0 + 0.13}] [expr {$yc+0.2}]
    lift $D [expr {$yc-0.2}] [expr {$yc+0.2}] 0
    if {!$notap} {
        set d [expr {$pol eq "n" ? "psd" : "nsd"}]
        set c [expr {$pol eq "n" ? "psc" : "nsc"}]
        set tx0 [expr {$XD - 1.1}]
        R $d $tx0 $y0 [expr {$tx0+0.5}] $y1
        R $c [expr {$tx0+0.17}] [expr {$y0+0.07}] [expr {$tx0+0.33}] [expr {$y1-0.07}]
        R metal1 [expr {$tx0+0.12}] [expr {$y0-1.3}] [expr {$tx0+0.38}] $y1
    }
    return $y1
}

# NI leaker: w 0.15 um, L 10 um (a long weak NMOS), drawn as a dog-bone: 0.4 um
# heads carry the contacts, 0.25 um necks keep the heads 0.25 um from the gate
proc leaker {y0 G S D} {
    global XD XS
    set x0 $XD
    R ndiff $x0 $y0 [expr {$x0+0.47}] [expr {$y0+0.4}]
    R ndiff [expr {$x0+0.47}] [expr {$y0+0.125}] [expr {$x0+10.97}] [expr {$y0+0.275}]
    R ndiff [expr {$x0+10.97}] $y0 [expr {$x0+11.44}] [expr {$y0+0.4}]
    R nfet [expr {$x0+0.72}] [expr {$y0+0.125}] [expr {$x0+10.72}] [expr {$y0+0.275}]
    R poly [expr {$x0+0.72}] [expr {$y0-0.055}] [expr {$x0+10.72}] [expr {$y0+0.125}]
    R poly [expr {$x0+0.72}] [expr {$y0+0.275}] [expr {$x0+10.72}] [expr {$y0+0.455}]
    set xm [expr {$x0+5.72}]
    R poly [expr {$xm-0.15}] [expr {$y0+0.455}] [expr {$xm+0.15}] [expr {$y0+1.1}]
    R pc [expr {$xm-0.08}] [expr {$y0+0.87}] [expr {$xm+0.08}] [expr {$y0+1.03}]
    foreach xc [list [expr {$x0+0.235}] [expr {$x0+11.205}]] {
        R ndc [expr {$xc-0.08}] [expr {$y0+0.12}] [expr {$xc+0.08}] [expr {$y0+0.28}]
    }
    # gate bar 0.8-1.5 above y0, Metal1 from XS to the pad
    R metal1 $XS [expr {$y0+0.8}] [expr {$xm+0.15}] [expr {$y0+1.5}]
    lift $G [expr {$y0+0.8}] [expr {$y0+1.5}] 1
    set xc [expr {$x0+0.235}]
    R metal1 [expr {$xc-0.13}] [expr {$y0-1.3}] [expr {$xc+0.13}] [expr {$y0+0.4}]
    R metal1 $XS [expr {$y0-1.3}] [expr {$xc+0.13}] [expr {$y0-0.9}]
    lift $S [expr {$y0-1.3}] [expr {$y0-0.9}] 1
    set xc [expr {$x0+11.205}]
    R metal1 [expr {$xc-0.13}] [expr {$y0}] [expr {$xc+0.13}] [expr {$y0+0.4}]
    R via1 [expr {$xc-0.1}] [expr {$y0+0.1}] [expr {$xc+0.1}] [expr {$y0+0.3}]
    R metal2 $XS [expr {$y0+0.0}] [expr {$xc+0.13}] [expr {$y0+0.4}]
    lift $D [expr {$y0+0.0}] [expr {$y0+0.4}] 0
    set tx0 [expr {$XD - 1.1}]
    R psd $tx0 $y0 [expr {$tx0+0.5}] [expr {$y0+0.4}]
    R psc [expr {$tx0+0.17}] [expr {$y0+0.12}] [expr {$tx0+0.33}] [expr {$y0+0.28}]
    R metal1 [expr {$tx0+0.12}] [expr {$y0-1.3}] [expr {$tx0+0.38}] [expr {$y0+0.4}]
    return [expr {$y0+1.5}]
}

# the HSK inverter chain, stage by stage: input, output, NMOS and PMOS width
# (sizes as schematic: MK1N/MK1P, MK2N/MK2P, MK3N/MK3P)
set chain {HSK K1 0.5 1.0  K1 K2 0.5 1.0  K2 KN 1.0 2.0}
# substrate NMOS group: leaker and the chain's NMOS
set y [expr {$y0(R8) + 1.5}]
set y [leaker $y VMID VSS NI]
foreach {in out wn wp} $chain {
    set y [expr {$y + 3.0}]
    set y [keeper n $y 1 $wn $in VSS $out]
}
# VMID n-well group: the chain's PMOS and the NI keeper MKN1/MKN2 (2 x 5 um
# fingers each = 10u ng=2 as in the schematic). MKN2's source is KM: no tap of
# its own, its well is tied by the others'.
set pya [expr {$y + 3.5}]
set y [expr {$pya - 3.0}]
foreach {in out wn wp} $chain {
    set y [expr {$y + 3.0}]
    set y [keeper p $y 1 $wp $in VMID $out]
}
set y [expr {$y + 3.0}]
set y [keeper p $y 2 5.0 GN VMID KM]
set y [expr {$y + 3.0}]
set y [keeper p $y 2 5.0 KN KM NI 1]
R nwell [expr {$XD - 1.6}] [expr {$pya - 1.8}] [expr {$XD + 2.2}] [expr {$y + 1.3}]
# PI keeper MKP in its own isolated p-well at VMID (2 x 5 um, as schematic)
set ya [expr {$y + 1.3 + 2.2}]
set ky [expr {$ya + 1.6 + 0.5 + 1.3}]
set ky1 [keeper n $ky 2 5.0 GP VMID PI]
set xa [expr {$XD - 3.9}] ; set xb [expr {$XD + 4.0}] ; set yb [expr {$ky1 + 1.0 + 1.2 + 1.6}]
R dnwell $xa $ya $xb $yb
R nwell $xa $ya $xb [expr {$ya+1.6}]
R nwell $xa [expr {$yb-1.6}] $xb $yb
R nwell $xa $ya [expr {$xa+1.6}] $yb
R nwell [expr {$xb-1.6}] $ya $xb $yb
set x [expr {$xa+0.55}]
R nsd $x [expr {$ya+0.55}] [expr {$x+0.5}] [expr {$yb-0.55}]
R nsc [expr {$x+0.17}] [expr {$ya+0.62}] [expr {$x+0.33}] [expr {$yb-0.62}]
R metal1 [expr {$x+0.05}] [expr {$ya+0.55}] [expr {$x+0.45}] [expr {$yb-0.55}]
# ring tie: Via1-Via3 on the ring's left side, Metal4 to the VMID strap
R via1 [expr {$x+0.15}] [expr {$ya+0.65}] [expr {$x+0.35}] [expr {$ya+1.05}]
R metal2 [expr {$x+0.05}] [expr {$ya+0.55}] [expr {$x+0.45}] [expr {$ya+1.15}]
R via2 [expr {$x+0.15}] [expr {$ya+0.65}] [expr {$x+0.35}] [expr {$ya+1.05}]
R metal3 [expr {$x+0.05}] [expr {$ya+0.55}] [expr {$x+0.45}] [expr {$ya+1.15}]
R via3 [expr {$x+0.15}] [expr {$ya+0.65}] [expr {$x+0.35}] [expr {$ya+1.05}]
R metal4 $tx(VMID) [expr {$ya+0.55}] [expr {$x+0.45}] [expr {$ya+1.15}]
R via3 [expr {$tx(VMID)+0.1}] [expr {$ya+0.65}] [expr {$tx(VMID)+0.5}] [expr {$ya+1.05}]

# ---- ports: labels on metal in the top cell -----------------------------------
proc port {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
}
foreach n {VIN LX VSS} {
    lassign $bus($n) a b
    port $n metal7 [expr {$SX0+1}] [expr {$a+1}] [expr {$SX0+3}] [expr {$b-1}]
}
port VMID metal3 $VL0 [expr {$vya+1}] $VL1 [expr {$vya+3}]
foreach n {GP GN GPI GNI} {
    lassign $slab($n) a b
    port $n metal2 $SX0 $a [expr {$SX0+1}] $b
}
port HSK metal3 $tx(HSK) [expr {$vya+1}] [expr {$tx(HSK)+0.6}] [expr {$vya+3}]

select top cell

# ---- write: Magic's own DRC count in the log, then the .mag and the GDS ------
drc on
drc catchup
drc check
drc catchup
puts "magic DRC count: [drc list count total]"
save bridge
gds write bridge
quit -noprompt
