# dcell: the delay cell of the MDLL ring (schematic: the dcell and dcell_inv subcircuits), drawn in Magic with the
# kit's device generators (sky130::sky130_fd_pr__nfet_01v8 / pfet_01v8, and nfet_01v8_lvt for the input pair) and
# explicit wires. Run in build/layout by `make build/layout/dcell.gds`; writes dcell.gds there.
#
# Floorplan (y up; the p side, out_p, at x < 0 and the n side, out_n, its mirror image about x = 0):
#   top      n-tap (VDD, left) and p-tap (VSS, right) rows; p2 p1 p0 lines
#            band-bit inverters: pfets on the p side, nfets mirrored on the n side, each over its slice's switches
#            pb0 pb1 pb2 lines over both sides; the latch's cross wiring in the centre gap
#   nwell    switch row: latch XMPX1/XMPX2 (four W = 2 cells a side), slice switches XMPS0/1/2 (W = 1.8 units)
#            load row:   B0 loads XMPL1/XMPL2 (three units a side, under the latch, their stripes joined to the
#                        latch's on li) and slice loads XMPL0/1/2 (W = 0.9 units), each under its switch and joined
#                        stripe to stripe (sp0..sp2, sn0..sn2); a met1 out bar through their gate contacts
#            n-tap row (VDD, li)
#   psub     p-tap row (VSS)
#            input pair XMN1 (A) / XMN2 (B) as A B B A about x = 0 (common centroid), each of the four two W = 2
#            cells sharing their drain (the kit's LVT nfet: each group's lvtn around its two gates, 0.52 um from
#            the next group's and 0.22 um under the p-tap row); out tracks at its top, cs at its bottom, gate
#            contacts and in_p bar below
#            tail switches XMS2 XMS2 XMS1 XMSB XMSB XMS0 XMSB XMS1 XMS2 XMS2 (W = 3 units), symmetric about x = 0
#            but for the middle pair (three B0 switches and one p0 switch have no mirror order in ten); each column
#            the mirror image of its neighbour (neighbours face cs stripe to cs stripe, leg to leg)
#            three rows of 20 tail units (W = 1, L = 0.5, vc contacts joined on top), one unit cell; each row's ten
#            drains (two units a drain) are t2 tb t1 t2 tb t0 t2 t1 tb t2, the middle row with the middle pair
#            swapped (t0 tb), so every row holds a third of every leg (tb 6, t0 2, t1 4, t2 8 units); t1's and t2's
#            centroids are the rows' centre, tb's 0.09 um and t0's 0.26 um off it (stripe pitch 0.79 um)
#            p-tap row (VSS)
# Speed: the fast nets (out_p, out_n, cs, the legs) carry as little wiring and junction as the rows allow. Devices
# on them have li stripes alone (the generator's met1 left off) with an mcon only where a wire lands; in the p rows
# and the pair, neighbouring cells of one slice or device share a stripe (their diffusions overlap), so two loads,
# two latch halves or two pair fingers share one drain, and the gate contacts of such a group are one poly and li
# strip (in the latch and the load groups one poly strip with one contact, on the inner cell). Every device is a kit
# generator cell (nf = 1 at L = 0.15; nf = 20 at L = 0.5); a device of m units is m cells (netgen merges them; the
# schematic keeps m = K, mult = K).
# Wires: met2 tracks over the devices (horizontal), met2/met3 for the vertical runs (out_p and out_n each one met2
# run from its out bar down to its pair track); VDD spine (met1) on the left edge, VSS spine (met1) on the right
# edge, p0..p2 on met3 along the right edge.

# start from an empty cell: a dcell.mag left by an earlier run would name generator cells that were never saved
if {[file exists dcell.mag]} { file delete dcell.mag }
load dcell
box 0 0 0 0

