# array_core layout

set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/layout"}]
units microns
snap internal
drc off

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc v {layer x y} {                    ;# a 0.2 um via (Magic draws the cut smaller) centred at x y
    r $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}
proc lab {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}
proc dev {type w l nf topc} {           ;# a kit device cell; w is the width of one finger
    # conn_gates only for several fingers: with one finger it draws a Metal2 notch (M2.b).
    # A one-finger gate under 1 um wide gets no Metal2 pad (the kit's pad sits 0.12 um from the
    # strips' pads, M2.b): it is reached on Metal1.
    set vg [expr {$nf == 1 && $w < 1.0 && $l < 1.0 && $type eq "sg13_lv_nmos" ? 0 : 100}]
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 guard 0 \
        topc $topc botc [expr {1-$topc}] full_metal 1 conn_gates [expr {$nf > 1}] \
        viagate $vg doports 0]
}

cellname create array_core
load array_core

# ------------------------------------------------------------------ the array
# Unit cell (origin = device origin): drain (left) at x -1.09, source (right) at x +1.09,
# gate contact across the top at y 0.625 (Metal2 pad x -0.79..0.79, y 0.48..0.77).
set unit [dev sg13_lv_pmos 1.0 1.8 1 1]
set PX 3.2                              ;# column pitch
set PY 2.6                              ;# row pitch
set N 18                                ;# 16 x 16 grid plus the dummy ring

# Bit of each grid column (0..15), common-centroid about the centre line between columns 7 and 8:
# pairs at distance 1.5, 3.5, 5.5, 7.5 columns are bit 7, 2.5 and 6.5 bit 6, 4.5 bit 5.
set colbit {7 6 7 5 7 6 7 c c 7 6 7 5 7 6 7}
# Columns 7 and 8 (c): bit 4 in rows 0-3 and 12-15, bit 3 in 4-5 and 10-11, bit 2 in 6 and 9,
# bit 1 both in column 7 at rows 7 and 8, bit 0 at column 8 row 7, the spare at column 8 row 8.
proc bitof {c r} {
    global colbit
    set b [lindex $colbit $c]
    if {$b ne "c"} { return $b }
    set d [expr {$r < 8 ? $r : 15 - $r}]   ;# rows from the nearer edge
    if {$d <= 3} { return 4 }
    if {$d <= 5} { return 3 }
    if {$d == 6} { return 2 }
    if {$c == 7} { return 1 }
    return [expr {$r == 7 ? 0 : "spare"}]
}
# Gate-line position of each bit in a column (x from the unit's centre): one line in a
# single-bit column, four in each centre column.
proc trackx {c b} {
    if {$c == 7} { return [dict get {4 -0.63 3 -0.21 2 0.21 1 0.63} $b] }
    if {$c == 8} { return [dict get {4 -0.63 3 -0.21 2 0.21 0 0.63} $b] }
    return 0.0
}

