# ifm_ota layout: Magic batch script on the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ifm_ota.tcl
# Writes build/layout/ifm_ota.mag and build/layout/ifm_ota.gds (flat), from the
# project's root. Exits non-zero on a Tcl error or a Magic DRC error.
#
# Floorplan, bottom to top:
#   tails and bias (L = 20 NMOS, one row, common centroid, dummies at the ends)
#   input core: 38 composite units and 2 dummies in one row, the three pairs
#     mirror-symmetric about the row's centre
#   NMOS turn-around (cascoded mirror and level diodes), interdigitated
#   PMOS summing mirrors and PMOS bias, interdigitated, in one n-well
# Each row sits in its own guard ring. Metal: device strips and stubs on m1,
# row tracks on m2, trunks between rows on m3.

set out build/layout
file mkdir $out

# ---------------------------------------------------------------- devices
# One generator cell for each device shape; placed by the centre of its gate.
array set devc {}
proc devcell {type w l topc botc} {
    global devc
    set key "$type/$w/$l/$topc/$botc"
    if {![info exists devc($key)]} {
        set c [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                   w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc]
        set devc($key) $c
        set ::devl($c) $l
        set ::devw($c) $w
    }
    return $devc($key)
}

# make every cell first: the generators expect Magic's default units
set UNIT1  [devcell nfet_01v8_lvt 20 1 0 1]   ;# unit input device, gate pad below
set UNIT2  [devcell nfet_01v8_lvt 20 1 1 0]   ;# unit diode, gate pad above
set TAIL30 [devcell nfet_01v8 30 20 1 0]      ;# tail fingers of ta, tb; dummies
set TAIL22 [devcell nfet_01v8 22.5 20 1 0]    ;# tail fingers of tc

load ifm_ota_h -force
# coordinates are given in um ("g5" rounds to the 5 nm grid and adds the unit);
# the kit's helpers read the box in Magic's default units
proc um {cmd} {units microns; set r [uplevel 1 $cmd]; units default; return $r}

# gate-centre offset of each generator cell (asymmetric gate contacts)
array set devdy {}
proc gate_offset {cell} {
    global devdy
    if {[info exists devdy($cell)]} {return $devdy($cell)}
    load $cell
    units microns
    select top cell
    set bb [box values]
    select clear
    box values {*}$bb
    select area ndiff,pdiff
    set db [select bbox]
    select clear
    units default
    set devdy($cell) [expr {([lindex $db 1] + [lindex $db 3]) / 2.0}]
    load ifm_ota_h
    return $devdy($cell)
}

proc g5 {v} {return [format %.3fum [expr {round($v * 200.0) / 200.0}]]}

proc place {cell name xc yc} {
    set dy [gate_offset $cell]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g5 $xc] [g5 [expr {$yc - $dy}]]
    identify $name
    select clear
}