# ---- small drawing procs of this script (coordinates in um) ----
proc R {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a met1-met2 via at (x, y), each metal extended 0.03 um in one direction beyond the cut's enclosure
proc V1 {x y} {
    R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    R via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# a met2-met3 via at (x, y)
proc V2 {x y} {
    R metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    R metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    R via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# horizontal wire of width w centred on y; vertical wire of width w centred on x
proc H {layer x1 x2 y {w 0.2}} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    R $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]
}
proc VW {layer x y1 y2 {w 0.14}} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    R $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
}
# a met1 source/drain stripe of a generator device continued from y1 to y2 (stripe width 0.23)
proc S {x y1 y2} { VW metal1 $x $y1 $y2 0.23 }

# place a kit device (type n, p, or nlvt: the kit's LVT nfet) so that its diffusion's lower-left corner is at
# (xd, yd); gate contact on top (or at the bottom with bot = 1, none with bot = 2: its poly joined to a neighbour's).
# Offsets of the generator's cell (guard 0): nfet (and LVT nfet, whose generator places it alike) diffusion 0.13 um
# above its cell, pfet 0.18 um in from its nwell and 0.31 um (0.5 um with the contact below) above it.
# via = 0: the source/drain stripes are li alone (the generator's met1 and mcon left off), and the script puts an mcon
# pad (MC) only where a wire lands: less metal on the fast nets (outputs, tail node, legs)
proc DEV {name type w l xd yd {bot 0} {nf 1} {via 100}} {
    if {$type eq "n" || $type eq "nlvt"} {
        set dx 0; set dy [expr {$bot == 1 ? 0.44 : 0.13}]
    } elseif {$bot == 1} {
        set dx 0.18; set dy 0.5
    } else {
        set dx 0.18; set dy 0.31
    }
    box [expr {$xd-$dx}]um [expr {$yd-$dy}]um [expr {$xd-$dx}]um [expr {$yd-$dy}]um
    set topc [expr {$bot == 0}]
    set botc [expr {$bot == 1}]
    set gen [expr {$type eq "nlvt" ? "nfet_01v8_lvt" : "${type}fet_01v8"}]
    magic::gencell sky130::sky130_fd_pr__$gen $name w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc \
        viasrc $via viadrn $via
}
# an li-met1 contact on a li stripe at (x, y): mcon 0.17 um square, met1 0.23 x 0.29 um
proc MC {x y} {
    R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
# a diode load's li jumper: its drain stripe (li, centre xs) down onto its own gate contact below (device at xd,
# diffusion bottom y), clear of the source stripe by 0.22 um
proc LJ {xs xd y} {
    set xp [expr {$xd+0.365}]
    if {$xs > $xp} { set x1 [expr {$xp+0.085}]; set x2 [expr {$xs+0.085}] } else { set x1 [expr {$xs-0.085}]; set x2 [expr {$xp-0.085}] }
    R locali $x1 [expr {$y-0.405}] $x2 $y
    # the gate contact's met1, alone now, grown to the least met1 area (0.29 x 0.29 um)
    R metal1 [expr {$xp-0.145}] [expr {$y-0.495}] [expr {$xp+0.145}] [expr {$y-0.205}]
}
# stripe centres of an nf = 1 device at xd: left and right
proc SL {xd} { expr {$xd+0.145} }
proc SR {xd} { expr {$xd+0.585} }

# ---- rows (diffusion bottoms) ----
set yT3 4.6 ;  set yT2 8.2 ;  set yT1 11.8    ;# tail unit rows
set yW 13.6                                 ;# tail switches (W = 3)
set yP 20.1                                 ;# input pair (W = 2 cells, gate contacts below)
set yL 24.7                                 ;# loads (W = 0.9, gate contact below)
set yS 26.2                                 ;# switches (W = 1.8) and latch (W = 2 x 2)
set yI 31.1                                 ;# band-bit inverters (W = 0.42)
set XL -9.9 ;  set XR 9.9                   ;# VDD spine (left), VSS spine (right)

# ======================= wells and ties =======================
# nwell: the load and switch rows across the cell, the latch, the inverter pfets and the top n-tap on the left
R nwell -10.2 23.4 10.2 28.7
R nwell -10.2 28.7 1.9 33.8
# a tap row from x1 to x2 at y (0.5 um tall) with its met1 strip: k = n (well tie, VDD) or p (substrate tie, VSS)
proc TAP {k x1 x2 y} {
    R ${k}subdiff $x1 $y $x2 [expr {$y+0.5}]
    R ${k}subdiffcont [expr {$x1+0.1}] [expr {$y+0.165}] [expr {$x2-0.1}] [expr {$y+0.335}]
    R locali $x1 [expr {$y+0.08}] $x2 [expr {$y+0.42}]
    R viali [expr {$x1+0.1}] [expr {$y+0.165}] [expr {$x2-0.1}] [expr {$y+0.335}]
    R metal1 $x1 [expr {$y+0.1}] $x2 [expr {$y+0.4}]
}
# the same on li alone, its met1 contact only at its left end (under the VDD spine)
proc NTAPL {x1 x2 y} {
    R nsubdiff $x1 $y $x2 [expr {$y+0.5}]
    R nsubdiffcont [expr {$x1+0.1}] [expr {$y+0.165}] [expr {$x2-0.1}] [expr {$y+0.335}]
    R locali $x1 [expr {$y+0.08}] $x2 [expr {$y+0.42}]
    R viali [expr {$x1+0.1}] [expr {$y+0.165}] [expr {$x1+0.4}] [expr {$y+0.335}]
    R metal1 $x1 [expr {$y+0.1}] [expr {$x1+0.5}] [expr {$y+0.4}]
}
# a vertical substrate tie from y1 to y2 at x1 .. x2 (0.5 um wide)
proc PTAPV {x1 x2 y1 y2} {
    R psubdiff $x1 $y1 $x2 $y2
    R psubdiffcont [expr {$x1+0.165}] [expr {$y1+0.1}] [expr {$x2-0.165}] [expr {$y2-0.1}]
    R locali [expr {$x1+0.08}] $y1 [expr {$x2-0.08}] $y2
    R viali [expr {$x1+0.165}] [expr {$y1+0.1}] [expr {$x2-0.165}] [expr {$y2-0.1}]
    R metal1 [expr {$x1+0.1}] $y1 [expr {$x2-0.1}] $y2
}
NTAPL -9.97 9.5 23.6       ;# well tie under the load row (VDD; li, met1 only at the VDD spine: away from the out bars)
TAP n -9.97 1.5 33.1       ;# well tie over the inverter pfets (VDD)
TAP p -9.5 9.97 22.5       ;# substrate tie over the input pair (VSS)
TAP p 2.3 9.97 33.1       ;# substrate tie over the inverter nfets (VSS)
TAP p -9.2 9.97 2.0       ;# substrate tie under the tail rows (VSS)
PTAPV 9.65 10.15 2.0 23.0  ;# substrate tie beside the tail rows, tail switches and pair, right (VSS, under the spine)
PTAPV -9.2 -8.7 2.0 23.0   ;# the same on the left
VW metal1 $XL 23.7 33.5    ;# VDD spine
VW metal1 $XR 2.1 33.5     ;# VSS spine

# ======================= p rows (both sides) =======================
# Distances u from x = 0 (x = s u, s = -1 the p side, +1 the n side). Four slots a side, each a group of generator
# cells at a 0.44 um pitch that share their facing stripes (the diffusion of neighbours overlaps on the shared
# stripe), so that two loads share one drain: B0 (u = 0.6, three cells: VDD out VDD out; the latch above four W = 2
# cells on the same stripes and one more, VDD out VDD out VDD), p0 (u = 2.95, one cell: sp0 out), p1 (u = 3.98, two:
# sp1 out sp1), p2 (u = 5.45, four: sp2 out sp2 out sp2). The switches above are cut the same way (sp VDD sp ...),
# their stripes over the loads' stripes.
# A group's gate contacts (0.44 um apart) are merged into one poly and li strip: they are one net.
proc XD {s u} { expr {$s < 0 ? -$u-0.73 : $u} }
proc XU {s u} { expr {$s*$u} }
# a strip of poly and li over a group's gate contacts at distances g1 .. g2 (top = 1: above the diffusion at y)
proc PADS {s g1 g2 y top} {
    set x1 [XU $s [expr {$g1-0.165}]] ;  set x2 [XU $s [expr {$g2+0.165}]]
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$top} {
        R poly $x1 [expr {$y+0.155}] $x2 [expr {$y+0.485}]
        R locali $x1 [expr {$y+0.235}] $x2 [expr {$y+0.405}]
    } else {
        R poly $x1 [expr {$y-0.485}] $x2 [expr {$y-0.155}]
        R locali $x1 [expr {$y-0.405}] $x2 [expr {$y-0.235}]
    }
}
# a met1 bar over gate contacts at distances g1 .. g2, centred on y
proc GBAR {s g1 g2 y} {
    H metal1 [XU $s [expr {$g1-0.145}]] [XU $s [expr {$g2+0.145}]] $y 0.23
}
set uB0 0.6 ;  set uP0 2.95 ;  set uP1 3.98 ;  set uP2 5.45
set ysc [expr {$yL+0.7}]                    ;# the loads' source contacts
set yg [expr {$yS+1.8+0.32}]                ;# the switches' gate bars
foreach s {-1 1} sd {p n} {
    set P [expr {$s<0?1:2}]
    # --- switch row: latch (W = 8 a side: four W = 2 cells, li stripes), slice switches (W = 1.8 units) ---
    foreach i {0 1 2 3} { DEV XMPX${P}_$i p 2 0.15 [XD $s [expr {$uB0+0.44*$i}]] $yS [expr {$i ? 2 : 0}] 1 0 }
    DEV XMPS0$sd p 1.8 0.15 [XD $s $uP0] $yS
    foreach i {0 1} { DEV XMPS1${sd}_$i p 1.8 0.15 [XD $s [expr {$uP1+0.44*$i}]] $yS }
    foreach i {0 1 2 3} { DEV XMPS2${sd}_$i p 1.8 0.15 [XD $s [expr {$uP2+0.44*$i}]] $yS }
    # --- load row (W = 0.9 units, li stripes, gate contacts below) ---
    foreach i {0 1 2} { DEV XMPL${P}_$i p 0.9 0.15 [XD $s [expr {$uB0+0.44*$i}]] $yL [expr {$i ? 2 : 1}] 1 0 }
    DEV XMPL0$sd p 0.9 0.15 [XD $s $uP0] $yL 1 1 0
    foreach i {0 1} { DEV XMPL1${sd}_$i p 0.9 0.15 [XD $s [expr {$uP1+0.44*$i}]] $yL [expr {$i ? 2 : 1}] 1 0 }
    foreach i {0 1 2 3} { DEV XMPL2${sd}_$i p 0.9 0.15 [XD $s [expr {$uP2+0.44*$i}]] $yL [expr {$i ? 2 : 1}] 1 0 }
    # merged gate contacts: loads (below; one contact a group, on its inner cell: the group's gates on one poly
    # strip, its drains on one li strip) and switches (above)
    PADS $s 0.965 1.845 $yL 0
    PADS $s 4.345 4.785 $yL 0
    PADS $s 5.815 7.135 $yL 0
    foreach {g1 g2} {0.965 1.845 4.345 4.785 5.815 7.135} {
        R poly [XU $s [expr {$g1-0.075}]] [expr {$yL-0.2}] [XU $s [expr {$g2+0.075}]] [expr {$yL-0.08}]  ;# onto the gate ends
    }
    PADS $s 4.345 4.785 [expr {$yS+1.8}] 1
    # the latch's four gates: one contact (the inner cell's), the others joined to it by a poly strip over their ends
    R poly [XU $s 0.8] [expr {$yS+2.08}] [XU $s 2.36] [expr {$yS+2.485}]
    PADS $s 5.815 7.135 [expr {$yS+1.8}] 1
    # --- B0 and the latch: each B0 load stripe joined on li across the gap to the latch stripe over it (VDD 0.745
    # and 1.625, the shared drains 1.185 and 2.065: no met1 on the out stripes); the latch's VDD stripes (0.745,
    # 1.625, 2.505) up to the VDD track ---
    foreach u {0.745 1.185 1.625 2.065} {
        R locali [expr {[XU $s $u]-0.085}] [expr {$yL+0.8}] [expr {[XU $s $u]+0.085}] [expr {$yS+0.1}]
    }
    foreach u {0.745 1.625 2.505} { MC [XU $s $u] [expr {$yS+0.25}] }
    # --- slices: each switch's sp stripe joined to the load's sp stripe under it ---
    foreach u {3.095 4.125 5.005 5.595 6.475 7.355} {
        MC [XU $s $u] $ysc
        S [XU $s $u] [expr {$ysc-0.145}] $yS
    }
    # --- diode loads: each drain stripe down on li onto the gate contacts under it ---
    foreach u {1.185 2.065 4.565 6.035 6.915} {
        R locali [expr {[XU $s $u]-0.085}] [expr {$yL-0.405}] [expr {[XU $s $u]+0.085}] $yL
    }
    LJ [XU $s 3.535] [XD $s $uP0] $yL
    # --- out bar: a met1 bar through the load groups' gate contacts (out_p on the p side, out_n on the n side) ---
    GBAR $s 0.965 5.815 [expr {$yL-0.32}]
    # --- tracks over the switch row: VDD (sources), sp1 / sn1, sp2 / sn2 ---
    foreach u {0.745 1.625 2.505 3.535 4.565 6.035 6.915} { V1 [XU $s $u] [expr {$yS+0.25}] }
    foreach u {4.125 5.005} { V1 [XU $s $u] [expr {$yS+0.71}] }
    H metal2 [XU $s 4.125] [XU $s 5.005] [expr {$yS+0.71}]
    foreach u {5.595 6.475 7.355} { V1 [XU $s $u] [expr {$yS+1.17}] }
    H metal2 [XU $s 5.595] [XU $s 7.355] [expr {$yS+1.17}]
    # --- switch gates: pb1 bar over the p1 pair, pb2 bar over the p2 group with its riser at its first gate ---
    GBAR $s 4.345 4.785 $yg
    GBAR $s 5.815 7.135 $yg
    VW metal1 [XU $s 5.815] [expr {$yS+2.005}] [expr {$yS+3.72+0.16}] 0.26
    V1 [XU $s 5.815] [expr {$yS+3.72}]
}
# VDD track over the switch row, across both sides, to the VDD spine
H metal2 $XL [XU 1 6.915] [expr {$yS+0.25}]
V1 $XL [expr {$yS+0.25}]

