# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl
drc off
units microns
cellname rename (UNNAMED) vco_core
load vco_core

source layout/draw.tcl

set mos {guard 1 viagl 100 viagr 100 viagt 0 viagb 0}
set mim sky130_fd_pr__cap_mim_m3_1
set hipo sky130_fd_pr__res_high_po_0p35

# header, source on top towards the vdd bus, drain below towards mp
device xmh sky130_fd_pr__pfet_01v8 0 170 {} w 10 l 0.25 nf 60 {*}$mos
sd_bar 0 0.25 60 even 171.6 174.8 0.8 0.8
sd_bar 0 0.25 60 odd 165.2 168.4
gate_bar 0 0.25 60 top 175.205 0 3.3
gate_bar 0 0.25 60 bottom 164.795 0 3.3
foreach side {left right} {
    square via1 [ring_x 0 0.25 60 $side] 174.2 0.32
}
stack 0 173.2 2 3 32.4 3.0
rect metal3 -16.4 171.6 16.4 178.45
stack 0 177.2 3 4 32.4 2.5
stack 0 177.75 4 5 32.4 2.86
rect metal5 -97 176.2 0 179.3
label_port vdd metal5 -97 176.2 -94 179.3
stack 0 166.8 2 3 32.4 3.0

# enable, out to the right edge over the xn trunk
stack 19 175.37 2 3
stack 19 164.63 2 3
rect metal3 18.8 164.43 19.2 178.05
stack 19 177.8 3 5
rect metal5 18.2 177.0 97 178.6
label_port en_b metal5 94 177.0 97 178.6

# cross-coupled pair, mp's source on top next to the header's drain
device xmp sky130_fd_pr__pfet_01v8_lvt 0 154 {} w 4 l 0.35 nf 41 {*}$mos
sd_bar 0 0.35 41 even 154.8 155.85 0.7 0.7
sd_bar 0 0.35 41 odd 152.15 153.2
gate_bar 0 0.35 41 top 156.205 0 2.705
gate_bar 0 0.35 41 bottom 151.795 0 2.705
foreach side {left right} {
    square via1 [ring_x 0 0.35 41 $side] 155.325 0.32
}
stack 0 155.325 2 3 26.2 0.95
rect metal3 -13.4 154.8 13.4 168.45
rect metal3 -16.4 163.9 16.4 168.45

# vcore down the centre on metal5
stack 0 161.0 3 5 6 4.6
rect metal5 -3 2 3 163.42
label_port vcore metal5 -3 2 3 5

# mp drain to xp on a strap across the whole drain bar, mp gates to xn
stack 0 152.675 2 4 26.2 0.95
rect metal4 -30 150.5 13.4 154.5
rect metal2 14.4 151.465 15.6 156.535
stack 15 154.0 2 4 1.2 4.4
rect metal4 14.4 152.0 30 156.0

