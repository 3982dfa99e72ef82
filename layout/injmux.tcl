# injmux: the injection mux of analog/injmux.spice (subckt injmux with its injmux_inv x4 and injmux_invg), drawn in
# Magic with the kit's device generators (each device in its own tap ring: p-tap = VSS beside every nfet, n-tap =
# VDD beside every pfet) and explicit wires. Run by `make build/layout/injmux.gds` in build/layout.
#
# Floorplan, bottom to top (x = 0 is the mirror axis: ref half on the left, fb half on the right):
#   row 1  nfet   tail leg XMT2 (24 units W=1 L=0.5, one generator of 24 fingers), VSS rail at its ring
#   row 2  nfet   tail legs XMT1 (12) | XMT0 (6) | XMTB (18, B0 = 3); vc on one met1 bar over rows 1 and 2
#   row 3  nfet   tail leg switches XMS1 (2) | XMS2 (4) | XMS0 (1) | XMSB (3) (units of W=3); channel above: p1, p2, p0
#   row 4  nfet   select switches XMSR XMSR2 | XMSF2 XMSF (mirror images); channel above: selpb
#   row 5  nfet   gate switches TGNn PDn TGNp PDp (lvt, 2 fingers, input on the shared strip) | the four W=8 devices as eight W=4 pieces in the order
#                 R1 R2 R2 R1 | ISGn | F1 F2 F2 F1 (each pair common-centroid, the fb half the ref half's mirror
#                 image) | mirror of the gate switches; at the right end the nfets of XISP and XIN0..2
#   row 6  pfet   TGPn TGPp (above their nfets) | ISGp | mirror; inverter pfets above their nfets; sel tracks
#                 (selpg on the ref side only: the fb gate switches are tied on, their gates to the nearest rails)
#   row 7  pfet   band-slice switches XMPS0..2 (p side left, n side right); channel below: out buses, pb0..2
#   row 8  pfet   latch XMPX1 | XMPX2 (W=8, one finger each) in the middle, diode loads XMPL1/XMPL2 (3 fingers of
#                 the 0.9 um unit), slice loads above their switches
# Sources and drains: li stripes alone, with an mcon only where a wire lands (less metal on out_p / out_n, ct, csf /
# csr and the gate nets), except the tail legs of rows 1 and 2 and the band-bit and select inverters.
# Wiring: met2 horizontal tracks and short stubs, met3 verticals between rows,
# met1 rails on the rings' bottom edges to a VSS spine (rows 1-5) and a VDD spine (rows 6-8) at the right edge.

# gate switch and select inverter widths, as in analog/injmux.spice (a change there is one line here)
set W_TGN 0.5     ;# XTGNfp XTGNfn (lvt nfet, L=0.15): a finger of nf = 2, 1 um in all
set W_TGP 1.0     ;# XTGPfp XTGPfn (pfet, L=0.15): a finger of nf = 2, 2 um in all
set W_TGNr 0.45   ;# XTGNp XTGNn: 0.9 um in all (the ref path's window trim, analog/injmux.spice)
set W_TGPr 0.9    ;# XTGPp XTGPn: 1.8 um in all
set W_CS 1.0      ;# XCSp XCSn (pfet, L=0.15, one finger): the window load's switches
set W_CC 0.7      ;# XCCp XCCn (pfet, one finger): the window load's MOS capacitors
set L_CC 0.5      ;# its length
set W_ISGN 3.0    ;# injmux_invg nfet (one finger)
set W_ISGP 3.0    ;# injmux_invg pfet, a finger: nf = 2 (6 um), so row 6 stays as low as the nfet row

# start from an empty cell (a .mag left by an older run would point at generator cells that are not on disk)
foreach f [glob -nocomplain injmux.mag] { file delete $f }
load injmux
box 0 0 0 0

# ---- small helpers: a rectangle in um, vias, wires (every wire below names its end points) ----
proc um {v} { return "[format %.3f $v]um" }
proc rect {layer x1 y1 x2 y2} {
  box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}