# ---- latch cross wiring (each latch drain is its shared middle stripe at u = 1.185) ----
# XMPX1's gate (left contacts) to out_n (XMPX2's drain): met2 at the contacts' height, down onto the stripe
V1 -0.965 [expr {$yS+2.32}]
H metal2 -1.125 1.315 [expr {$yS+2.32}] 0.26
VW metal2 1.185 [expr {$yS+1.75}] [expr {$yS+2.45}] 0.26
MC 1.185 [expr {$yS+1.75}]; V1 1.185 [expr {$yS+1.75}]
# XMPX2's gate (right contacts) to out_p (XMPX1's drain): met1 through the centre
H metal1 -0.07 1.11 [expr {$yS+2.32}] 0.23
VW metal1 0 [expr {$yS+0.9}] [expr {$yS+2.435}]
H metal1 -1.30 0.07 [expr {$yS+1.0}] 0.2
MC -1.185 [expr {$yS+1.0}]

# ======================= band-bit inverters =======================
# inverter k: pfet on the p side, nfet mirrored on the n side, at u = 3.17, 4.2, 5.23 (source VDD / VSS outer,
# drain pb_k inner, gate p_k on top); drains k = 0, 1 straight down onto their slice switch's gate contact
set uinv {3.17 4.2 5.23}
foreach k {0 1 2} {
    set u [lindex $uinv $k]
    DEV XIN${k}_p p 0.42 0.15 [XD -1 $u] $yI
    DEV XIN${k}_n n 0.42 0.15 [XD 1 $u] $yI
    foreach s {-1 1} {
        # source down to the VDD / VSS line
        S [XU $s [expr {$u+0.585}]] [expr {$yS+4.2-0.16}] $yI
        V1 [XU $s [expr {$u+0.585}]] [expr {$yS+4.2}]
        # drain down to the pb_k line (k = 0, 1: onto the slice switch's gate contact, k = 2: to the line only)
        set ypb [expr {$yS+2.8+0.46*$k}]
        set xdr [XU $s [expr {$u+0.145}]]
        if {$k < 2} { S $xdr [expr {$yS+2.005}] $yI } else { S $xdr [expr {$ypb-0.16}] $yI }
        V1 $xdr $ypb
    }
}
H metal2 $XL [XU -1 3.755] [expr {$yS+4.2}]    ;# VDD line of the inverter pfets
V1 $XL [expr {$yS+4.2}]
H metal2 [XU 1 3.755] $XR [expr {$yS+4.2}]     ;# VSS line of the inverter nfets
V1 $XR [expr {$yS+4.2}]
# pb lines over both sides
H metal2 -3.315 3.315 [expr {$yS+2.8}]
H metal2 -4.345 4.345 [expr {$yS+3.26}]
H metal2 -5.815 5.815 [expr {$yS+3.72}] 0.26   ;# as wide as the vias on it (the drain and riser vias 0.44 apart)
# p_k lines: pfet and nfet gate contacts joined (p0 at the contacts, p1 and p2 on risers), out to the right edge
set xpv {10.6 11.3 12.0}
foreach k {0 1 2} {
    set ug [expr {[lindex $uinv $k]+0.365}]
    set yk [expr {$yI+0.75+0.46*$k}]
    foreach s {-1 1} {
        set x [XU $s $ug]
        if {$k > 0} { VW metal1 $x [expr {$yI+0.58}] [expr {$yk+0.16}] 0.26 }
        V1 $x $yk
    }
    H metal2 [XU -1 $ug] [expr {[lindex $xpv $k]+0.185}] $yk 0.26
    V2 [lindex $xpv $k] $yk
}