set xr [expr {($N-1)*$PX}]
set yt [expr {($N-1)*$PY}]
array set lines {}                       ;# bit -> list of gate-line x
array set ylow {}                        ;# bit,x -> y of the lowest unit on that line
for {set i 0} {$i < $N} {incr i} {
    for {set j 0} {$j < $N} {incr j} {
        set x [expr {$i*$PX}]; set y [expr {$j*$PY}]
        place $unit $x $y
        # source to the row's n-well tie strip (Metal1)
        r metal1 [expr {$x+0.94}] [expr {$y-1.45}] [expr {$x+1.24}] [expr {$y-0.525}]
        set ring [expr {$i == 0 || $j == 0 || $i == $N-1 || $j == $N-1}]
        set b [expr {$ring ? "dummy" : [bitof [expr {$i-1}] [expr {$j-1}]]}]
        if {$b eq "dummy" || $b eq "spare"} {
            # dummy: gate and drain to VIN on Metal1 (gate to source, drain to the tie strip)
            r metal1 [expr {$x+0.84}] [expr {$y+0.52}] [expr {$x+1.24}] [expr {$y+0.73}]
            r metal1 [expr {$x+0.94}] [expr {$y+0.335}] [expr {$x+1.24}] [expr {$y+0.73}]
            r metal1 [expr {$x-1.24}] [expr {$y-1.45}] [expr {$x-0.94}] [expr {$y-0.525}]
            continue
        }
        # drain up to the row's VOUT strap (Metal4)
        r metal3 [expr {$x-1.34}] [expr {$y-0.565}] [expr {$x-0.99}] [expr {$y-0.125}]
        v via2 [expr {$x-1.09}] [expr {$y-0.415}]
        v via3 [expr {$x-1.09}] [expr {$y-0.415}]
        # source up to the row's VIN strap (Metal5)
        r metal3 [expr {$x+0.99}] [expr {$y-0.055}] [expr {$x+1.34}] [expr {$y+0.375}]
        r metal4 [expr {$x+0.99}] [expr {$y-0.055}] [expr {$x+1.34}] [expr {$y+0.375}]
        v via2 [expr {$x+1.09}] [expr {$y+0.225}]
        v via3 [expr {$x+1.09}] [expr {$y+0.225}]
        v via4 [expr {$x+1.09}] [expr {$y+0.225}]
        # gate onto its bit's line (Metal3)
        set tx [expr {$x + [trackx [expr {$i-1}] $b]}]
        v via2 $tx [expr {$y+0.625}]
        if {![info exists ylow($b,$tx)]} { set ylow($b,$tx) $y }   ;# the line's lowest unit
        lappend lines($b) $tx
    }
}
# per row: n-well tie strip (VIN, Metal1), VOUT strap (Metal4), VIN strap (Metal5)
for {set j 0} {$j < $N} {incr j} {
    set y [expr {$j*$PY}]
    r nsd -1.55 [expr {$y-1.45}] [expr {$xr+1.55}] [expr {$y-1.15}]
    r nsc -1.45 [expr {$y-1.38}] [expr {$xr+1.45}] [expr {$y-1.22}]
    r metal1 -1.55 [expr {$y-1.45}] [expr {$xr+1.55}] [expr {$y-1.15}]
    r metal4 -4.0 [expr {$y-2.0}] [expr {$xr+4.0}] [expr {$y-0.275}]
    # VIN strap 2.35 um wide: 0.25 um to the next row's, over the kit's 0.24 um beside a line wider
    # than 0.39 um (Mn.e); the trunks join the straps into one shape, so the gaps are notches
    r metal5 -6.0 [expr {$y-1.1}] [expr {$xr+6.0}] [expr {$y+1.25}]
}
r nwell -2.0 -2.1 [expr {$xr+2.0}] [expr {$yt+1.2}]
# VOUT trunks (Metal4) on both sides, joined by a bar below and above the grid
r metal4 -4.0 -4.0 -2.5 [expr {$yt+3.5}]
r metal4 [expr {$xr+2.5}] -4.0 [expr {$xr+4.0}] [expr {$yt+3.5}]
r metal4 -4.0 -4.0 [expr {$xr+4.0}] -2.7
r metal4 -4.0 [expr {$yt+2.2}] [expr {$xr+4.0}] [expr {$yt+3.5}]
# VIN trunks (Metal5), joined likewise; the left one runs down past the drivers
set ydrv 72.0                              ;# height of the driver column below the grid's top
r metal5 -6.0 [expr {$yt-$ydrv}] -4.5 [expr {$yt+5.7}]
r metal5 [expr {$xr+4.5}] -6.0 [expr {$xr+6.0}] [expr {$yt+5.7}]
r metal5 -6.0 -6.0 [expr {$xr+6.0}] -4.5
r metal5 -6.0 [expr {$yt+4.2}] [expr {$xr+6.0}] [expr {$yt+5.7}]

# gate lines (Metal3), one per bit and column, from the line's lowest unit up to the gate bus
# (Metal2) above the grid
set ybus0 [expr {$yt+1.4}]
proc ybus {b} { global ybus0; return [expr {$ybus0 + 0.6*$b}] }
proc xch {b} { return [expr {-7.0 - 0.7*$b}] }   ;# the bit's line in the channel (Metal4)
foreach b {0 1 2 3 4 5 6 7} {
    set yb [ybus $b]
    foreach tx [lsort -unique -real $lines($b)] {
        r metal3 [expr {$tx-0.1}] [expr {$ylow($b,$tx)+0.475}] [expr {$tx+0.1}] [expr {$yb+0.15}]
        v via2 $tx $yb
    }
    set xmax [lindex [lsort -real $lines($b)] end]
    r metal2 [expr {[xch $b]-0.2}] [expr {$yb-0.15}] [expr {$xmax+0.15}] [expr {$yb+0.15}]
    r metal3 [expr {[xch $b]-0.2}] [expr {$yb-0.2}] [expr {[xch $b]+0.2}] [expr {$yb+0.2}]
    v via2 [xch $b] $yb
    v via3 [xch $b] $yb
}