# via1 with met1 long in y (on a source/drain strip) or in x (on a gate pad)
proc v1v {x y} {
  rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v1h {x y} {
  rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
  rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# a device drawn with li stripes alone (no met1 strip, no mcon on its sources and drains): li-met1-met2 at one
# point of a stripe, where its wire lands
set LI {viasrc 0 viadrn 0}
proc lv1 {x y} {
  rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
  v1v $x $y
}
# li-met1 alone (a tie's landing on a li stripe)
proc mc {x y} {
  rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
  rect m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# via2 (met2 to met3)
proc v2 {x y} {
  rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
  rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# wires: met2 horizontal / vertical (0.2 wide), met3 vertical (0.3 wide), met1 horizontal (0.23 wide)
proc h2 {x1 x2 y} { rect m2 $x1 [expr {$y-0.1}] $x2 [expr {$y+0.1}] }
proc w2 {x y1 y2} { rect m2 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2 }
proc w3 {x y1 y2} { rect m3 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc h1 {x1 x2 y} { rect m1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}] }

# ---- device placement: one kit generator a device, centred at x = cx, its ring's bottom edge centred at y = yr ----
# G(name) = cx cy w l nf pitch hw kind; columns (source/drain strips) c0..c_nf from left, gates g0..g_nf-1
proc dev {name kind w l nf cx yr {opts {}}} {
  global G
  box 0 0 0 0
  # kind nfet, pfet or nfet_lvt (the kit's lvt device, its own generator)
  set dn [string map {_lvt ""} $kind]_01v8[expr {[string match *_lvt $kind] ? "_lvt" : ""}]
  eval magic::gencell sky130::sky130_fd_pr__${dn} $name w $w l $l nf $nf guard 1 viagb 100 $opts
  select cell $name
  set b [box values]
  set hw [expr {([lindex $b 2]-[lindex $b 0])*0.005/2}]
  set hh [expr {([lindex $b 3]-[lindex $b 1])*0.005/2}]
  set cy [expr {$yr + $hh - 0.265}]
  move to [um [expr {$cx-$hw}]] [um [expr {$cy-$hh}]]
  set p [pitch $l $nf]
  set G($name) [list $cx $cy $w $l $nf $p $hw $kind $yr]
  # L = 0.15: each gate pad grown outward to the met1 minimum area; with several fingers a poly bar joins all
  # gates above the diffusion (odd gates have their contact on top, even ones at the bottom) and a met1 bar the
  # top pads
  if {$l < 0.3} {
    for {set j 0} {$j < $nf} {incr j} {
      set x [gx $name $j]
      if {$nf == 1 || $j % 2 == 1} {
        rect m1 [expr {$x-0.145}] [expr {[padT $name]-0.115}] [expr {$x+0.145}] [expr {[padT $name]+0.185}]
      }
      if {$nf == 1 || $j % 2 == 0} {
        rect m1 [expr {$x-0.145}] [expr {[padB $name]-0.185}] [expr {$x+0.145}] [expr {[padB $name]+0.115}]
      }
    }
    if {$nf > 1} {
      set top [expr {$cy + $w/2.0}]
      rect poly [expr {[gx $name 0]-0.075}] [expr {$top+0.11}] [expr {[gx $name [expr {$nf-1}]]+0.165}] [expr {$top+0.44}]
      if {$nf > 2} { h1 [expr {[gx $name 1]-0.145}] [expr {[gx $name [expr {$nf-1}]]+0.145}] [padT $name] }
    }
  } elseif {$nf > 1} {
    # L = 0.5: every gate has a top pad; one met1 bar joins them
    h1 [expr {[gx $name 0]-0.23}] [expr {[gx $name [expr {$nf-1}]]+0.23}] [padT $name]
  }
}
proc gv {name i} { global G; return [lindex $G($name) $i] }
proc cx {name} { return [gv $name 0] }
proc cy {name} { return [gv $name 1] }
proc yr {name} { return [gv $name 8] }
proc col {name i} { return [expr {[gv $name 0] + ($i - [gv $name 4]/2.0)*[gv $name 5]}] }
proc gx {name j} { return [expr {[gv $name 0] + ($j - ([gv $name 4]-1)/2.0)*[gv $name 5]}] }
proc lo {name} { return [expr {[gv $name 1] - [gv $name 2]/2.0}] }
proc hi {name} { return [expr {[gv $name 1] + [gv $name 2]/2.0}] }
proc padT {name} { return [expr {[hi $name] + 0.275}] }
proc padB {name} { return [expr {[lo $name] - 0.275}] }
# ring side centre lines
proc ringL {name} { return [expr {[gv $name 0] - [gv $name 6] + 0.265}] }
proc ringR {name} { return [expr {[gv $name 0] + [gv $name 6] - 0.265}] }
# a column tied to its own ring: the outer column by a met1 L over the ring side down to the ring's bottom met1,
# an inner one by a met2 drop
proc tieL {name} {
  h1 [ringL $name] [col $name 0] [cy $name]
  rect m1 [expr {[ringL $name]-0.115}] [yr $name] [expr {[ringL $name]+0.115}] [cy $name]
}
proc tieR {name} {
  h1 [col $name [gv $name 4]] [ringR $name] [cy $name]
  rect m1 [expr {[ringR $name]-0.115}] [yr $name] [expr {[ringR $name]+0.115}] [cy $name]
}
proc tieD {name i} {
  set x [col $name $i]
  v1v $x [expr {[lo $name]+0.16}]
  v1h $x [yr $name]
  w2 $x [yr $name] [expr {[lo $name]+0.16}]
}
# half width of a generated device's cell (its ring outer edge is 0.18 inside): nf pitches and 0.835
proc pitch {l nf} { if {$l > 0.3} { return [expr {$l+0.29}] } elseif {$nf == 1} { return 0.44 } else { return 0.48 } }
proc hwof {l nf} { return [expr {$nf*[pitch $l $nf]/2.0 + 0.835}] }
# centre distance of two neighbours (l1 nf1, l2 nf2) whose rings are gap apart
proc sp {l1 nf1 l2 nf2 gap} { return [expr {[hwof $l1 $nf1] + [hwof $l2 $nf2] - 0.36 + $gap}] }

# ---- row heights (ring bottom centre lines) and track levels ----
set y1 0.0
set y2 [expr {$y1 + 3.27}]
set y3 [expr {$y2 + 3.27}]
set y4 [expr {$y3 + 7.3}]
set y5 [expr {$y4 + 9.0}]
set y6 [expr {$y5 + 6.55}]
set yL  [expr {$y6 + max($W_TGP, $W_ISGP) + 2.3}]   ;# selpg track above the row-6 pfets
set yU  [expr {$yL + 0.6}]                          ;# sel_p track
set yBp [expr {$yU + 0.7}]                          ;# out_p bus
set yBn [expr {$yU + 1.3}]                          ;# out_n bus
set yPB(0) [expr {$yU + 1.9}]
set yPB(1) [expr {$yU + 2.5}]
set yPB(2) [expr {$yU + 3.1}]
set y7 [expr {$yU + 3.7}]
set y8 [expr {$y7 + 4.2}]
set XR 33.2      ;# VSS / VDD spines
set XV -16.0     ;# vc's met1 link between rows 1 and 2

# ================= row 1: tail leg XMT2 (4 x M = 24 units of the tail unit W=1 L=0.5) =================
dev XMT2 nfet 1 0.5 24 0 $y1
for {set i 0} {$i <= 24} {incr i 2} { tieD XMT2 $i }                                   ;# sources to VSS
for {set i 1} {$i <= 23} {incr i 2} { v1v [col XMT2 $i] [expr {[hi XMT2]-0.16}] }     ;# drains: t2
h2 [col XMT2 1] [col XMT2 23] [expr {[hi XMT2]-0.16}]
h1 $XV [expr {[gx XMT2 0]-0.23}] [padT XMT2]                                          ;# vc bar to the link

# ================= row 2: tail legs XMT1 (12) | XMT0 (6) | XMTB (12) =================
set xT [sp 0.5 12 0.5 6 0.4]
dev XMT1 nfet 1 0.5 12 [expr {-$xT}] $y2
dev XMT0 nfet 1 0.5 6 0 $y2
dev XMTB nfet 1 0.5 18 [expr {[sp 0.5 18 0.5 6 0.4]}] $y2    ;# B0 = 3: 18 units, its gap to XMT0 as XMT1's
foreach d {XMT1 XMT0 XMTB} {
  set nf [gv $d 4]
  for {set i 0} {$i <= $nf} {incr i 2} { tieD $d $i }
  for {set i 1} {$i < $nf} {incr i 2} { v1v [col $d $i] [expr {[hi $d]-0.16}] }
  h2 [col $d 1] [col $d [expr {$nf-1}]] [expr {[hi $d]-0.16}]                         ;# t1 / t0 / tb
}
h1 $XV [expr {[gx XMTB 17]+0.23}] [padT XMT1]                                         ;# vc bar over the row
rect m1 [expr {$XV-0.15}] [expr {[padT XMT2]-0.115}] [expr {$XV+0.15}] [expr {[padT XMT1]+0.115}] ;# vc link

# ================= row 3: tail leg switches (units of W=3 L=0.15) =================
dev XMS1 nfet 3 0.15 2 [expr {-$xT}] $y3 $LI
dev XMS2 nfet 3 0.15 4 -4.4 $y3 $LI
dev XMS0 nfet 3 0.15 1 0 $y3 $LI
dev XMSB nfet 3 0.15 3 $xT $y3 $LI
set yt3 [expr {[lo XMS2]+0.315}]    ;# t-node tracks
set yc3 [expr {[hi XMS2]-0.385}]    ;# ct track
foreach d {XMS1 XMS2 XMS0 XMSB} {
  set nf [gv $d 4]
  for {set i 0} {$i <= $nf} {incr i} {
    if {$i % 2 == 0} { lv1 [col $d $i] $yt3 } else { lv1 [col $d $i] $yc3 }
  }
  if {$nf > 1} { h2 [col $d 0] [col $d [expr {$nf - $nf % 2}]] $yt3 }
}
h2 [col XMS0 0] 0 $yt3
h2 [col XMS1 1] [col XMSB 3] $yc3                                                     ;# ct
# t-node links from rows 1 and 2 (met3)
foreach {x d} [list [col XMS2 0] XMT2 [expr {-$xT}] XMT1 0 XMT0 $xT XMTB] {
  v2 $x [expr {[hi $d]-0.16}]; v2 $x $yt3; w3 $x [expr {[hi $d]-0.16}] $yt3
}
# gates: p1 p2 p0 up to the channel tracks (leftmost highest), en labelled on XMSB's pad
set yP(0) [expr {$y3 + 5.3}]
set yP(2) [expr {$y3 + 5.9}]
set yP(1) [expr {$y3 + 6.5}]
foreach {d k} {XMS1 1 XMS2 2 XMS0 0} {
  set x [expr {[gv $d 4] == 1 ? [gx $d 0] : [gx $d 1]}]
  v1h $x [padT $d]; w2 $x [padT $d] $yP($k)
  set xP($k) $x
}

# ================= row 4: select switches, the fb side the ref side's mirror image =================
set xS2 [expr {[hwof 0.15 1] - 0.18 + 0.5}]
set xS  [expr {$xS2 + [sp 0.15 1 0.15 4 0.4]}]
dev XMSR  nfet 6 0.15 4 [expr {-$xS}] $y4 $LI
dev XMSR2 nfet 3 0.15 1 [expr {-$xS2}] $y4 $LI
dev XMSF2 nfet 3 0.15 1 $xS2 $y4 $LI
dev XMSF  nfet 6 0.15 4 $xS $y4 $LI
set yc4 [expr {[lo XMSR]+0.315}]    ;# ct
set ys4 [expr {[lo XMSR]+2.515}]    ;# csr / csf
foreach s {-1 1} big {XMSR XMSF} small {XMSR2 XMSF2} {
  for {set i 0} {$i <= 4} {incr i} {
    if {$i % 2 == 0} { lv1 [col $big $i] $yc4 } else { lv1 [col $big $i] $ys4 }
  }
  set io [expr {$s < 0 ? 0 : 1}]; set ii [expr {1-$io}]
  lv1 [col $small $io] $ys4; lv1 [col $small $ii] $yc4
  h2 [col $big [expr {$s < 0 ? 0 : 4}]] [col $small $ii] $yc4                        ;# ct half
  h2 [expr {$s*7.525}] [col $small $io] $ys4                                          ;# csr / csf
  v2 [expr {$s*3.0}] $yc4; v2 [expr {$s*3.0}] $yc3; w3 [expr {$s*3.0}] $yc3 $yc4      ;# ct from row 3
}
# sel_p: XMSR's and XMSR2's gates to the centre (met3 up to the select inverter)
set ygs [padT XMSR]
v1h [gx XMSR 3] $ygs; h2 [gx XMSR 3] 0 $ygs
v1h [gx XMSR2 0] [padT XMSR2]; w2 [gx XMSR2 0] [padT XMSR2] $ygs
v2 0 $ygs
# selpb: XMSF2's gate up to the channel, right to XISP
set ysb [expr {$y4 + 8.3}]
v1h [gx XMSF2 0] [padT XMSF2]; w2 [gx XMSF2 0] [padT XMSF2] $ysb

# ================= row 5: gate switches, the two pairs (common centroid) and the select inverter's nfet =================
# pairs: each W=8 device as two W=4 pieces, outward from the axis R1 R2 R2 R1 (ref) and F1 F2 F2 F1 (fb)
set xq [sp 0.15 1 0.15 1 0.4]                  ;# piece pitch (2.15)
dev ISGn nfet $W_ISGN 0.15 1 0 $y5
set pieces(-1) {XMR1b XMR2b XMR2a XMR1a}
set pieces(1)  {XMF1b XMF2b XMF2a XMF1a}
set yg_n  [expr {$y5 + 0.51}]                  ;# grn / gfn (bottom pads of the 2-pieces)
set ycs   [expr {$y5 + 1.3}]                   ;# csr / csf
set yop   [expr {$y5 + 2.5}]                   ;# out_p
set yon   [expr {$y5 + 3.7}]                   ;# out_n
foreach s {-1 1} {
  set k 1
  foreach d $pieces($s) {
    dev $d nfet 4 0.15 1 [expr {$s*$k*$xq}] $y5 $LI
    incr k
  }
}
set yg_p [padT XMR1a]                          ;# grp / gfp (top pads of the 1-pieces)
foreach s {-1 1} {
  set io [expr {$s < 0 ? 0 : 1}]; set ii [expr {1-$io}]      ;# outer column: source; inner column: drain
  foreach d $pieces($s) {
    lv1 [col $d $io] $ycs
    if {[string index $d 3] == "1"} {
      lv1 [col $d $ii] $yon; v1h [cx $d] $yg_p
    } else {
      lv1 [col $d $ii] $yop; v1h [cx $d] $yg_n
    }
  }
  set p1a [lindex $pieces($s) 3]; set p1b [lindex $pieces($s) 0]
  set p2a [lindex $pieces($s) 2]; set p2b [lindex $pieces($s) 1]
  h2 [col $p1a $io] [col $p1b $io] $ycs                                               ;# csr / csf
  h2 [col $p2a $ii] [col $p2b $ii] $yop                                               ;# out_p
  h2 [col $p1a $ii] [col $p1b $ii] $yon                                               ;# out_n
  # csr / csf from the select switches (met3 between the two outer pieces)
  set x [expr {$s*3.5*$xq}]
  v2 $x $ys4; v2 $x $ycs; w3 $x $ys4 $ycs
  # out_p / out_n up to the buses (met3 in the gaps between pieces)
  set xop($s) [expr {$s*2.5*$xq}]; set xon($s) [expr {$s*1.5*$xq}]
  v2 $xop($s) $yop; v2 $xon($s) $yon
}
# gate switch stacks: outward, TGN(n) PD(n) TGN(p) PD(p) on the ref side; 1.0 um gaps carry the gate met3 lines
set gT 1.0
set xPDb [expr {4*$xq + [sp 0.15 1 0.5 1 $gT]}]
set xTGb [expr {$xPDb + [sp 0.5 1 0.15 2 $gT]}]
set xPDa [expr {$xTGb + [sp 0.15 2 0.5 1 $gT]}]
set xTGa [expr {$xPDa + [sp 0.5 1 0.15 2 $gT]}]
foreach s {-1 1} side {r f} wn [list $W_TGNr $W_TGN] {
  dev XTGN${side}n nfet_lvt $wn 0.15 2 [expr {$s*$xTGa}] $y5 $LI
  dev XPD${side}n  nfet 0.42 0.5 1 [expr {$s*$xPDa}] $y5 $LI
  dev XTGN${side}p nfet_lvt $wn 0.15 2 [expr {$s*$xTGb}] $y5 $LI
  dev XPD${side}p  nfet 0.42 0.5 1 [expr {$s*$xPDb}] $y5 $LI
}

# ================= row 6: the gate switches' pfets above their nfets, the select inverter's pfet =================
dev ISGp pfet $W_ISGP 0.15 2 0 $y6
foreach s {-1 1} side {r f} wp [list $W_TGPr $W_TGP] {
  dev XTGP${side}n pfet $wp 0.15 2 [expr {$s*$xTGa}] $y6 $LI
  dev XTGP${side}p pfet $wp 0.15 2 [expr {$s*$xTGb}] $y6 $LI
}

# ---- row 5/6 wiring of the gate switches, one side the other's mirror image ----
# ref side: TGN gates sel_p (yU), PD and TGP gates selpg (yL), by met3 up to the tracks; fb side (always on, its
# pull-downs always off): TGN gates by met1 up to row 6's VDD rail, PD gates by met1 down to row 5's VSS rail, TGP
# gates by a met1 jog into the TGN's gap and met3 down to row 5's VSS rail (same devices, only the gate wires differ)
foreach s {-1 1} side {r f} {
  set io [expr {$s < 0 ? 0 : 1}]; set ii [expr {1-$io}]
  set ci [expr {$s < 0 ? 2 : 0}]                               ;# a switch's inner column (towards the axis)
  set yTGN [expr {$s < 0 ? $yU : $yL}]; set yPD [expr {$s < 0 ? $yL : $yU}]; set yTGP $yPD
  foreach st {n p} {
    set n XTGN${side}$st; set p XTGP${side}$st; set pd XPD${side}$st
    set off [expr {$s < 0 ? 0.2 : 0.3}]                     ;# the ref pfets are 0.9 um a finger: contacts 0.5 apart
    set yvp [expr {[lo $p]+$off}]; set ygp [expr {[hi $p]-$off}]
    # input (ref_x / fb_x) on the middle column (the shared strip), the pair's gate on the two outer ones (li
    # stripes, contacts where the wires land): the input by met3 from the nfet up to the pfet, the gate's two
    # columns by met2 beside it, joined over the pfet's input via (met3 keeps the input off the gate net's met2)
    foreach c {0 1 2} { lv1 [col $n $c] [cy $n] }
    lv1 [col $p 1] $yvp; v2 [col $n 1] [cy $n]; v2 [col $p 1] $yvp; w3 [col $n 1] [cy $n] $yvp
    lv1 [col $p 0] $ygp; lv1 [col $p 2] $ygp; h2 [col $p 0] [col $p 2] $ygp
    foreach c {0 2} { w2 [col $n $c] [cy $n] $ygp }
    # pull-down: outer column tied to the ring side, inner column on the pair's gate net
    if {$s < 0} { tieL $pd } else { tieR $pd }
    mc [col $pd $io] [cy $pd]; lv1 [col $pd $ii] [cy $pd]
    # gates: nfet and pull-down by a met1 jog into the gap towards the axis, then met3 up; pfet straight up
    set xg [expr {[cx $n] - $s*([hwof 0.15 2] - 0.18 + $gT/2.0)}]
    if {$s < 0} {
      h1 [gx $n 1] $xg [padT $n]; v1h $xg [padT $n]; v2 $xg [padT $n]; w3 $xg [padT $n] $yTGN; v2 $xg $yTGN
      set xg [expr {[cx $pd] - $s*([hwof 0.5 1] - 0.18 + $gT/2.0)}]
      h1 [cx $pd] $xg [padT $pd]; v1h $xg [padT $pd]; v2 $xg [padT $pd]; w3 $xg [padT $pd] $yPD; v2 $xg $yPD
      v1h [gx $p 1] [padT $p]; v2 [gx $p 1] [padT $p]; w3 [gx $p 1] [padT $p] $yTGP; v2 [gx $p 1] $yTGP
    } else {
      h1 [gx $n 1] $xg [padT $n]; rect m1 [expr {$xg-0.115}] [padT $n] [expr {$xg+0.115}] $y6   ;# TGN: VDD
      h1 [gx $p 1] $xg [padT $p]; v1h $xg [padT $p]; v2 $xg [padT $p]                          ;# TGP: VSS
      w3 $xg $y5 [padT $p]; v2 $xg $y5; v1h $xg $y5
      set xg [expr {[cx $pd] - $s*([hwof 0.5 1] - 0.18 + $gT/2.0)}]
      h1 [cx $pd] $xg [padT $pd]; rect m1 [expr {$xg-0.115}] $y5 [expr {$xg+0.115}] [padT $pd] ;# PD: VSS
    }
  }
  # grn / gfn: bottom track from the 2-pieces out to the outer stack (its nfet's drain rises to its pfet)
  set na XTGN${side}n
  h2 [expr {$s*2*$xq}] [col $na $ci] $yg_n
  w2 [col $na $ci] $yg_n [cy $na]
  w2 [col XPD${side}n $ii] $yg_n [cy XPD${side}n]
  # grp / gfp: top track from the 1-pieces out to the inner stack
  set nb XTGN${side}p
  h2 [expr {$s*$xq}] [col $nb $ci] $yg_p
  w2 [col XPD${side}p $ii] [cy XPD${side}p] $yg_p
}

# ---- select inverter (injmux_invg) at the axis: sel_p in from row 4 and to the sel_p track, selpg out ----
tieL ISGn; tieL ISGp; tieR ISGp
v1h 0 [padB ISGn]; v2 0 [padB ISGn]; w3 0 $ygs [padB ISGn]                           ;# sel_p from row 4
v1h 0 [padT ISGn]; v1h [gx ISGp 0] [padB ISGp]; w2 0 [padT ISGn] [padB ISGp]         ;# gate: nfet to pfet
h2 [gx ISGp 0] 0 [padB ISGp]
set xs1 [gx ISGp 1]
v1h $xs1 [padT ISGp]; v2 $xs1 [padT ISGp]; w3 $xs1 [padT ISGp] $yU; v2 $xs1 $yU      ;# sel_p track
set xo 1.0
v1v [col ISGn 1] [cy ISGn]; h2 [col ISGn 1] $xo [cy ISGn]; v2 $xo [cy ISGn]
v1v [col ISGp 1] [cy ISGp]; h2 [col ISGp 1] $xo [cy ISGp]; v2 $xo [cy ISGp]
w3 $xo [cy ISGn] $yL; v2 $xo $yL                                                      ;# selpg

# ---- right end of rows 5 (nfets) and 6 (pfets): XISP (sel_p -> selpb) and the band-bit inverters XIN0..2 ----
set xi $xTGa
set pnf 2
foreach inv {ISP IN0 IN1 IN2} {
  set xi [expr {$xi + [sp 0.15 $pnf 0.15 1 $gT]}]
  set pnf 1
  set xI($inv) $xi
  dev X${inv}n nfet 0.42 0.15 1 $xi $y5
  dev X${inv}p pfet 0.42 0.15 1 $xi $y6
  set n X${inv}n; set p X${inv}p
  tieL $n; tieL $p
  v1h $xi [padT $n]; v1h $xi [padB $p]; w2 $xi [padT $n] [padB $p]                    ;# gate: nfet to pfet
  set xo [expr {$xi + 0.8}]
  v1v [col $n 1] [cy $n]; h2 [col $n 1] $xo [cy $n]; v2 $xo [cy $n]
  v1v [col $p 1] [cy $p]; h2 [col $p 1] $xo [cy $p]; v2 $xo [cy $p]
  w3 $xo [cy $n] [cy $p]                                                              ;# output: nfet to pfet
  set xIo($inv) $xo
}
# XISP: in from the sel_p track, out down to the selpb channel
v1h $xI(ISP) [padT XISPp]; v2 $xI(ISP) [padT XISPp]; w3 $xI(ISP) [padT XISPp] $yU; v2 $xI(ISP) $yU
w3 $xIo(ISP) $ysb [cy XISPn]; v2 $xIo(ISP) $ysb
h2 [gx XMSF2 0] $xIo(ISP) $ysb                                                        ;# selpb
# its mirror image under the ref half, tied to VSS (row 5's rail), so that grn sees what gfn sees
h2 [expr {-$xIo(ISP)}] [expr {-[gx XMSF2 0]}] $ysb
w2 [expr {-[gx XMSF2 0]}] $ysb $y5; v1h [expr {-[gx XMSF2 0]}] $y5
# XIN0..2: in from the p0..p2 channel tracks of row 3 (met3 down), out up to the pb tracks
foreach k {0 1 2} {
  set x $xI(IN$k)
  v1h $x [padB XIN${k}n]; v2 $x [padB XIN${k}n]; w3 $x $yP($k) [padB XIN${k}n]; v2 $x $yP($k)
  h2 $xP($k) $x $yP($k)                                                               ;# p0 / p1 / p2
  w3 $xIo(IN$k) [cy XIN${k}p] $yPB($k); v2 $xIo(IN$k) $yPB($k)
}
# sel tracks across the whole width: selpg (yL) and sel_p (yU)
set xl [expr {-$xTGa - 1.6}]
h2 $xl 1.2 $yL                     ;# selpg: the ref side only (the fb switches no longer take it)
h2 $xl [expr {$xI(ISP)+0.2}] $yU

# ================= rows 7 and 8: band slices (switch below its load), latch and diode loads =================
# p side on the left, n side on the right; outward from the axis: latch, diode load, slices p0, p1, p2 (two halves)
set xX [expr {[hwof 0.15 1] - 0.18 + 0.2}]
set x 0
set slices {}
foreach {nm nf} {L 3 S0 1 S1 2 S2a 2 S2b 2} {
  if {$nm == "L"} {
    set x [expr {$xX + [sp 0.15 1 0.15 3 0.4]}]
  } else {
    set x [expr {$x + [sp 0.15 $pnf 0.15 $nf 0.4]}]
  }
  set pnf $nf
  set xs($nm) $x
  lappend slices $nm
}
dev XMPX1 pfet 8 0.15 1 [expr {-$xX}] $y8 $LI
dev XMPX2 pfet 8 0.15 1 $xX $y8 $LI
dev XMPL1 pfet 0.9 0.15 3 [expr {-$xs(L)}] $y8 $LI
dev XMPL2 pfet 0.9 0.15 3 $xs(L) $y8 $LI
foreach s {-1 1} h {p n} {
  foreach nm {S0 S1 S2a S2b} bit {0 1 2 2} {
    set nf [expr {$nm == "S0" ? 1 : 2}]
    set sw XMP${nm}$h; set ld XMPL[string range $nm 1 end]$h
    dev $sw pfet 1.8 0.15 $nf [expr {$s*$xs($nm)}] $y7 $LI
    dev $ld pfet 0.9 0.15 $nf [expr {$s*$xs($nm)}] $y8 $LI
    # switch: VDD on the outer column(s), the slice node on the inner one, rising to the load's source
    if {$nf == 2} { tieL $sw; tieR $sw; set ic 1 } elseif {$s < 0} { tieL $sw; set ic 1 } else { tieR $sw; set ic 0 }
    for {set i 0} {$i <= $nf} {incr i} { if {$i != $ic} { mc [col $sw $i] [cy $sw] } }
    set ysw [expr {[hi $sw]-0.3}]; set yld [expr {[lo $ld]+0.25}]
    lv1 [col $sw $ic] $ysw; lv1 [col $ld $ic] $yld; w2 [col $sw $ic] $ysw $yld
    # switch gate (bottom pad of its first gate) down to its pb track by met3
    set xg [gx $sw 0]
    v1h $xg [padB $sw]; v2 $xg [padB $sw]; w3 $xg $yPB($bit) [padB $sw]; v2 $xg $yPB($bit)
    lappend pbx($bit) $xg
    # load: drain(s) and gate on the out track
    set yo [padT $ld]
    for {set i 0} {$i <= $nf} {incr i} {
      if {$i != $ic} { lv1 [col $ld $i] [expr {[lo $ld]+0.6}]; w2 [col $ld $i] [expr {[lo $ld]+0.6}] $yo }
    }
    v1h [gx $ld [expr {$nf-1}]] $yo
  }
}
# the two halves of the p2 slice share one slice node (sp2 / sn2): met2 link between rows 7 and 8
foreach s {-1 1} h {p n} {
  h2 [col XMPS2a$h 1] [col XMPS2b$h 1] [expr {$y7 + 3.83}]
}
foreach k {0 1 2} {
  set xa [lindex [lsort -real $pbx($k)] 0]
  h2 $xa $xIo(IN$k) $yPB($k)                                                          ;# pb0 / pb1 / pb2
}
# latch and diode loads
tieL XMPX1; tieR XMPX2
lv1 [col XMPX1 0] [cy XMPX1]; lv1 [col XMPX2 1] [cy XMPX2]                          ;# the ties' contacts (li stripes)
# diode loads, 3 fingers: VDD on the outer column (tied to the ring side) and on an inner one (li-met1-met2 down
# to the ring's bottom rail), out on the other two (drains up to the out track, with the middle gate's pad)
foreach d {XMPL1 XMPL2} s {-1 1} {
  if {$s < 0} { tieL $d; set cv {0 2}; set co {1 3} } else { tieR $d; set cv {3 1}; set co {2 0} }
  mc [col $d [lindex $cv 0]] [cy $d]
  set x [col $d [lindex $cv 1]]
  lv1 $x [expr {[lo $d]+0.16}]; v1h $x [yr $d]; w2 $x [yr $d] [expr {[lo $d]+0.16}]
  foreach c $co { lv1 [col $d $c] [expr {[lo $d]+0.6}]; w2 [col $d $c] [expr {[lo $d]+0.6}] [padT $d] }
  v1h [gx $d 1] [padT $d]
}
set yo8 [padT XMPL1]
lv1 [col XMPX1 1] $yo8; lv1 [col XMPX2 0] $yo8
h2 [col XMPX1 1] [expr {[col XMPL2bp 0]-0.1}] $yo8                                    ;# out_p (loads)
h2 [col XMPX2 0] [expr {[col XMPL2bn 2]+0.1}] $yo8                                    ;# out_n (loads)
# cross-coupling: XMPX1's gate (top) to out_n, XMPX2's gate (bottom) to out_p
v1h [cx XMPX1] [padT XMPX1]; h2 [cx XMPX1] [col XMPX2 0] [padT XMPX1]; w2 [col XMPX2 0] $yo8 [padT XMPX1]
v1h [cx XMPX2] [padB XMPX2]; h2 [col XMPX1 1] [cx XMPX2] [padB XMPX2]; w2 [col XMPX1 1] [padB XMPX2] $yo8
# out buses: the pair's drains (met3 from row 5) and the loads (met3 up to row 8)
h2 [expr {-2.5*$xq}] [expr {2.5*$xq}] $yBp
h2 [expr {-1.5*$xq}] [expr {1.5*$xq}] $yBn
foreach s {-1 1} {
  w3 $xop($s) $yop $yBp; v2 $xop($s) $yBp
  w3 $xon($s) $yon $yBn; v2 $xon($s) $yBn
}
v2 -2.0 $yBp; v2 -2.0 $yo8; w3 -2.0 $yBp $yo8
v2 2.0 $yBn; v2 2.0 $yo8; w3 2.0 $yBn $yo8

# ---- window load (XCSp/XCCp on out_p at the left end, XCSn/XCCn on out_n at the right end, mirror images): the
# switch in row 8 beyond the last slice load, on the end of its out track (inner column), the MOS capacitor under it
# in row 7 (sources, drains and well at VDD; gate on the switch's outer column by met2); the switch's gate (selpg)
# by a met1 jog outward and met3 down to the selpg track, which runs on to the right end
set xC [expr {$xs(S2b) + [sp 0.15 2 0.5 1 0.4]}]   ;# the wider of the two (the capacitor)
foreach s {-1 1} h {p n} {
  set sw XCS$h; set cc XCC$h
  set ii [expr {$s < 0 ? 1 : 0}]; set io [expr {1-$ii}]
  dev $sw pfet $W_CS 0.15 1 [expr {$s*$xC}] $y8 $LI
  dev $cc pfet $W_CC $L_CC 1 [expr {$s*$xC}] $y7
  tieL $cc; tieR $cc
  lv1 [col $sw $ii] [expr {[hi $sw]-0.2}]                                             ;# out_p / out_n: up to the track
  rect m2 [expr {[col $sw $ii]-0.13}] [expr {[hi $sw]-0.2}] [expr {[col $sw $ii]+0.13}] $yo8
  h2 [col $sw $ii] [expr {$s < 0 ? [col XMPL2bp 0]-0.1 : [col XMPL2bn 2]+0.1}] $yo8
  set ycc [padT $cc]
  lv1 [col $sw $io] [expr {[lo $sw]+0.25}]; w2 [col $sw $io] $ycc [expr {[lo $sw]+0.25}]
  h2 [col $sw $io] [cx $cc] $ycc; v1h [cx $cc] $ycc                                   ;# xcp / xcn
  set xg [expr {[cx $sw] + $s*([hwof 0.15 1] - 0.18 + 0.4)}]
  h1 [cx $sw] $xg [padT $sw]; v1h $xg [padT $sw]; v2 $xg [padT $sw]; w3 $xg $yL [padT $sw]; v2 $xg $yL
  set xgC($s) $xg
}
h2 1.2 $xgC(1) $yL                                                                    ;# selpg on to the right end

# ================= supplies: ring rails to the spines, one n-well over rows 6 to 8 =================
set xmin(1) [expr {-[gv XMT2 6]+0.29}]
set xmin(2) [expr {-$xT-[gv XMT1 6]+0.29}]
set xmin(3) [expr {-$xT-[gv XMS1 6]+0.29}]
set xmin(4) [expr {-$xS-[gv XMSR 6]+0.29}]
set xmin(5) [expr {-$xTGa-[hwof 0.15 2]+0.29}]
set xmin(6) $xmin(5)
set xmin(7) [expr {-$xC-[hwof 0.5 1]+0.29}]
set xmin(8) $xmin(7)
foreach r {1 2 3 4 5 6 7 8} { h1 $xmin($r) [expr {$XR+0.2}] [set y$r] }
rect m1 [expr {$XR-0.2}] [expr {$y1-0.115}] [expr {$XR+0.2}] [expr {$y5+0.115}]      ;# VSS spine
rect m1 [expr {$XR-0.2}] [expr {$y6-0.115}] [expr {$XR+0.2}] [expr {$y8+0.115}]      ;# VDD spine
set ytop [expr {[hi XMPX1] + 1.095}]
rect nwell [expr {-$xTGa-[hwof 0.15 2]}] [expr {$y6-0.265}] [expr {$xI(IN2)+[hwof 0.15 1]}] $ytop

# ================= ports, labelled on metal in the schematic's order =================
proc port_at {name layer x y idx} {
  box [um [expr {$x-0.05}]] [um [expr {$y-0.05}]] [um [expr {$x+0.05}]] [um [expr {$y+0.05}]]
  label $name FreeSans 0.1um 0 0 0 c $layer
  port make $idx
}
port_at fb_p  m2 [col XTGNfp 1] [cy XTGNfp] 1
port_at fb_n  m2 [col XTGNfn 1] [cy XTGNfn] 2
port_at ref_p m2 [col XTGNrp 1] [cy XTGNrp] 3
port_at ref_n m2 [col XTGNrn 1] [cy XTGNrn] 4
port_at sel_p m2 [expr {-1.0}] $ygs 5
port_at sel_n m1 [gx XMSF 3] [padT XMSF] 6
port_at out_p m2 [expr {-$xs(S0)}] $yo8 7
port_at out_n m2 [expr {$xs(S0)}] $yo8 8
port_at vc    m1 [expr {$XV+0.5}] [padT XMT1] 9
port_at p2    m2 $xP(2) $yP(2) 10
port_at p1    m2 $xP(1) $yP(1) 11
port_at p0    m2 $xP(0) $yP(0) 12
port_at en    m1 [gx XMSB 1] [padT XMSB] 13
port_at VDD   m1 $XR [expr {$y7}] 14
port_at VSS   m1 $XR [expr {$y3}] 15

select top cell
gds write injmux.gds
quit -noprompt