# mn in its own p-well over deep n-well, ringed by n-well on vdd
# its eight fingers carry the whole core current, so each strip gets via1 along its length under a metal2
# comb, sources joined below and drains above; the gates are joined on metal1 alone to leave metal2 free
device xmn sky130_fd_pr__nfet_01v8_lvt 0 140 {} w 3.55 l 0.15 nf 10 guard 1 viagl 0 viagr 100 viagt 0 viagb 0
for {set k 0} {$k <= 10} {incr k} {
    set x [strip 0 0.15 10 $k]
    if {$k % 2 == 0} {
        rect metal2 [expr {$x - 0.13}] 136.3 [expr {$x + 0.13}] 141.805
    } else {
        rect metal2 [expr {$x - 0.13}] 138.195 [expr {$x + 0.13}] 143.85
    }
    foreach {y1 y2} {138.26 139.9 140.1 141.74} {
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}
rect metal2 -2.56 136.3 2.56 137.55
rect metal2 -2.56 142.45 2.56 143.85
stack 0 136.9 2 3 4.9 1.1
stack 0 143.15 2 4 4.9 1.2
rect metal4 -2.0 141.0 30 144.2
rect metal1 -4.38 141.96 2.305 142.29
rect metal1 -4.38 137.71 1.825 138.04
rect metal1 -4.38 137.71 -3.78 142.29
stack -4.08 140 1 4 0.6 4.4
rect metal4 -30 139.0 -3.78 141.0

# body from the p-well's tap ring, down to the bottom edge
square via1 2.97 139 0.32
rect metal2 2.81 138.84 14.3 139.16
stack 14 139 2 4
rect metal4 13.7 2 14.3 139.25
label_port body metal4 13.7 2 14.3 5

rect dnwell -5.6 134.3 5.6 145.7
foreach {layer inner outer} {nwell 4.5 6.0 nsubdiff 4.75 5.75 nsubdiffcont 4.95 5.55 viali 5.0 5.5 metal1 4.9 5.6} {
    set yi [expr {$inner + 0.1}]
    set yo [expr {$outer + 0.1}]
    rect $layer -$outer [expr {140 - $yo}] $outer [expr {140 - $yi}]
    rect $layer -$outer [expr {140 + $yi}] $outer [expr {140 + $yo}]
    rect $layer -$outer [expr {140 - $yo}] -$inner [expr {140 + $yo}]
    rect $layer $inner [expr {140 - $yo}] $outer [expr {140 + $yo}]
}

# the ring's tie to vdd
rect metal1 -20.2 144.5 -5.6 145.2
stack -20 144.85 1 3
rect metal3 -20.2 144.6 -19.8 177.75
stack -20 177.75 3 5

# an off pfet in the ring's n-well, so that the ring is the body of a device and a lost tie shows in lvs
device xmdw sky130_fd_pr__pfet_01v8 -7.6 140 {} w 0.42 l 1 nf 1 guard 0
rect nwell -8.6 139.2 -5.4 140.8
rect metal1 -7.12 139.79 -4.9 140.645
rect metal1 -8.9 139.79 -8.13 140.21
rect metal1 -8.9 136.4 -8.6 140.21
stack -8.75 136.65 1 3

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
    stack -8.5 $low 2 3 1.6 1.05
    rect metal3 -40 [expr {$low - 1.5}] -7.7 [expr {$low + 1.5}]
    stack 8.5 $high 2 3 1.6 1.05
    rect metal3 7.7 [expr {$low - 1.5}] 40 [expr {$high + 1.5}]
}

# bank gates down to the bottom edge
rect metal4 3.75 2 4.25 108.0
label_port bank0 metal4 3.75 2 4.25 5
rect metal4 3.75 116.7 4.25 121.0
rect metal4 3.75 116.7 9.3 117.3
rect metal4 8.7 2 9.3 117.3
label_port bank1 metal4 8.7 2 9.3 5

# tank capacitors, mirrored about x = 0
device xcvp $mim -60 205 sideways w 42 l 42 wmax 60 lmax 60
device xcvn $mim 60 205 {} w 42 l 42 wmax 60 lmax 60
# the fixed capacitors keep their inner and bottom edges when trimmed, so that their straps still land
set cfp 20.34
set cfn 16.10
device xcfp $mim [expr {-39.505 - $cfp / 2.0}] [expr {148.355 + $cfp / 2.0}] sideways w $cfp l $cfp
device xcfn $mim [expr {39.605 + $cfn / 2.0}] [expr {150.155 + $cfn / 2.0}] {} w $cfn l $cfn
device xcb1p $mim -44.325 124 sideways w 10.65 l 10.65
device xcb1n $mim 44.325 124 {} w 10.65 l 10.65
device xcb0p $mim -42.725 111 sideways w 7.45 l 7.45
device xcb0n $mim 42.725 111 {} w 7.45 l 7.45
foreach {y1 y2} {186 224 149 171 120 128 108.5 113.5} {
    rect metal4 -41 $y1 -30 $y2
    rect metal4 30 $y1 41 $y2
}

# xp and xn trunks on metal4 and metal5, 10 um wide down to the pair and 4 um on to the bank, metal5 broken
# where vdd and en_b cross
foreach side {-1 1} {
    set x [expr {33 * $side}]
    rect metal4 [expr {$x - 5}] 145 [expr {$x + 5}] 232
    foreach {y1 y2} {145 174.6 180.9 232} {
        stack $x [expr {($y1 + $y2) / 2.0}] 4 5 9.76 [expr {$y2 - $y1 - 0.24}]
    }
    set x [expr {32 * $side}]
    rect metal4 [expr {$x - 2}] 107.5 [expr {$x + 2}] 145
    stack $x 126.25 4 5 3.76 37.26
}
label_port xp metal5 -38 229 -28 232
label_port xn metal5 28 229 38 232

# centre tap capacitor
device xctap $mim 0 205 {} w 50 l 50 wmax 60 lmax 60
label_port tap metal4 -2 226 2 232

