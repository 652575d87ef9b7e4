# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl
drc off
units microns
cellname rename (UNNAMED) vco_core
load vco_core

source layout/draw.tcl

set mos {guard 1 viagl 100 viagr 100 viagt 0 viagb 0}
set mim sky130_fd_pr__cap_mim_m3_1
set hipo sky130_fd_pr__res_high_po_0p35

# header
device xmh sky130_fd_pr__pfet_01v8 0 170 {} w 10 l 0.25 nf 60 {*}$mos
sd_bar 0 0.25 60 even 165.2 166.4 3.5 0.8
sd_bar 0 0.25 60 odd 173.6 174.8
gate_bar 0 0.25 60 top 175.205 0 3.3
gate_bar 0 0.25 60 bottom 164.795 0 3.3
foreach side {left right} {
    square via1 [ring_x 0 0.25 60 $side] 165.8 0.32
}
stack 19 175.37 2 3
stack 19 164.63 2 3
rect metal3 18.8 164.43 19.2 175.57
label_port vdd metal2 -20 165.2 -17.5 166.4
label_port en_b metal3 18.8 170 19.2 171

# cross-coupled pair
device xmp sky130_fd_pr__pfet_01v8_lvt 0 154 {} w 4 l 0.35 nf 33 {*}$mos
sd_bar 0 0.35 33 even 152.15 153.2 0.7 0.7
sd_bar 0 0.35 33 odd 154.8 155.85
gate_bar 0 0.35 33 top 156.205
gate_bar 0 0.35 33 bottom 151.795
foreach side {left right} {
    square via1 [ring_x 0 0.35 33 $side] 152.675 0.32
}
foreach vx {-6 -3 3 6} {
    stack $vx 152.675 2 3
    stack $vx 174.2 2 3
    rect metal3 [expr {$vx - 0.4}] 152.4 [expr {$vx + 0.4}] 174.5
}
stack 0 155.3 2 4
stack 0 156.37 2 4
rect metal4 -34 154.7 0 155.7
rect metal4 0 156.1 34 157.3

# mn in its own p-well over deep n-well, ringed by n-well on vdd
device xmn sky130_fd_pr__nfet_01v8_lvt 0 140 {} w 3.55 l 0.15 nf 8 guard 1 viagl 0 viagr 100 viagt 0 viagb 0
sd_bar 0 0.15 8 even 138.3 139.3
sd_bar 0 0.15 8 odd 140.7 141.7
gate_bar 0 0.15 8 top 141.96 2.215
gate_bar 0 0.15 8 bottom 138.04 1.735
rect metal2 -3.56 137.71 -3.24 142.29
stack -3.4 140 2 4
rect metal4 -34 139.4 -3.2 140.6
stack 0 141.2 2 4
rect metal4 -0.2 140.8 34 141.8
square via1 2.49 139 0.32
rect metal2 2.33 138.84 3.6 139.16
stack 3.4 139 2 3
rect metal3 3.2 130.6 3.6 139.2
label_port body metal3 3.2 130.6 22 131.4

rect dnwell -5.1 134.8 5.1 145.2
foreach {layer inner outer} {nwell 4.0 5.5 nsubdiff 4.25 5.25 nsubdiffcont 4.45 5.05 viali 4.5 5.0 metal1 4.4 5.1} {
    set yi [expr {$inner + 0.1}]
    set yo [expr {$outer + 0.1}]
    rect $layer -$outer [expr {140 - $yo}] $outer [expr {140 - $yi}]
    rect $layer -$outer [expr {140 + $yi}] $outer [expr {140 + $yo}]
    rect $layer -$outer [expr {140 - $yo}] -$inner [expr {140 + $yo}]
    rect $layer $inner [expr {140 - $yo}] $outer [expr {140 + $yo}]
}
rect metal1 -8.2 144.5 -5.1 145.2
stack -8 144.85 1 3
rect metal3 -8.2 144.65 -7.8 166
stack -8 165.8 2 3

