# ifm_ota layout: Magic batch script on the kit's device generators.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ifm_ota.tcl
# Writes build/layout/ifm_ota.mag and build/layout/ifm_ota.gds (flat), from the
# project's root. DRC and LVS are signoff's (signoff/ifm_ota.toml), not this
# script's; `make layout` fails on a script error (Magic itself exits 0 then).
#
# Floorplan, bottom to top, one row of devices a ring, rows centred:
#   bias     IBIAS reference, FAST switch and the I_u copy (L = 20)
#   tails    XMta, XMtb, XMtc, common centroid (L = 20)
#   core     38 composite units and 2 dummies, the three pairs mirror-symmetric
#            about the row's centre
#   nturn    NMOS turn-around mirror, interdigitated (ABBA BAAB)
#   ncasc    its cascodes
#   pcasc    the PMOS mirrors' output cascodes
#   pmir1-2  PMOS summing mirrors, four devices interdigitated over two rows
#   pbias1-2 PMOS reference, pedestal and IDLY units, common centroid
# Dummies at the ends of every matched group, all terminals on the row's
# supply (LVS drops them). Metal: device strips and gate stubs on m1, row tracks on m2 (sources
# and drains below a row, gates above), trunks between rows on m3.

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
    }
    return $devc($key)
}

set UNIT1 [devcell nfet_01v8_lvt 20 1 0 1]    ;# unit input device, gate pad below
set UNIT2 [devcell nfet_01v8_lvt 20 1 1 0]    ;# unit diode, gate pad above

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
# tap strip on x from ring to ring (contacts kept off the rings' own);
# p-tap in the substrate, n-tap in a well
proc tapstrip {x y1 y2 supply} {
    if {$supply eq "VDD"} {set c nsc; set d nsd} else {set c psc; set d psd}
    rect $c [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
    rect $d [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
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

# ================================================================ netlist
# Finger: {type w l drain gate source}; a dummy: {type w l}. Parallel fingers
# of one device share its nets (LVS merges them); repeated units stay units.
proc fingers {spec} {
    # spec: list of names, each a key of the array given as ::F(name)
    set r {}
    foreach n $spec {lappend r $::F($n)}
    return $r
}
# a device's W in equal fingers: XMun 2 x 50, XMr9 2 x 45, tails 2 x 30 and
# 2 x 22.5, turn-around 4 x 12.5, cascodes 2 x 5 and 2 x 2, mirrors 4 x 20
array set F {
    Db   {nfet_01v8 50 20}
    un   {nfet_01v8 50 20 pu IBIAS VSS}
    r9   {nfet_01v8 45 20 nr9 IBIAS VSS}
    r1   {nfet_01v8 10 20 IBIAS IBIAS VSS}
    sw   {nfet_01v8 1 1 IBIAS fastb nr9}
    fin  {nfet_01v8 0.42 4 fastb FAST VSS}
    Dt   {nfet_01v8 30 20}
    ta   {nfet_01v8 30 20 ta IBIAS VSS}
    tb   {nfet_01v8 30 20 tb IBIAS VSS}
    tc   {nfet_01v8 22.5 20 tc IBIAS VSS}
    Dn   {nfet_01v8 12.5 10}
    nm   {nfet_01v8 12.5 10 nm nm VSS}
    no   {nfet_01v8 12.5 10 no nm VSS}
    Dk   {nfet_01v8_lvt 5 2}
    nk   {nfet_01v8_lvt 5 2 nc nc nm}
    oc   {nfet_01v8_lvt 5 2 OUT nc no}
    Dq   {pfet_01v8_lvt 2 1}
    co   {pfet_01v8_lvt 2 1 OUT pu qo}
    cm   {pfet_01v8_lvt 2 1 nc pu qm}
    Dp   {pfet_01v8 20 10}
    pp   {pfet_01v8 20 10 sp sp VDD}
    po   {pfet_01v8 20 10 qo sp VDD}
    pn   {pfet_01v8 20 10 sn sn VDD}
    pm   {pfet_01v8 20 10 qm sn VDD}
    Du   {pfet_01v8 4 10}
    U    {pfet_01v8 4 10 pu pu VDD}
    P    {pfet_01v8 4 10 IPED pu VDD}
    X    {pfet_01v8 4 10 IDLY pu VDD}
    fip  {pfet_01v8 0.42 4 fastb FAST VDD}
}
# rows, bottom to top: {name supply taps fingers}
# bias: the reference (r1, r9) and the I_u copy (un) share one centre
# tails: D a b c c b a D; nturn: ABBA BAAB; pmir: each device's four fingers
# mirrored about the centre over two rows; pbias: both rows mirror-symmetric
set ROWS {
    {bias  VSS 1 {fin sw Db un r9 r1 r9 un Db}}
    {tails VSS 1 {Dt ta tb tc tc tb ta Dt}}
    {core}
    {nturn VSS 1 {Dn nm no no nm no nm nm no Dn}}
    {ncasc VSS 0 {Dk nk oc oc nk Dk}}
    {pcasc VDD 0 {Dq co cm cm co Dq}}
    {pmir1 VDD 1 {Dp pp po pn pm pm pn po pp Dp}}
    {pmir2 VDD 1 {Dp pm pn po pp pp po pn pm Dp}}
    {pbias1 VDD 0 {Du U P U P U P U P U P U Du}}
    {pbias2 VDD 0 {Du P U P U P X P U P U P Du fip}}
}
# m3 trunk of each net joined across rows, as an offset from the centre
array set TRUNK_DX {
    tc 0  ta -6  tb 6  IBIAS -10  nr9 10  fastb -14  FAST 14  pu -18
    sp -22  sn 22  nc 18  OUT -26  nm 26  qo -30  no 30  qm -38  IPED -34  IDLY 34
}
set GAP 0.8        ;# between fingers
set GAPT 1.22      ;# between fingers with a tap strip

# every generator cell before drawing
foreach n [array names F] {
    lassign $F($n) type w l
    devcell $type $w $l 1 0
}

load ifm_ota_h -force
# coordinates are given in um ("g5" rounds to the 5 nm grid and adds the unit);
# the kit's helpers read the box in Magic's default units
proc um {cmd} {units microns; set r [uplevel 1 $cmd]; units default; return $r}

# ================================================================ geometry
set UP 3.8         ;# core unit pitch
set U2 1.85        ;# core: M2 centre right of M1 centre
set NCOL 40        ;# core: 38 units and a dummy at each end
set XMID [expr {(($NCOL - 1) * $UP + $U2) / 2.0}]

proc row_xs {fl gap} {
    set xs {}; set x 0.0; set prev {}
    foreach f $fl {
        set l [lindex $f 2]
        if {$prev ne {}} {set x [expr {$x + $prev / 2.0 + 0.29 + $gap + $l / 2.0 + 0.29}]}
        lappend xs $x
        set prev $l
    }
    set left [expr {[lindex $xs 0] - [lindex $fl 0 2] / 2.0 - 0.29}]
    set right [expr {[lindex $xs end] + [lindex $fl end 2] / 2.0 + 0.29}]
    set sh [expr {$::XMID - ($left + $right) / 2.0}]
    set r {}
    foreach x $xs {lappend r [expr {$x + $sh}]}
    return [list $r [expr {$right - $left}]]
}
# ring x range: the widest row and 1.2 um each side
set HW [expr {(($NCOL - 1) * $UP + $U2 + 1.58) / 2.0}]
foreach r $ROWS {
    if {[llength $r] < 4} continue
    lassign $r name supply taps spec
    lassign [row_xs [fingers $spec] [expr {$taps ? $GAPT : $GAP}]] xs wd
    if {$wd / 2.0 > $HW} {set HW [expr {$wd / 2.0}]}
}
set RXL [expr {$XMID - $HW - 1.2}]
set RXR [expr {$XMID + $HW + 1.2}]

array set tracks {}    ;# net -> list of track y
proc add_track {net y} {
    global tracks RXL RXR
    track [expr {$RXL + 0.8}] [expr {$RXR - 0.8}] $y
    lappend tracks($net) $y
}
proc ring {supply y1 y2} {
    global RXL RXR
    if {$supply eq "VDD"} {nring $RXL $y1 $RXR $y2} else {pring $RXL $y1 $RXR $y2}
}

# ================================================================ rows
# A row: fingers top-aligned, gate pads above. Below them a channel of m2
# tracks for drains and non-supply sources; above the pads, m2 tracks for the
# gates. Supply strips and dummies run down to the ring on m1; drains on the
# outer side of each half (the halves mirror each other). Returns the ring's
# top line.
proc row_draw {name supply taps spec ybot} {
    global GAP GAPT
    set fl [fingers $spec]
    set gap [expr {$taps ? $GAPT : $GAP}]
    lassign [row_xs $fl $gap] xs wd
    set sdnets {}; set gnets {}; set wmax 0
    foreach f $fl {
        lassign $f type w l d g s
        if {$w > $wmax} {set wmax $w}
        if {$d eq ""} continue
        foreach n [list $d $s] {
            if {$n ne $supply && [lsearch $sdnets $n] < 0} {lappend sdnets $n}
        }
        if {[lsearch $gnets $g] < 0} {lappend gnets $g}
    }
    array set ty {}
    set k 0
    foreach n $sdnets {set ty(sd,$n) [expr {$ybot + 0.9 + $k * 0.8}]; incr k}
    set ytop [expr {$ybot + 1.0 + $k * 0.8 + $wmax}]
    set k 0
    foreach n $gnets {set ty(g,$n) [expr {$ytop + 1.0 + $k * 0.8}]; incr k}
    set yring [expr {$ytop + 1.1 + $k * 0.8}]
    set nf [llength $fl]
    set xprev {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [lindex $xs $i]
        lassign [lindex $fl $i] type w l d g s
        place [devcell $type $w $l 1 0] ${name}_$i $x [expr {$ytop - $w / 2.0}]
        set yb [expr {$ytop - $w}]
        if {$taps && $i > 0} {
            set lp [lindex $fl [expr {$i - 1}] 2]
            tapstrip [expr {($xprev + $lp / 2.0 + $x - $l / 2.0) / 2.0}] $ybot $yring $supply
        }
        set xprev $x
        if {$d eq ""} {
            # dummy: every terminal on the supply
            set hx [expr {$l / 2.0 + 0.26}]
            rect metal1 [expr {$x - $hx}] $ybot [expr {$x + $hx}] [expr {$ytop + 0.39}]
            continue
        }
        set side [expr {$i < $nf / 2 ? -1 : 1}]
        foreach n [list $d $s] sd [list $side [expr {-$side}]] {
            set xsd [expr {$x + $sd * ($l / 2.0 + 0.145)}]
            if {$n eq $supply} {
                rect metal1 [expr {$xsd - 0.115}] $ybot [expr {$xsd + 0.115}] [expr {$yb + 0.1}]
            } else {
                rect metal1 [expr {$xsd - 0.115}] [expr {$ty(sd,$n) - 0.13}] [expr {$xsd + 0.115}] [expr {$yb + 0.1}]
                via1 $xsd $ty(sd,$n)
            }
        }
        rect metal1 [expr {$x - 0.2}] [expr {$ytop + 0.16}] [expr {$x + 0.2}] [expr {$ty(g,$g) + 0.13}]
        via1 $x $ty(g,$g)
    }
    ring $supply $ybot $yring
    foreach key [array names ty] {add_track [lindex [split $key ,] 1] $ty($key)}
    return $yring
}

# ================================================================ input core
# Unit: input device M1 (gate pad below) left, diode M2 (gate pad above) right,
# their facing strips joined on m1 (node x), M2's gate pad tied to x.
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
array set unit_nets {
    a_p {sp INP ta}  a_n {sn INN ta}
    b_p {sp INP tb}  b_n {sn INN tb}
    c_p {sp INP tc}  c_n {sn INN tc}
}
proc core_draw {ybot} {
    global NCOL UP U2 UNIT1 UNIT2 unit_nets
    set yc [expr {$ybot + 13.0}]
    # tracks: drains over the upper half, tails over the lower half, inputs below
    array set ty [list sp [expr {$yc + 8.0}] sn [expr {$yc + 6.5}] \
        ta [expr {$yc - 3.0}] tb [expr {$yc - 4.5}] tc [expr {$yc - 6.0}] \
        INP [expr {$yc - 11.2}] INN [expr {$yc - 12.0}]]
    for {set col 0} {$col < $NCOL} {incr col} {
        set x1 [expr {$col * $UP}]
        set x2 [expr {$x1 + $U2}]
        set kind [unit_kind $col]
        place $UNIT1 u${col}_m1 $x1 $yc
        place $UNIT2 u${col}_m2 $x2 $yc
        # node x: M1's right strip to M2's left strip, and to M2's gate pad
        rect metal1 [expr {$x1 + 0.53}] [expr {$yc - 10.0}] [expr {$x2 - 0.53}] [expr {$yc + 10.0}]
        rect metal1 [expr {$x1 + 0.53}] [expr {$yc + 9.9}] [expr {$x2 - 0.44}] [expr {$yc + 10.39}]
        if {$kind eq "dummy"} {
            # every terminal of both devices on VSS, joined to the ring
            rect metal1 [expr {$x1 - 0.76}] [expr {$yc - 10.39}] [expr {$x2 + 0.76}] [expr {$yc + 10.39}]
            rect metal1 [expr {$x1 - 0.76}] [expr {$yc + 10.0}] [expr {$x1 + 0.4}] [expr {$yc + 12.0}]
            continue
        }
        lassign $unit_nets($kind) nd ng nt
        # drain: M1's left strip; tail: M2's right strip
        via1 [expr {$x1 - 0.645}] $ty($nd)
        via1 [expr {$x2 + 0.645}] $ty($nt)
        # gate: stub from M1's lower pad to its input track
        rect metal1 [expr {$x1 - 0.2}] [expr {$yc - 10.39}] [expr {$x1 + 0.2}] [expr {$ty($ng) + 0.13}]
        via1 $x1 $ty($ng)
    }
    ring VSS $ybot [expr {$yc + 12.0}]
    foreach n [array names ty] {add_track $n $ty($n)}
    return [expr {$yc + 12.0}]
}

# ================================================================ draw
set y 0.0
set prev VSS
foreach r $ROWS {
    lassign $r name supply taps spec
    if {$name eq "core"} {set supply VSS}
    if {$supply ne $prev} {set y [expr {$y + 3.0}]}   ;# p-tap ring to n-well ring
    set prev $supply
    if {$name eq "core"} {set y [core_draw $y]} else {set y [row_draw $name $supply $taps $spec $y]}
}
set YTOP $y

# trunks: every net with more than one track
foreach net [lsort [array names tracks]] {
    if {[llength $tracks($net)] < 2} continue
    if {![info exists TRUNK_DX($net)]} {error "no trunk column for $net"}
    trunk [expr {$XMID + $TRUNK_DX($net)}] $tracks($net)
}

# ================================================================ labels
# ports on the tracks' left ends (the supplies on the rings' corners)
foreach n {INP INN IBIAS FAST OUT IPED IDLY} {
    port_label $n metal2 [expr {$RXL + 1.2}] [lindex [lsort -real $tracks($n)] 0]
}
port_label VSS metal1 $RXL 0.0
port_label VDD metal1 $RXL $YTOP
foreach n {sp sn ta tb tc nc pu} {
    if {[info exists tracks($n)]} {net_label $n metal2 [expr {$RXL + 1.6}] [lindex $tracks($n) 0]}
}

# ================================================================ finish
select top cell
set bb [um {box values}]
puts "ifm_ota: [format %.2f [expr {[lindex $bb 2] - [lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3] - [lindex $bb 1]}]] um"
flatten ifm_ota
load ifm_ota
select top cell
gds write $out/ifm_ota.gds
save $out/ifm_ota.mag
puts "ifm_ota: written"
quit -noprompt