# varactors under their coupling capacitors, ten rows of 48 half-micron fingers each, with n+ well taps
# between the rows so that the well current crosses under 0.61 um of field oxide instead of along a 5 um finger
set var_w 0.5
set var_rows 10
set var_height [expr {$var_w + 1.0}]
set var_pitch [expr {$var_height + 0.7}]
set var_base 202.0
foreach {name x} {xvp -60 xvn 60} {
    set side [expr {$x < 0 ? -1 : 1}]
    set near [expr {$x - 19.285 * $side}]
    set far [expr {$x + 19.285 * $side}]
    for {set row 0} {$row < $var_rows} {incr row} {
        set y [expr {$var_base + $row * $var_pitch}]
        device $name$row sky130_fd_pr__pfet_01v8 $x [expr {$y + $var_height / 2.0}] {} w $var_w l 0.5 nf 48 guard 0

        # every gate fed at both ends, into the plate on both sides of the capacitor
        foreach {y1 y2} [list [expr {$y - 0.035}] [expr {$y + 0.295}] [expr {$y + $var_height - 0.295}] [expr {$y + $var_height + 0.035}]] {
            rect metal1 [expr {82.55 * $side}] $y1 [expr {38.1 * $side}] $y2
            stack [expr {81.85 * $side}] [expr {($y1 + $y2) / 2.0}] 1 3 1.4 0.33
            stack [expr {38.4 * $side}] [expr {($y1 + $y2) / 2.0}] 1 3 0.6 0.33
        }

        # source and drain strips joined over the channel, out to the vss ring
        rect metal1 [expr {95.9 * $side}] [expr {$y + 0.5}] [expr {$near + 0.21 * $side}] [expr {$y + 0.5 + $var_w}]
    }

    # well tap strips below, between and above the rows, on metal2 to a vtune collector at each end
    for {set row 0} {$row <= $var_rows} {incr row} {
        set y [expr {$var_base + $row * $var_pitch - 0.35}]
        rect nsubdiff [expr {$near + 0.085 * $side}] [expr {$y - 0.24}] [expr {$far - 0.085 * $side}] [expr {$y + 0.24}]
        foreach {layer half} {nsubdiffcont 0.085 locali 0.1} {
            rect $layer [expr {$near + 0.185 * $side}] [expr {$y - $half}] [expr {$far - 0.185 * $side}] [expr {$y + $half}]
        }
        rect metal2 [expr {$near - 1.315 * $side}] [expr {$y - 0.16}] [expr {$far + 1.315 * $side}] [expr {$y + 0.16}]

        # metal1 only in short pads up to the strip, to keep the gate bars' coupling to vtune low
        for {set pad 0} {$pad < 25} {incr pad} {
            set px [expr {$x + ($pad - 12) * 1.58}]
            rect metal1 [expr {$px - 0.25}] [expr {$y - 0.16}] [expr {$px + 0.25}] [expr {$y + 0.16}]
            rect viali [expr {$px - 0.17}] [expr {$y - 0.085}] [expr {$px + 0.17}] [expr {$y + 0.085}]
            rect via1 [expr {$px - 0.13}] [expr {$y - 0.13}] [expr {$px + 0.13}] [expr {$y + 0.13}]
        }
    }
    set top [expr {$var_base + $var_rows * $var_pitch - 0.35}]
    rect nwell [expr {$near - 0.3 * $side}] [expr {$var_base - 0.8}] [expr {$far + 0.3 * $side}] [expr {$top + 0.45}]
    foreach collector [list [expr {$near - 0.815 * $side}] [expr {$far + 0.815 * $side}]] {
        rect metal2 [expr {$collector - 0.5}] 193.6 [expr {$collector + 0.5}] [expr {$top + 0.5}]
        rect via1 [expr {$collector - 0.4}] 193.7 [expr {$collector + 0.4}] 200.8
    }

    # plate strips beside the capacitor, where via2 keeps its distance from the mim
    rect metal3 [expr {82.6 * $side}] [expr {$var_base - 0.3}] [expr {81.0 * $side}] $top
    rect metal3 [expr {38.9 * $side}] [expr {$var_base - 0.3}] [expr {37.95 * $side}] $top
}

# vtune bus under both varactors; under the coupling capacitors it stays on metal1, because metal2 there
# would add 30 fF from each varactor gate to vtune
rect metal1 -86.5 193.5 86.5 200.9
rect metal2 -38.3 193.5 38.3 200.9
foreach x {-37.5 -12.5 12.5 37.5} {
    rect via1 [expr {$x - 0.7}] 193.6 [expr {$x + 0.7}] 200.8
}
stack -85 197.2 1 4 1.6 3.2
stack 85 197.2 1 4 1.6 3.2
rect metal4 -97 195.6 -84.2 198.8
label_port vtune metal4 -97 195.6 -94 198.8