# bank switches, bit 1 then bit 0
foreach {bit y nf} {1 124 8 0 111 4} {
    device xms$bit sky130_fd_pr__nfet_01v8 0 $y {} w 5 l 0.15 nf $nf guard 1
    set bottom [expr {$y - 2.5}]
    set top [expr {$y + 2.5}]
    set half [expr {0.48 * $nf / 2.0 + 0.16}]
    sd_bar 0 0.15 $nf even [expr {$bottom + 0.15}] [expr {$bottom + 1.3}] [expr {9.2 - $half}] 0
    sd_bar 0 0.15 $nf odd [expr {$top - 1.3}] [expr {$top - 0.15}] 0 [expr {9.2 - $half}]
    set pad_top [expr {$top + 0.16}]
    set pad_bottom [expr {$bottom - 0.16}]
    gate_bar 0 0.15 $nf top $pad_top 0 [expr {4.2 - ([gate_x 0 0.15 $nf [expr {$nf - 1}]] + 0.145)}]
    gate_bar 0 0.15 $nf bottom $pad_bottom 0 [expr {4.2 - ([gate_x 0 0.15 $nf [expr {$nf - 2}]] + 0.145)}]
    rect metal1 -6.145 $pad_top 6.145 [expr {$pad_top + 0.33}]
    stack 4 [expr {$pad_top + 0.165}] 2 4
    stack 4 [expr {$pad_bottom - 0.165}] 2 4
    rect metal4 3.75 [expr {$pad_bottom - 0.415}] 4.25 [expr {$pad_top + 0.415}]
    label_port bank$bit metal4 3.75 [expr {$y - 0.5}] 4.25 [expr {$y + 0.5}]

    # shunts to vss, sources through their tap rings to the spine
    set shunt_y [expr {$pad_top - 0.66}]
    device xmg${bit}p sky130_fd_pr__nfet_01v8 -6 $shunt_y {} w 1 l 0.15 nf 1 guard 1
    device xmg${bit}n sky130_fd_pr__nfet_01v8 6 $shunt_y {} w 1 l 0.15 nf 1 guard 1
    set corner [expr {$shunt_y - 1.285}]
    foreach x {-6.79 6.79} {
        set strap [expr {$x < 0 ? -6.22 : 6.22}]
        rect locali $x [expr {$shunt_y - 0.1}] $strap [expr {$shunt_y + 0.1}]
        stack $x $corner 0 3
        rect metal3 $x [expr {$corner - 0.25}] [expr {$x < 0 ? -1.5 : 1.5}] [expr {$corner + 0.25}]
    }
    foreach x {-6 6} {
        rect metal1 [expr {$x - 0.145}] [expr {$shunt_y - 0.99}] [expr {$x + 0.145}] [expr {$shunt_y - 0.66}]
    }
    square via1 -5.78 $shunt_y 0.32
    rect metal2 -5.94 [expr {$bottom + 0.5}] -5.62 [expr {$shunt_y + 0.16}]
    square via1 5.78 [expr {$top - 0.6}] 0.32

    # bank node wires to the capacitors
    set low [expr {$bottom + 0.725}]
    set high [expr {$top - 0.725}]
    stack -8.8 $low 2 3
    rect metal3 -40 [expr {$low - 1.5}] -9 [expr {$low + 1.5}]
    stack 8.8 $high 2 3
    rect metal3 9 [expr {$low - 1.5}] 40 [expr {$high + 1.5}]
}

# tank capacitors, mirrored about x = 0
device xcvp $mim -60 205 sideways w 42 l 42 wmax 60 lmax 60
device xcvn $mim 60 205 {} w 42 l 42 wmax 60 lmax 60
device xcfp $mim -51.15 160 sideways w 24.3 l 24.3
device xcfn $mim 49.45 160 {} w 20.9 l 20.9
device xcb1p $mim -44.325 124 sideways w 10.65 l 10.65
device xcb1n $mim 44.325 124 {} w 10.65 l 10.65
device xcb0p $mim -42.725 111 sideways w 7.45 l 7.45
device xcb0n $mim 42.725 111 {} w 7.45 l 7.45
foreach {y1 y2} {186 224 149 171 120 128 108.5 113.5} {
    rect metal4 -41 $y1 -30 $y2
    rect metal4 30 $y1 41 $y2
}
rect metal4 -34 107.5 -30 229
rect metal4 30 107.5 34 229
label_port xp metal4 -34 229 -30 232
label_port xn metal4 30 229 34 232

# centre tap capacitor
device xctap $mim 0 205 {} w 50 l 50 wmax 60 lmax 60
label_port tap metal4 -2 226 2 229

# varactors under their coupling capacitors
foreach {name x vtune_side} {xvp -60 right xvn 60 left} {
    set vias [expr {$vtune_side eq "right" ? "viagl 0 viagr 100" : "viagl 100 viagr 0"}]
    device $name sky130_fd_pr__pfet_01v8 $x 205 {} w 5 l 0.5 nf 48 guard 1 viagt 0 viagb 0 {*}$vias
    set reach [expr {97 - abs($x) - 18.96 - 0.16 - 1.5}]
    if {$x < 0} {
        sd_bar $x 0.5 48 all 202.65 203.85 $reach 0
        stack -95.5 203.25 2 3
    } else {
        sd_bar $x 0.5 48 all 202.65 203.85 0 $reach
        stack 95.5 203.25 2 3
    }
    gate_bar $x 0.5 48 bottom 202.295
    # via2 must keep 0.1 um off the mim, so the gates reach their plate beside it
    if {$x < 0} {
        gate_bar $x 0.5 48 top 207.705 0 2.6
        stack -38.4 207.87 2 3
        rect metal3 -38.9 207.62 -38.4 208.12
    } else {
        gate_bar $x 0.5 48 top 207.705 2.6 0
        stack 38.4 207.87 2 3
        rect metal3 38.4 207.62 38.9 208.12
    }
    set ring [ring_x $x 0.5 48 $vtune_side]
    square via1 $ring 206.5 0.32
    rect metal2 [expr {$ring - 0.16}] 195.5 [expr {$ring + 0.16}] 206.66
}
rect metal2 -40.63 195.5 40.63 196.5
label_port vtune metal2 -1 195.5 1 196.5