# ======================= input pair =======================
# A = XMN1 (gate in_p, drain out_n), B = XMN2 (gate in_n, drain out_p), as A B B A about x = 0 (common centroid);
# each of the four a pair of W = 2 cells that share their drain (cs out cs), gate contacts below the diffusion.
# The pair sits just under the substrate tie, its out tracks at the top (short runs up to the out bars), the cs
# track at the bottom; stripes are li alone with one contact each at its track.
set yP2 $yP
set ytop [expr {$yP2+2.0}]
foreach {nm x0} {XMN1a -2.79 XMN2a -1.32 XMN2b 0.15 XMN1b 1.62} {
    DEV ${nm}_0 nlvt 2 0.15 $x0 $yP2 1 1 0
    DEV ${nm}_1 nlvt 2 0.15 [expr {$x0+0.44}] $yP2 1 1 0
}
set ycs [expr {$yP2+0.35}] ;  set yon [expr {$ytop-0.85}] ;  set yop [expr {$ytop-0.35}]
foreach x {-2.645 -1.765 -1.175 -0.295 0.295 1.175 1.765 2.645} { MC $x $ycs; V1 $x $ycs }
H metal2 -2.645 2.645 $ycs
foreach x {-2.205 2.205} { MC $x $yon; V1 $x $yon }
foreach x {-0.735 0.735} { MC $x $yop; V1 $x $yop }
# out wires: each side's out bar under the load row down a met2 run at x = -1.2 / +1.2 to its pair track
set yb [expr {$yL-0.32}]
V1 -1.2 $yb ;  V1 1.2 $yb
VW metal2 -1.2 $yb $yop 0.26
VW metal2 1.2 $yb $yon 0.26
H metal2 -1.33 0.735 $yop
H metal2 -2.205 2.205 $yon
# gates: B's four contacts one poly and li strip (in_n, with its via at x = 0); A's contacts merged a device,
# each device's strip down on met1 to the in_p bar under the pair
set ypc [expr {$yP2-0.275}]
R poly -1.12 [expr {$yP2-0.44}] 1.12 [expr {$yP2-0.11}]
R locali -1.12 [expr {$yP2-0.36}] 1.12 [expr {$yP2-0.19}]
foreach x {-2.205 2.205} {
    R poly [expr {$x-0.385}] [expr {$yP2-0.44}] [expr {$x+0.385}] [expr {$yP2-0.11}]
    R locali [expr {$x-0.385}] [expr {$yP2-0.36}] [expr {$x+0.385}] [expr {$yP2-0.19}]
    R metal1 [expr {$x-0.365}] [expr {$ypc-0.115}] [expr {$x+0.365}] [expr {$ypc+0.115}]
    VW metal1 $x [expr {$ypc-0.6}] $ypc 0.23
}
set yip [expr {$ypc-0.6}]
H metal1 -2.32 2.32 $yip 0.23
MC 0 $ypc ;  V1 0 $ypc
# B's own contacts' met1 grown to the least met1 area
foreach x {-0.955 -0.515 0.515 0.955} { R metal1 [expr {$x-0.145}] [expr {$yP2-0.45}] [expr {$x+0.145}] [expr {$yP2-0.16}] }
# cs straight down to the tail switches' cs track on met3 (x = 0 lies between the two middle columns' leg stripes)
V2 0 $ycs
VW metal3 0 [expr {$yW+2.6}] $ycs 0.33

