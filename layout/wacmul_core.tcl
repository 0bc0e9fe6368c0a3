set out build/layout
file mkdir $out
cd $out

# start from an empty cell, an old wacmul_core.mag would be loaded and painted over
file delete {*}[glob -nocomplain *.mag *.gds]
load wacmul_core -force
snap internal
box 0 0 0 0

# grid is 5 nm, every size below is in that unit
set gap 320
set track_pitch 160
set spine_pitch 160

proc u {um} { return [expr {round($um * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc selected_bbox {layer x0 y0 x1 y1} {
    select clear
    box values $x0 $y0 $x1 $y1
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# via stacks, cut sizes from the kit's via procs
proc via1 {x y {direction vertical}} {
    if {$direction eq "vertical"} {
        rect metal1 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
        rect metal2 [expr {$x - 26}] [expr {$y - 38}] [expr {$x + 26}] [expr {$y + 38}]
    } else {
        rect metal1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
        rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    }
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

set kit(nfet) sky130_fd_pr__nfet_01v8
set kit(nlvt) sky130_fd_pr__nfet_01v8_lvt
set kit(pfet) sky130_fd_pr__pfet_01v8
set kit(plvt) sky130_fd_pr__pfet_01v8_lvt

# one device with its own guard ring, straps and pins
proc place {name type w l nf gate source drain x y} {
    global kit pins
    magic::gencell sky130::$kit($type) $name w $w l $l nf $nf m 1 guard 1 viagb 100
    select cell $name
    move to $x $y
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    set half [expr {[u $w] / 2}]

    # the generator puts the first diffusion strap 0.835 um inside the ring edge, then one every l + 0.29 um
    set pitch [u [expr {$l + 0.29}]]
    set first [expr {$x0 + 167}]

    # gate pads joined on metal1
    lassign [selected_bbox metal1 $x0 [expr {$cy + $half + 10}] $x1 $y1] gx0 gy0 gx1 gy1
    rect metal1 $gx0 $gy0 $gx1 $gy1
    set gy [expr {($gy0 + $gy1) / 2}]
    via1 $cx $gy horizontal
    via2 $cx $gy
    lappend pins [list $gate $cx $gy]

    # bottom pads of a short gate fall under the metal1 minimum area
    lassign [selected_bbox metal1 $x0 [expr {$y0 + 100}] $x1 [expr {$cy - $half - 10}]] bx0 by0 bx1 by1
    set by [expr {($by0 + $by1) / 2}]
    rect metal1 [expr {min($bx0, $cx - 40)}] [expr {$by - 26}] [expr {max($bx1, $cx + 40)}] [expr {$by + 26}]

    # source on even stripes, drain on odd ones
    if {$nf == 1} {
        set sy $cy
        set dy $cy
    } else {
        set sy [expr {$cy + 100}]
        set dy [expr {$cy - 100}]
    }
    set sx [expr {$x0 - 40}]
    set dx [expr {$x1 + 40}]
    set last_source $first
    set first_drain [expr {$first + $pitch}]
    for {set i 0} {$i <= $nf} {incr i} {
        set stripe [expr {$first + $i * $pitch}]
        if {[llength [selected_bbox metal1 [expr {$stripe - 5}] [expr {$cy - 5}] [expr {$stripe + 5}] [expr {$cy + 5}]]] != 4} {
            error "$name has no diffusion strap at $stripe"
        }
        if {$i % 2 == 0} {
            via1 $stripe $sy
            set last_source $stripe
        } else {
            via1 $stripe $dy
        }
    }
    rect metal2 [expr {$sx - 38}] [expr {$sy - 38}] [expr {$last_source + 26}] [expr {$sy + 38}]
    rect metal2 [expr {$first_drain - 26}] [expr {$dy - 38}] [expr {$dx + 38}] [expr {$dy + 38}]
    via2 $sx $sy
    via2 $dx $dy
    lappend pins [list $source $sx $sy] [list $drain $dx $dy]
    return [list $x0 $y0 $x1 $y1]
}

# a row of devices on one guard-ring rail, pins kept for the channel above
proc row {supply devices} {
    global gap pins rails row_y row_right
    set pins {}
    set x 0
    set top $row_y
    foreach device $devices {
        lassign [place {*}$device $x $row_y] x0 y0 x1 y1
        set x [expr {$x1 + $gap}]
        set top [expr {max($top, $y1)}]
    }

    # ring contacts on the bottom side sit 0.15 to 0.38 um above the cell edge
    lappend rails [list $supply [expr {$row_y + 30}] [expr {$row_y + 76}]]
    set row_right [expr {max($row_right, $x)}]
    return $top
}

# channel of metal4 tracks above a row, metal3 drops from every pin
proc channel {top} {
    global pins channels track_pitch
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    set y [expr {$top + 200}]
    set tracks {}
    foreach net $nets {
        set drops [lmap pin $pins {if {[lindex $pin 0] ne $net} continue; lrange $pin 1 2}]
        foreach drop $drops {
            lassign $drop px py
            rect metal3 [expr {$px - 40}] [expr {$py - 40}] [expr {$px + 40}] [expr {$y + 40}]
            via3 $px $y
        }
        lappend tracks [list $net $y [lmap drop $drops {lindex $drop 0}]]
        incr y $track_pitch
    }
    lappend channels $tracks
    return [expr {$y + 200}]
}

proc loop_half {name squarer gate drain source} {
    return [list ${name}${squarer} nlvt 4 0.5 12 s${squarer}_$gate s${squarer}_$source s${squarer}_$drain]
}

proc squarer_input {squarer} {
    return [lindex {x1 x2 x3} [expr {$squarer - 1}]]
}

proc loop_row {order suffix} {
    set devices [list [list loop_dummy_left$suffix nlvt 4 0.5 2 VSS VSS VSS]]
    foreach squarer $order {
        set x [squarer_input $squarer]
        foreach device {
            {MA ga ga src}
            {MB ga db x}
            {MC gc gc x}
            {MD gc dd src}
        } {
            lassign $device name gate drain source
            set entry [loop_half $name$suffix $squarer $gate $drain $source]
            lappend devices [string map [list s${squarer}_x $x] $entry]
        }
    }
    lappend devices [list loop_dummy_right$suffix nlvt 4 0.5 2 VSS VSS VSS]
    return $devices
}

set pins {}
set rails {}
set channels {}
set row_y 0
set row_right 0

# loop devices, two halves each, point symmetric about the array centre
set devices [loop_row {1 2 3} _a]
set row_y [channel [row VSS $devices]]
set devices [loop_row {1 2 3} _b]
set devices [concat [lrange $devices 0 0] [lreverse [lrange $devices 1 end-1]] [lrange $devices end end]]
set row_y [channel [row VSS $devices]]

# cascode diodes, tail diodes and copies
set devices {}
foreach squarer {1 2 3} {
    set s s$squarer
    set x [squarer_input $squarer]
    lappend devices \
        [list MS$squarer nlvt 8 4 2 ${s}_src VSS ${s}_ms] \
        [list MSC$squarer nlvt 8 1 2 vcn ${s}_ms ${s}_src] \
        [list MAK$squarer nlvt 8 0.5 2 ${s}_ka ${s}_ga ${s}_ka] \
        [list MBK$squarer nlvt 8 0.5 2 ${s}_ka ${s}_db ${s}_t] \
        [list MCK$squarer nlvt 8 0.5 2 ${s}_kc ${s}_gc ${s}_kc] \
        [list MDK$squarer nlvt 8 0.5 2 ${s}_kc ${s}_dd ${s}_t] \
        [list MXC$squarer nlvt 8 1 2 vcn ${s}_mx $x] \
        [list MX$squarer nlvt 8 4 2 ${s}_src VSS ${s}_mx]
}
set row_y [channel [row VSS $devices]]

# input diodes and their copies, the diode between its two copies
set devices {}
foreach input {1 2} {
    set i i$input
    set pin IN$input
    set own [squarer_input $input]
    lappend devices \
        [list MSW$input nfet 1 0.15 1 zero_b ${i}_vin $pin] \
        [list MSZ$input nfet 1 0.15 1 ZERO ${i}_dummy $pin] \
        [list MNDC$input nlvt 8 1 2 vcn ${i}_n4 ${i}_dummy] \
        [list MNOC$input nlvt 8 1 2 vcn ${i}_n2 $own] \
        [list MNIC$input nlvt 8 1 2 vcn ${i}_n1 ${i}_vin] \
        [list MN3C$input nlvt 8 1 2 vcn ${i}_n3 x3] \
        [list MND$input nfet 6 6 1 ${i}_dummy VSS ${i}_n4] \
        [list MNO$input nfet 6 6 1 ${i}_vin VSS ${i}_n2] \
        [list MNI$input nfet 6 6 1 ${i}_vin VSS ${i}_n1] \
        [list MN3$input nfet 6 6 1 ${i}_vin VSS ${i}_n3]
}
set row_y [channel [row VSS $devices]]

# IB copies, two long devices in series each
set devices {}
foreach group {{MK1_1 MK2_1 s1_lb s1_mk} {MK1_2 MK2_2 s2_lb s2_mk} {MIB1 MIB2 IB ib_mid} {MIBP1 MIBP2 bias_p ibp_mid} {MK1_3 MK2_3 s3_lb s3_mk}} {
    lassign $group upper lower drain middle
    lappend devices [list $upper nfet 2 20 1 IB $middle $drain] [list $lower nfet 2 20 1 IB VSS $middle]
}
set row_y [channel [row VSS $devices]]

# output fold with its cascodes outside the four fold units, cascode biases and the zero inverter
set devices {
    {MFOC1 nlvt 4 0.5 1 fold fo_m1 OUT}
    {MFC1 nlvt 4 0.5 1 fold f_m1 fold}
    {MFO1 nfet 0.5 20 1 fold VSS fo_m1}
    {MF1 nfet 0.5 20 1 fold VSS f_m1}
    {MF2 nfet 0.5 20 1 fold VSS f_m2}
    {MFO2 nfet 0.5 20 1 fold VSS fo_m2}
    {MFC2 nlvt 4 0.5 1 fold f_m2 fold}
    {MFOC2 nlvt 4 0.5 1 fold fo_m2 OUT}
    {MCPB1 nfet 1 20 1 IB cpb_mid vcp}
    {MCPB2 nfet 1 20 1 IB VSS cpb_mid}
    {MCN nlvt 0.5 8 1 vcn VSS vcn}
    {MZN nfet 0.5 0.15 1 ZERO VSS zero_b}
}
set row_y [channel [row VSS $devices]]

# input bias cancellers with their cascodes at the ends, mirrored about the row centre
foreach input {1 2} {
    set i i$input
    set own [squarer_input $input]
    set devices {}
    foreach unit {1 2} {
        set half [list \
            [list MPIC${unit}_$input plvt 8 1 1 vcp ${i}_pi$unit ${i}_vin] \
            [list MROC${unit}_$input plvt 8 1 1 vcp ${i}_ro$unit $own] \
            [list MR3C${unit}_$input plvt 8 1 1 vcp ${i}_r3$unit x3] \
            [list MPDC${unit}_$input plvt 8 1 1 vcp ${i}_pd$unit ${i}_dummy] \
            [list MPI${unit}_$input pfet 2 20 1 bias_p VDD ${i}_pi$unit] \
            [list MRO${unit}_$input pfet 2 20 1 bias_p VDD ${i}_ro$unit] \
            [list MR3${unit}_$input pfet 2 20 1 bias_p VDD ${i}_r3$unit] \
            [list MPD${unit}_$input pfet 2 20 1 bias_p VDD ${i}_pd$unit]]
        if {$unit == 2} {
            set half [lreverse $half]
        }
        set devices [concat $devices $half]
    }
    set row_y [channel [row VDD $devices]]
}

# pmos master, IB into OUT, loop bias diodes and feeds; their cascodes stand in the last row, which has room
set devices {
    {MREF1 pfet 2 20 1 bias_p VDD r_m1}
    {MBP1 pfet 2 20 1 bias_p VDD mbp_m1}
    {MCP pfet 2 20 1 bias_p VDD vcn}
    {MBP2 pfet 2 20 1 bias_p VDD mbp_m2}
    {MREF2 pfet 2 20 1 bias_p VDD r_m2}
}
foreach squarer {1 2 3} {
    set s s$squarer
    lappend devices \
        [list MQA$squarer pfet 0.5 10 1 ${s}_lb VDD ${s}_ka] \
        [list MP$squarer pfet 0.5 10 1 ${s}_lb VDD ${s}_pm] \
        [list MQB$squarer pfet 0.5 10 1 ${s}_lb VDD ${s}_kc]
}
set row_y [channel [row VDD $devices]]

# T diode and its copies, the half copy at the centre of each group
proc t_copies {squarer} {
    set s s$squarer
    return [list \
        [list MO1_$squarer plvt 8 16 1 ${s}_t VDD ${s}_mo] \
        [list MT1_$squarer plvt 8 16 1 ${s}_t VDD ${s}_mt] \
        [list MH$squarer plvt 8 16 1 ${s}_t VDD ${s}_mh] \
        [list MT2_$squarer plvt 8 16 1 ${s}_t VDD ${s}_mt] \
        [list MO2_$squarer plvt 8 16 1 ${s}_t VDD ${s}_mo]]
}
proc t_cascodes {squarer output} {
    set s s$squarer
    return [list \
        [list MOC1_$squarer plvt 8 1 1 vcp ${s}_mo $output] \
        [list MTC1_$squarer plvt 8 1 1 vcp ${s}_mt ${s}_t] \
        [list MHC$squarer plvt 8 1 1 vcp ${s}_mh ${s}_lb] \
        [list MTC2_$squarer plvt 8 1 1 vcp ${s}_mt ${s}_t] \
        [list MOC2_$squarer plvt 8 1 1 vcp ${s}_mo $output]]
}
set row_y [channel [row VDD [concat [t_copies 1] [t_copies 2]]]]
set devices [concat [t_copies 3] [t_cascodes 1 fold] [t_cascodes 2 fold] [t_cascodes 3 OUT]]
lappend devices {MCPD plvt 0.5 8 1 vcp VDD vcp} {MZP pfet 1 0.15 1 ZERO VDD zero_b}
# cascodes of the pmos master and of IB into OUT, then those of the loop bias diodes
lappend devices {MREFC1 plvt 8 1 1 vcp r_m1 OUT} {MBPC1 plvt 8 1 1 vcp mbp_m1 bias_p} \
    {MBPC2 plvt 8 1 1 vcp mbp_m2 bias_p} {MREFC2 plvt 8 1 1 vcp r_m2 OUT}
foreach squarer {1 2 3} {
    set s s$squarer
    lappend devices [list MPCA$squarer plvt 8 1 1 ${s}_ga ${s}_pm ${s}_lb] [list MPCB$squarer plvt 8 1 1 ${s}_gc ${s}_pm ${s}_lb]
}
set row_y [channel [row VDD $devices]]

# spines join the tracks of a net across channels and the rails of its supply
set ports {VDD VSS IN1 IN2 ZERO IB OUT}
foreach tracks $channels {
    foreach track $tracks {
        incr uses([lindex $track 0])
    }
}
set spine_nets {}
foreach net [lsort [array names uses]] {
    if {$uses($net) > 1 || $net in $ports} {
        lappend spine_nets $net
    }
}
set x [expr {$row_right + 400}]
foreach net $spine_nets {
    set spine($net) $x
    set spine_ys($net) {}
    incr x $spine_pitch
}

foreach tracks $channels {
    foreach track $tracks {
        lassign $track net y xs
        set xs [lsort -integer $xs]
        if {[info exists spine($net)]} {
            set right $spine($net)
            via3 $right $y
            lappend spine_ys($net) $y
        } else {
            set right [lindex $xs end]
        }
        rect metal4 [expr {[lindex $xs 0] - 40}] [expr {$y - 40}] [expr {$right + 40}] [expr {$y + 40}]
    }
}

foreach rail $rails {
    lassign $rail net y0 y1
    set x $spine($net)
    set y [expr {($y0 + $y1) / 2}]
    rect metal1 0 $y0 $x $y1
    via1 $x $y
    via2 $x $y
    lappend spine_ys($net) $y
}

foreach net $spine_nets {
    set ys [lsort -integer $spine_ys($net)]
    set x $spine($net)
    rect metal3 [expr {$x - 40}] [expr {[lindex $ys 0] - 80}] [expr {$x + 40}] [expr {[lindex $ys end] + 80}]
}

# ports on their spines
set order 1
foreach port $ports {
    set x $spine($port)
    set ys [lsort -integer $spine_ys($port)]
    set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    label $port c metal3
    port make $order
    incr order
}

select top cell
writeall force
gds write wacmul_core.gds
quit -noprompt