# varactor gate bias resistors, under the same capacitors
foreach {name x bias_x} {xrvp -70 -71.245 xrvn 70 71.245} {
    device $name $hipo $x 187 {} l 10.94 nx 4 snake 1 guard 0
    set plate_x [expr {2 * $x - $bias_x}]
    stack $plate_x 182.6 0 3 0.35
    rect metal3 [expr {$plate_x - 0.25}] 182.35 [expr {$plate_x + 0.25}] 184
    stack $bias_x 182.6 0 2 0.35
    set track [expr {$x < 0 ? -88.7 : 88.7}]
    rect metal2 $bias_x 182.4 $track 182.8
    stack $track 182.6 2 4
    rect metal4 [expr {$track - 0.3}] 9.7 [expr {$track + 0.3}] 182.85
}
rect metal4 -89 9.7 89 10.3

# vss rails, spine and substrate tap
rect metal3 -97 2 97 5
rect metal3 -97 2 -94 230
rect metal3 94 2 97 230
rect metal3 -97 228 97 230
rect metal3 -1.5 2 1.5 139.3
stack 0 138.8 2 3
rect metal3 -97 155 -62 165
rect metal3 59.5 155 97 165
rect psubdiff -20 2.5 20 4.5
rect psubdiffcont -19.8 2.8 19.8 4.2
rect viali -19.8 2.8 19.8 4.2
rect via1 -19.8 2.8 19.8 4.2
rect via2 -19.8 2.8 19.8 4.2
label_port vss metal3 -3 2 3 5

# core supply decoupling and its wire
device xcvc $mim -50 60 {} w 50 l 50 wmax 60 lmax 60
rect metal3 -97 50 -75 70
stack 0 174.2 2 5
rect metal5 -1.5 70 1.5 175
rect metal5 -50 70 37 72.2
square via4 -50 71.1 1.6
label_port vcore metal5 -1.5 100 1.5 103

# varactor bias divider and its capacitor
device xcvb $mim 60 60 {} w 16 l 16
rect metal4 59 10 61 62
rect metal3 68.5 55 97 65
device xrbt $hipo 37 80 {} l 19.94 nx 4 snake 1 guard 0
stack 35.755 71.11 0 5 0.35
stack 38.245 71.11 0 4 0.35
rect metal4 38.045 10 38.445 73.31
device xrbb $hipo 44 88 {} l 31.94 nx 4 snake 1 guard 0
stack 42.755 73.11 0 4 0.35
rect metal4 38.045 72.91 42.955 73.31
stack 45.245 73.11 0 3 0.35
rect metal3 45.045 72.6 97 73.6

# bank bias resistors
foreach {side} {-1 1} {
    set x1 [expr {12 * $side}]
    set x0 [expr {15 * $side}]
    device xrb1[expr {$side < 0 ? "p" : "n"}] $hipo $x1 110 {} l 20 guard 0
    device xrb0[expr {$side < 0 ? "p" : "n"}] $hipo $x0 97 {} l 20 guard 0
    stack $x1 [expr {$side < 0 ? 121.2 : 121}] 1 3
    stack $x1 99 1 2
    stack $x0 108 1 3
    stack $x0 86 1 2
}
rect metal2 -12.2 98.8 12.2 99.2
rect metal2 -17.955 85.8 17.955 86.2
device xrm1t $hipo -6 80 upsidedown l 33.44 nx 4 snake 1 guard 0
device xrm1b $hipo 6 86.25 upsidedown l 20.94 nx 4 snake 1 guard 0
device xrm0t $hipo -19 67 upsidedown l 33.44 nx 4 snake 1 guard 0
device xrm0b $hipo 19 73.25 upsidedown l 20.94 nx 4 snake 1 guard 0
foreach {x y} {-4.755 95.64 7.245 95.64 -17.755 82.64 17.755 82.64} {
    stack $x $y 0 2 0.35
    rect metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y > 90 ? 99.2 : 86.2}]
}
stack -7.245 95.64 0 2 0.35
label_port bank1_b metal2 -9.5 95.44 -7.045 95.84
stack -20.245 82.64 0 2 0.35
label_port bank0_b metal2 -22.5 82.44 -20.045 82.84
stack 4.755 95.64 0 3 0.35
rect metal3 1.5 95.44 4.955 95.84
stack 20.245 82.64 0 3 0.35
rect metal3 20.045 82.2 97 83

select top cell
file mkdir build/gds
gds write build/gds/vco_core.gds
quit -noprompt