# ---------------------------------------------------------------- paint helpers
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [g5 $x1] [g5 $y1] [g5 $x2] [g5 $y2]
    paint $layer
}
# m1 to m2 via centred at (x, y), kit helper
proc via1 {x y} {
    box values [g5 [expr {$x - 0.13}]] [g5 [expr {$y - 0.13}]] \
        [g5 [expr {$x + 0.13}]] [g5 [expr {$y + 0.13}]]
    sky130::via1_draw
}
# m2 to m3 via
proc via2 {x y} {
    box values [g5 [expr {$x - 0.14}]] [g5 [expr {$y - 0.14}]] \
        [g5 [expr {$x + 0.14}]] [g5 [expr {$y + 0.14}]]
    sky130::via2_draw
}
# horizontal track on m2, 0.5 um
proc track {x1 x2 y} {rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]}
# vertical trunk on m3, 0.6 um, with a via2 on each track it joins
proc trunk {x ys} {
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] \
        [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys {via2 $x $y}
}
# p-tap guard ring on the centre line of the box, with m1 over it
proc pring {x1 y1 x2 y2} {
    box values [g5 $x1] [g5 $y1] [g5 $x2] [g5 $y2]
    sky130::subconn_guard_draw
    ring_metal $x1 $y1 $x2 $y2
}
# n-tap ring and n-well, m1 over the ring
proc nring {x1 y1 x2 y2} {
    box values [g5 $x1] [g5 $y1] [g5 $x2] [g5 $y2]
    sky130::nwell_draw
    ring_metal $x1 $y1 $x2 $y2
}
proc ring_metal {x1 y1 x2 y2} {
    # mcon along each side (kept 0.3 um off the corners) and m1 0.4 um wide
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        box values [g5 [expr {$a + 0.4}]] [g5 [expr {$b - 0.085}]] \
            [g5 [expr {$c - 0.4}]] [g5 [expr {$d + 0.085}]]
        sky130::mcon_draw
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        box values [g5 [expr {$a - 0.085}]] [g5 [expr {$b + 0.4}]] \
            [g5 [expr {$c + 0.085}]] [g5 [expr {$d - 0.4}]]
        sky130::mcon_draw
    }
    rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y2 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
    rect metal1 [expr {$x2 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}
# p-tap strip on x from ring to ring (contacts kept off the rings' own)
proc tapstrip {x y1 y2} {
    box values [g5 [expr {$x - 0.085}]] [g5 [expr {$y1 + 0.6}]] [g5 [expr {$x + 0.085}]] [g5 [expr {$y2 - 0.6}]]
    sky130::subconn_draw
    rect psd [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}
proc port_label {net layer x y} {
    box values [g5 $x] [g5 $y] [g5 $x] [g5 $y]
    label $net FreeSans 0.4 0 0 0 c $layer
    port make
}
proc net_label {net layer x y} {
    box values [g5 $x] [g5 $y] [g5 $x] [g5 $y]
    label $net FreeSans 0.3 0 0 0 c $layer
}

# Device strips, in the device's frame: a strip's centre lies L/2 + 0.145 off
# the gate centre; strips span the width; gate pads 0.16..0.39 beyond it.
proc sx {l side} {return [expr {$side * ($l / 2.0 + 0.145)}]}

# ================================================================ input core
# Unit: input device M1 (gate pad below) left, diode M2 (gate pad above) right,
# their facing strips joined on m1 (node x), M2's gate pad tied to x.
set UP 3.8         ;# unit pitch
set U2 1.85        ;# M2 centre right of M1 centre
set NCOL 40        ;# 38 units and a dummy at each end
set YC 0.0         ;# core row centre

# Common centroid: column k from the centre (1 = nearest), mirrored about it.
# Singles of the outer pairs sit next to the centre (a_n left, b_p right),
# then the centre pair (c_n, c_p), then a_p and b_n alternating outwards.
proc unit_kind {col} {
    global NCOL
    set half [expr {$NCOL / 2}]
    if {$col == 0 || $col == $NCOL - 1} {return dummy}
    if {$col < $half} {set k [expr {$half - $col}]; set left 1} \
    else {set k [expr {$col - $half + 1}]; set left 0}
    if {$k == 1} {return [expr {$left ? "a_n" : "b_p"}]}
    if {$k == 2} {return c_n}
    if {$k == 3} {return c_p}
    return [expr {$k % 2 == 0 ? "a_p" : "b_n"}]
}
# nets of each unit kind: drain, gate, tail
array set unit_nets {
    a_p {sp INP ta}  a_n {sn INN ta}
    b_p {sp INP tb}  b_n {sn INN tb}
    c_p {sp INP tc}  c_n {sn INN tc}
}

# core tracks (m2): drains over the upper half, tails over the lower half,
# inputs below the row
array set core_y [list sp [expr {$YC + 8.0}] sn [expr {$YC + 6.5}] \
    ta [expr {$YC - 3.0}] tb [expr {$YC - 4.5}] tc [expr {$YC - 6.0}] \
    INP [expr {$YC - 11.2}] INN [expr {$YC - 12.0}]]

set XL [expr {-0.79 - 1.2}]                              ;# core ring, left
set XR [expr {($NCOL - 1) * $UP + $U2 + 0.79 + 1.2}]     ;# core ring, right
set XMID [expr {(($NCOL - 1) * $UP + $U2) / 2.0}]        ;# array centre

for {set col 0} {$col < $NCOL} {incr col} {
    set x1 [expr {$col * $UP}]
    set x2 [expr {$x1 + $U2}]
    set kind [unit_kind $col]
    place $UNIT1 u${col}_m1 $x1 $YC
    place $UNIT2 u${col}_m2 $x2 $YC
    # node x: M1's right strip to M2's left strip, and to M2's gate pad
    rect metal1 [expr {$x1 + 0.53}] [expr {$YC - 10.0}] [expr {$x2 - 0.53}] [expr {$YC + 10.0}]
    rect metal1 [expr {$x1 + 0.53}] [expr {$YC + 9.9}] [expr {$x2 - 0.44}] [expr {$YC + 10.39}]
    if {$kind eq "dummy"} {
        # every terminal of both devices on VSS, joined to the ring: dropped by LVS
        rect metal1 [expr {$x1 - 0.76}] [expr {$YC - 10.39}] [expr {$x2 + 0.76}] [expr {$YC + 10.39}]
        rect metal1 [expr {$x1 - 0.76}] [expr {$YC + 10.0}] [expr {$x1 + 0.4}] [expr {$YC + 12.0}]
        continue
    }
    lassign $unit_nets($kind) nd ng nt
    # drain: M1's left strip; tail: M2's right strip
    via1 [expr {$x1 - 0.645}] $core_y($nd)
    via1 [expr {$x2 + 0.645}] $core_y($nt)
    # gate: stub from M1's lower pad to its input track
    rect metal1 [expr {$x1 - 0.2}] [expr {$YC - 10.39}] [expr {$x1 + 0.2}] [expr {$core_y($ng) + 0.13}]
    via1 $x1 $core_y($ng)
}
set YCB [expr {$YC - 13.0}]   ;# core ring, bottom
set YCT [expr {$YC + 12.0}]   ;# core ring, top
pring $XL $YCB $XR $YCT
foreach n {sp sn ta tb tc INP INN} {
    track [expr {$XL + 1.0}] [expr {$XR - 1.0}] $core_y($n)
}

@@SECTIONS@@
# ================================================================ finish
select top cell
set bb [um {box values}]
puts "ifm_ota: [format %.2f [expr {[lindex $bb 2] - [lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3] - [lindex $bb 1]}]] um"
flatten ifm_ota
load ifm_ota
select top cell
drc style drc(full)
drc check
drc catchup
set nerr [drc list count total]
set why [drc listall why]
gds write $out/ifm_ota.gds
save $out/ifm_ota.mag
if {$nerr > 0} {
    foreach {rule boxes} $why {puts stderr "DRC: $rule ([llength $boxes]), e.g. [lindex $boxes 0]"}
    puts stderr "ifm_ota: $nerr DRC errors"
    exit 1
}
puts "ifm_ota: DRC clean"
quit -noprompt