# ------------------------------------------------------------------ the drivers
# One row per bit, bit 7 at the top; each stage a PMOS over an NMOS (cells/gate_drv.sch, sizes
# and finger counts exactly). Stage: {Wp nfp Wn nfn}, totals as in the schematic.
set stages {
    7 {{0.84 1 0.55 1} {7 2 4.6 2} {60 15 40 10}}
    6 {{0.84 1 0.55 1} {5 2 3.4 2} {30 8 20 8}}
    5 {{0.84 1 0.55 1} {3.6 1 2.4 1} {16 4 10.8 4}}
    4 {{0.84 1 0.55 1} {2.7 1 1.8 1} {9 3 6 3}}
    3 {{0.84 1 0.55 1} {2 1 1.3 1} {4.5 2 3 2}}
    2 {{0.84 1 0.55 1}}
    1 {{0.84 1 0.55 1}}
    0 {{0.84 1 0.55 1}}
}
set FP 0.51                              ;# finger pitch at L 0.13
set xdr -14.0                            ;# right edge of the driver column
set xdl -34.0                            ;# left edge
set ytop [expr {$yt+0.5}]
r metal2 $xdl [expr {$yt-$ydrv}] [expr {$xdl+0.4}] $ytop   ;# VSS spine
set yrow $ytop
foreach {b st} $stages {
    set wp 0; set wn 0
    foreach s $st { lassign $s Wp np Wn nn
        set wp [expr {max($wp, double($Wp)/$np)}]; set wn [expr {max($wn, double($Wn)/$nn)}] }
    set yvdd [expr {$yrow - 0.5}]
    set ygp [expr {$yvdd - 0.6 - $wp - 0.25}]     ;# PMOS gate bar
    set ygn [expr {$ygp - 0.8}]                   ;# NMOS gate bar
    set yvss [expr {$ygn - 0.25 - $wn - 0.6}]
    set yrow [expr {$yvss - 1.0}]
    # rails with their ties: VDD over an n-well tie, VSS over a substrate tie
    r nwell [expr {$xdl+0.6}] [expr {$ygp-0.3}] $xdr [expr {$yvdd+0.6}]
    r nsd [expr {$xdl+1.0}] [expr {$yvdd-0.15}] [expr {$xdr-0.4}] [expr {$yvdd+0.15}]
    r nsc [expr {$xdl+1.1}] [expr {$yvdd-0.08}] [expr {$xdr-0.5}] [expr {$yvdd+0.08}]
    r metal1 [expr {$xdl+1.0}] [expr {$yvdd-0.15}] $xdr [expr {$yvdd+0.15}]
    r psd [expr {$xdl+1.0}] [expr {$yvss-0.15}] [expr {$xdr-0.4}] [expr {$yvss+0.15}]
    r psc [expr {$xdl+1.1}] [expr {$yvss-0.08}] [expr {$xdr-0.5}] [expr {$yvss+0.08}]
    r metal1 $xdl [expr {$yvss-0.15}] [expr {$xdr-0.4}] [expr {$yvss+0.15}]
    v via1 [expr {$xdl+0.2}] $yvss
    # VDD: stack from the rail's right end to Metal5, then across to the VIN trunk
    foreach {ly} {metal2 metal3 metal4} { r $ly [expr {$xdr-0.4}] [expr {$yvdd-0.2}] $xdr [expr {$yvdd+0.2}] }
    foreach vy {via1 via2 via3 via4} { v $vy [expr {$xdr-0.2}] $yvdd }
    r metal5 [expr {$xdr-0.4}] [expr {$yvdd-0.3}] -4.5 [expr {$yvdd+0.3}]
    # the stages, left to right
    set x [expr {$xdl + 2.5}]
    set prev ""                                   ;# x of the previous stage's output line
    foreach s $st {
        lassign $s Wp np Wn nn
        set nf [expr {max($np, $nn)}]
        set xc [expr {$x + $nf*$FP/2.0 + 0.3}]
        set xo [expr {$xc + ($nf/2.0)*$FP + 0.6}]    ;# the stage's output line (Metal3)
        foreach {type W n yg sgn rail} [list sg13_lv_pmos $Wp $np $ygp 1 $yvdd sg13_lv_nmos $Wn $nn $ygn -1 $yvss] {
            set wf [expr {double($W)/$n}]
            set c [dev $type $wf 0.13 $n [expr {$sgn < 0}]]
            set yo [expr {$yg + $sgn*($wf/2.0 + 0.125)}]
            place $c $xc $yo
            set ymid [expr {$yo + $sgn*0.095}]
            set yedge [expr {$yo + $sgn*($wf/2.0 + 0.095 - 0.07)}]  ;# strip end away from the gate
            for {set k 0} {$k <= $n} {incr k} {
                set xs [expr {$xc + ($k - $n/2.0)*$FP}]
                # the strip's Metal2 pad lengthened towards the rail (Metal2 area, M2.d)
                r metal2 [expr {$xs-0.1}] [expr {min($ymid, $yedge + $sgn*0.5)}] [expr {$xs+0.1}] [expr {max($ymid, $yedge + $sgn*0.5)}]
                if {$k % 2 == 0} {
                    r metal1 [expr {$xs-0.13}] [expr {min($yedge,$rail)}] [expr {$xs+0.13}] [expr {max($yedge,$rail)}]
                } else {
                    v via2 $xs $ymid
                }
            }
            # drain bar (Metal3) from the first drain strip to the stage's output line
            set xfirst [expr {$xc + (1 - $n/2.0)*$FP}]
            r metal3 [expr {$xfirst-0.1}] [expr {$ymid-0.15}] [expr {$xo+0.15}] [expr {$ymid+0.15}]
            set ymid_$sgn $ymid
            set gl_$sgn [expr {$n == 1 ? $xc - 0.215 : $xc - (($n-1)/2.0*$FP + 0.255)}]
            set gv_$sgn [expr {$n == 1 ? $xc : [set gl_$sgn] + 0.15}]
        }
        r metal3 [expr {$xo-0.15}] [expr {${ymid_-1}-0.15}] [expr {$xo+0.15}] [expr {${ymid_1}+0.15}]
        # gate: PMOS and NMOS bars joined on Metal1 at the left end
        set gl [expr {max(${gl_1}, ${gl_-1})}]
        r metal1 $gl [expr {$ygn-0.1}] [expr {$gl+0.3}] [expr {$ygp+0.1}]
        # one-finger devices: their small gate pads joined on Metal2 (Metal2 area, M2.d)
        if {$np == 1 || $nn == 1} { r metal2 [expr {$xc-0.1}] $ygn [expr {$xc+0.1}] $ygp }
        # input: from the previous stage's output line, or the D port
        set xin [expr {$prev eq "" ? $xdl - 1.0 : $prev - 0.15}]
        r metal3 $xin [expr {$ygp-0.15}] [expr {${gv_1}+0.15}] [expr {$ygp+0.15}]
        v via2 ${gv_1} $ygp
        if {$prev eq ""} { lab D$b metal3 [expr {$xdl-1.0}] [expr {$ygp-0.15}] [expr {$xdl-0.5}] [expr {$ygp+0.15}] }
        set prev $xo
        set x [expr {$xo + 1.0}]
    }
    # output: to the bit's channel line (Metal4) and up to the gate bus
    r metal3 [expr {$prev-0.15}] [expr {$ygp-0.15}] [expr {[xch $b]+0.2}] [expr {$ygp+0.15}]
    v via3 [xch $b] $ygp
    r metal4 [expr {[xch $b]-0.15}] [expr {$ygp-0.2}] [expr {[xch $b]+0.15}] [expr {[ybus $b]+0.2}]
}

# ------------------------------------------------------------------ ports
lab VOUT metal4 -4.0 10.0 -2.5 11.0
lab VDD metal5 -6.0 10.0 -4.5 11.0
lab VSS metal2 $xdl 10.0 [expr {$xdl+0.4}] 11.0

select top cell
puts "array_core bbox (um): [box values]"

gds write $out/array_core.gds
quit -noprompt
