# Types out an xschem leaf from a device list: tclsh xschem/leafgen.tcl SRC.tcl OUT.sch
#
# The source file calls the procedures below, one line a device, each with the reason for
# its size. Devices are placed on a grid and joined by net labels on their pins, so the
# schematic carries no wires. Port order is the order of the `port` calls.

set cells {}
set ports {}
set column 0
set row 0
set label_count 0

proc port {args} {
    foreach name $args { lappend ::ports $name }
}

proc next_place {} {
    set x [expr {$::column * 320}]
    set y [expr {$::row * 260}]
    incr ::column
    if {$::column == 8} {
        set ::column 0
        incr ::row
    }
    return [list $x $y]
}

proc label {x y net} {
    incr ::label_count
    lappend ::cells "C {lab_pin.sym} $x $y 0 0 {name=l$::label_count sig_type=std_logic lab=$net}"
}

proc note {x y text} {
    lappend ::cells "T {$text} [expr {$x + 30}] [expr {$y + 40}] 0 0 0.16 0.16 {}"
}

proc device {symbol attributes pins reason} {
    lassign [next_place] x y
    lappend ::cells "C {$symbol} $x $y 0 0 {$attributes}"
    foreach {dx dy net} $pins { label [expr {$x + $dx}] [expr {$y + $dy}] $net }
    note $x $y $reason
}

# MOSFET: model is nfet_01v8, pfet_01v8, pfet_01v8_lvt ...; nets in d g s b order
proc mos {model name W L d g s b reason {nf 1}} {
    set attributes "name=$name L=$L W=$W nf=$nf mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=$model spiceprefix=X"
    # the kit's pmos symbols have the drain at the bottom
    if {[string match p* $model]} {
        set pins [list 20 30 $d -20 0 $g 20 -30 $s 20 0 $b]
    } else {
        set pins [list 20 -30 $d -20 0 $g 20 30 $s 20 0 $b]
    }
    device sky130_fd_pr/$model.sym $attributes $pins $reason
}

# the one resistor unit: res_xhigh_po, W = 5.73 um, L = 80 um (28.1 kOhm), body on VSS
proc unit {name p m reason {body VSS}} {
    device sky130_fd_pr/res_xhigh_po_5p73.sym \
        "name=$name L=80 model=res_xhigh_po_5p73 spiceprefix=X mult=1" \
        [list 0 -30 $p 0 30 $m -20 0 $body] $reason
}

# stages from a to b, one unit per suffix in parallel in each stage; inner nodes are
# PREFIX_1, PREFIX_2 ...
proc stages {prefix count a b reason suffixes} {
    set previous $a
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $b : "${prefix}_$i"}]
        foreach suffix $suffixes {
            unit ${prefix}${i}$suffix $previous $next $reason
        }
        set previous $next
    }
}

# a chain of units from a to b
proc chain {prefix count a b reason} {
    stages $prefix $count $a $b $reason [list {}]
}

# a chain of stages of two units in parallel, four times the area of a plain chain of half
# the count
proc pairs {prefix count a b reason} {
    stages $prefix $count $a $b $reason {A B}
}

proc pnp {name c b e reason} {
    device sky130_fd_pr/pnp_05v5.sym \
        "name=$name model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X" \
        [list 20 30 $c -20 0 $b 20 -30 $e] $reason
}

proc mim {name top bottom W L reason} {
    device sky130_fd_pr/cap_mim_m3_1.sym \
        "name=$name model=cap_mim_m3_1 W=$W L=$L MF=1 spiceprefix=X" \
        [list 0 -30 $top 0 30 $bottom] $reason
}

# estimated wire load, to be replaced by extraction once drawn
proc wire {name net value} {
    device devices/capa.sym "name=$name m=1 value=$value footprint=1206 device=wire" \
        [list 0 -30 $net 0 30 VSS] "wire estimate"
}

source [lindex $argv 0]

set out [open [lindex $argv 1] w]
puts $out "v {xschem version=3.4.5 file_version=1.2}"
puts $out "G {}"
puts $out "K {}"
puts $out "V {}"
puts $out "S {}"
puts $out "E {}"
puts $out "T {Typed out by xschem/leafgen.tcl from [lindex $argv 0]; edit that file.} -700 -200 0 0 0.3 0.3 {}"
set y 0
foreach name $ports {
    puts $out "C {iopin.sym} -600 $y 0 0 {name=p_$name lab=$name}"
    incr y 40
}
foreach line $::cells { puts $out $line }
close $out