# vtune decoupling beside each varactor, split around the bus's via stack
# the core puts about 0.2 Vpp of carrier on vtune, and a pll's loop filter would not hold it at 2.4 GHz
foreach {side suffix flip} {-1 p sideways 1 n {}} {
    device xcdt$suffix $mim [expr {88.3 * $side}] 213.4 $flip w 8.6 l 26
    device xcdb$suffix $mim [expr {88.3 * $side}] 189.2 $flip w 8.6 l 9.8
    rect metal4 [expr {92.5 * $side}] 193.5 [expr {84.2 * $side}] 201.5
}

# varactor gate bias resistors, under the same capacitors; a snake of nx 4 extracts 3.77 um short of its
# segments, and each is placed so that its ends stay on the wires below whatever its length
proc snake_y {ends segment} {
    return [expr {$ends + $segment / 2.0 - 1.07}]
}
foreach {name x bias_x} {xrvp -70 -71.245 xrvn 70 71.245} {
    device $name $hipo $x [snake_y 182.6 3.44] {} l 3.44 nx 4 snake 1 guard 0
    set plate_x [expr {2 * $x - $bias_x}]
    stack $plate_x 182.6 0 3 0.35
    rect metal3 [expr {$plate_x - 0.25}] 182.35 [expr {$plate_x + 0.25}] 184
    stack $bias_x 182.6 0 2 0.35
    set track [expr {$x < 0 ? -88.7 : 88.7}]
    rect metal2 $bias_x 182.4 $track 182.8
    stack $track 182.6 2 4
    rect metal4 [expr {$track - 0.3}] 9.7 [expr {$track + 0.3}] 182.85
    stack $track 10 2 4
}
rect metal2 -89 9.7 89 10.3

# vss: rails, p+ ring, spine, and the bridge that joins mn's source and the fixed capacitors' bottom plates
rect metal3 -97 2 97 5
rect metal3 -97 2 -94 230
rect metal3 94 2 97 230
rect metal3 -97 228 97 230
tap_ring -95.5 3.5 95.5 229 3 {-26 26}
rect metal3 -3 2 3 137
rect metal3 -94 130.7 94 137
rect metal2 -94 130.7 94 137
foreach x {-92 -76 -60 -44 -28 -12 12 28 44 60 76 92} {
    stack $x 133.85 2 3 2 5.9
}
rect metal3 -62 136 -42 149
rect metal3 42 136 58 151
rect metal3 -97 155 [expr {-39.505 - $cfp + 0.8}] 165
rect metal3 [expr {39.605 + $cfn - 0.8}] 155 97 165
label_port vss metal3 -12 2 -6 5

# core supply decoupling and its wires
device xcvc $mim -50 60 {} w 50 l 50 wmax 60 lmax 60
rect metal3 -97 50 -75 70
rect metal3 -23.5 36 -3 48
stack -50 67 4 5 40 4.8
rect metal5 -50 64.48 3 69.52
rect metal5 -3 69.5 37 72.2

# varactor bias divider and its capacitor
device xcvb $mim 60 60 {} w 16 l 16
rect metal4 59 9.7 61 62
stack 60 10 2 4
rect metal3 68.5 55 97 65
device xrbt $hipo 37 [snake_y 71.12 5.69] {} l 5.69 nx 4 snake 1 guard 0
stack 35.755 71.11 0 5 0.35
stack 38.245 71.11 0 4 0.35
rect metal4 38.045 9.7 38.445 73.31
stack 38.245 10 2 4
device xrbb $hipo 44 [snake_y 73.12 8.69] {} l 8.69 nx 4 snake 1 guard 0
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
rect metal2 -9.5 95.44 -7.045 95.84
stack -9.3 95.64 2 4
rect metal4 -9.6 2 -9.0 95.89
label_port bank1_b metal4 -9.6 2 -9.0 5
stack -20.245 82.64 0 2 0.35
rect metal2 -22.5 82.44 -20.045 82.84
stack -22.3 82.64 2 4
rect metal4 -22.6 2 -22.0 82.89
label_port bank0_b metal4 -22.6 2 -22.0 5
stack 4.755 95.64 0 3 0.35
rect metal3 1.5 95.44 4.955 95.84
stack 20.245 82.64 0 3 0.35
rect metal3 20.045 82.2 97 83

select top cell
file mkdir build/gds
gds write build/gds/vco_core.gds
quit -noprompt