# ======================= tail switches =======================
# ten columns at x = -4.5 .. 4.5 (pitch 1): gates p2 p2 p1 en en p0 en p1 p2 p2, legs t2 t2 t1 tb tb t0 tb t1 t2 t2,
# mirror images about x = 0 but for the middle pair (en, p0: three B0 switches and one p0 switch have no mirror
# order in ten columns); each column the mirror image of its neighbour, so that neighbours face each other with two
# cs stripes or two leg stripes (no cs stripe beside another column's leg stripe)
set gk {p2 p2 p1 en en p0 en p1 p2 p2}
set tk {t2 t2 t1 tb tb t0 tb t1 t2 t2}
set nk {XMS2a XMS2b XMS1a XMSBa XMSBb XMS0 XMSBc XMS1b XMS2c XMS2d}
array set ytr [list cs [expr {$yW+2.6}] tb [expr {$yW+2.14}] t0 [expr {$yW+1.68}] t1 [expr {$yW+1.22}] t2 [expr {$yW+0.76}]]
array set ygt [list p0 [expr {$yW+3.7}] en [expr {$yW+4.16}] p1 [expr {$yW+4.62}] p2 [expr {$yW+5.08}]]
array set xv {t2 -2.1 tb -1.4 t1 1.25 t0 2.0}
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$i-4.5}]
    set xd [expr {$x-0.365}]
    DEV [lindex $nk $i] n 3 0.15 $xd $yW 0 1 0
    if {$i % 2 == 0} { set xc [SL $xd]; set xt [SR $xd] } else { set xc [SR $xd]; set xt [SL $xd] }
    MC $xc $ytr(cs); V1 $xc $ytr(cs)
    MC $xt $ytr([lindex $tk $i]); V1 $xt $ytr([lindex $tk $i])
    # gate riser to its line
    set g [lindex $gk $i]
    VW metal1 $x [expr {$yW+3.16}] [expr {$ygt($g)+0.16}] 0.26
    V1 $x $ygt($g)
}
H metal2 -4.72 4.72 $ytr(cs)
V2 0 $ytr(cs)
H metal2 -4.28 4.28 $ytr(t2)
H metal2 -1.72 1.72 $ytr(tb)
H metal2 0.28 2.0 $ytr(t0)
H metal2 -2.28 2.28 $ytr(t1)
foreach t {t2 tb t1 t0} { V2 $xv($t) $ytr($t) }
# gate lines out to the right: p0 p1 p2 to the met3 runs from the inverters, en to its port
H metal2 0.5 [expr {[lindex $xpv 0]+0.185}] $ygt(p0) 0.26
H metal2 -1.5 9.5 $ygt(en) 0.26
H metal2 -2.5 [expr {[lindex $xpv 1]+0.185}] $ygt(p1) 0.26
H metal2 -4.5 [expr {[lindex $xpv 2]+0.185}] $ygt(p2) 0.26
foreach k {0 1 2} p {p0 p1 p2} {
    V2 [lindex $xpv $k] $ygt($p)
    VW metal3 [lindex $xpv $k] $ygt($p) [expr {$yI+0.75+0.46*$k}] 0.33
}

# ======================= tail unit rows =======================
# three identical rows of 20 units (W = 1, L = 0.5), stripes j = 0..20 at x = -7.9 + 0.79 j:
# sources (even j) on the VSS track over the row, drains (odd j) down to the leg tracks below the row; stripes li
# with one contact each (the source's at its VSS via, the drain's at the row's bottom). Each row's ten drains (two
# units a drain) hold a third of every leg (tb 6, t0 2, t1 4, t2 8 units): t2 tb t1 t2 tb t0 t2 t1 tb t2, mirror
# images about the row's centre but for the middle pair (tb 3 and t0 1 drains have no mirror order in ten), which
# the middle row swaps (t0 tb), so the three rows leave tb's centroid 0.09 um and t0's 0.26 um off the centre
set drA {t2 tb t1 t2 tb t0 t2 t1 tb t2}
set drB {t2 tb t1 t2 t0 tb t2 t1 tb t2}
array set dy {t2 0.45 tb 0.91 t1 1.37 t0 1.83}
set xv0 -8.32                               ;# the vc run, left of the rows
foreach yt [list $yT1 $yT2 $yT3] r {1 2 3} dr [list $drA $drB $drA] {
    DEV XMT_row$r n 1 0.5 -8.045 $yt 0 20 0
    array unset xs
    for {set j 0} {$j <= 20} {incr j} {
        set x [expr {-7.9+0.79*$j}]
        if {$j % 2 == 0} {
            MC $x [expr {$yt+0.5}]; V1 $x [expr {$yt+0.5}]
        } else {
            set t [lindex $dr [expr {($j-1)/2}]]
            lappend xs($t) $x
            set y [expr {$yt-$dy($t)}]
            MC $x [expr {$yt+0.15}]
            S $x [expr {$y-0.16}] [expr {$yt+0.295}]
            V1 $x $y
        }
    }
    H metal2 -7.9 $XR [expr {$yt+0.5}]
    V1 $XR [expr {$yt+0.5}]
    # each leg's track from its first to its last drain, and out to its met3 run
    foreach t {t2 tb t1 t0} {
        set xx [concat $xs($t) $xv($t)]
        H metal2 [tcl::mathfunc::min {*}$xx] [tcl::mathfunc::max {*}$xx] [expr {$yt-$dy($t)}]
        V2 $xv($t) [expr {$yt-$dy($t)}]
    }
    # vc: the row's gate contacts joined on top, out to the vc run at the left
    H metal1 [expr {$xv0-0.07}] 7.735 [expr {$yt+1.275}] 0.23
}
VW metal1 $xv0 [expr {$yT3+1.16}] [expr {$yT1+1.39}]
# leg runs on met3 from the switch row down through the three rows
foreach t {t2 tb t1 t0} { VW metal3 $xv($t) [expr {$yT3-$dy($t)}] $ytr($t) 0.33 }

# ======================= ports, in the schematic's order =======================
proc PORT {name idx layer x y} {
    box [expr {$x-0.07}]um [expr {$y-0.07}]um [expr {$x+0.07}]um [expr {$y+0.07}]um
    label $name c $layer
    port make $idx
}
PORT in_p  1 metal1 -1.0 $yip
PORT in_n  2 metal2 0 $ypc
PORT out_p 3 metal2 -1.2 23.5
PORT out_n 4 metal2 1.2 23.5
PORT vc    5 metal1 $xv0 [expr {$yT2+0.5}]
PORT p2    6 metal3 [lindex $xpv 2] 25.0
PORT p1    7 metal3 [lindex $xpv 1] 25.0
PORT p0    8 metal3 [lindex $xpv 0] 25.0
PORT en    9 metal2 9.3 $ygt(en)
PORT VDD  10 metal1 $XL 28.0
PORT VSS  11 metal1 $XR 7.0

select top cell
gds write dcell.gds
quit -noprompt
