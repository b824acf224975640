# Model bench's ngspice deck: trim points in run mode and the search's end in CAL mode
# tclsh benches/model_deck.tcl ROOT HEADER NETLIST SUPPLY DECK
if {[llength $argv] != 5} {
    puts stderr "usage: model_deck.tcl ROOT HEADER NETLIST SUPPLY DECK"
    exit 1
}
lassign $argv root header netlist supply deck
if {![string is double -strict $supply]} {
    puts stderr "model deck: the supply is not a number ($supply)"
    exit 1
}

# The parts with -12 and +12 mV sit at the same two codes at every fit temperature, so the
# step's change with temperature is not mixed with the DAC's nonlinearity.
set high_code 58
set low_code 5
set offset 0.012
set gain_probe 0.003
set fit_temps {27 -40 60 125}
set checks [list {0 0.0} {85 0.0} [list 85 [expr {-$offset}]]]

set text {}

# a block of deck lines, with each KEY of the map replaced by its value
proc put {block {map {}}} {
    lappend ::text [string trim [string map $map $block] \n]
}

proc set_code {word} {
    put {
let m_word = WORD
foreach bit 5 4 3 2 1 0
  let m_level = m_vnow * (floor(m_word / 2^$bit) - 2 * floor(m_word / 2^($bit + 1)))
  alter vt$bit dc = $&m_level
end} [list WORD $word]
}

proc clamp {name} {
    put {
let NAME = floor(NAME + 0.5)
let NAME = NAME + (0 - NAME) * (NAME lt 0)
let NAME = NAME + (63 - NAME) * (NAME gt 63)} [list NAME $name]
}

proc set_offset {vos} {
    put "let m_vos = $vos"
    put {
let m_shift = 0
foreach unit 1 2 3 4
  let m_after = m_base_p$unit + m_vos / 2
  alter @m.xdut.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&m_after
  let m_after = m_base_n$unit - m_vos / 2
  alter @m.xdut.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&m_after
  let m_shift = m_shift + (@m.xdut.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] - m_base_p$unit) / 4
  let m_shift = m_shift - (@m.xdut.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto] - m_base_n$unit) / 4
end
if abs(m_shift - m_vos) gt 1e-9
  echo "model: the input pair took $&m_shift V of offset, not $&m_vos"
  quit 1
end}
}

# averages over the end of a transient, in place of the operating point
proc transient {stop window sane} {
    string map [list STOP $stop WINDOW $window SANE $sane] {
  let tran_res = v(xdut.ty) - v(xdut.tx)
  let tran_og = v(out) - v(gh)
  meas tran m_tv avg v(vref) from=WINDOW to=STOP
  meas tran m_tr avg tran_res from=WINDOW to=STOP
  meas tran m_to avg tran_og from=WINDOW to=STOP
  meas tran m_tg avg v(gh) from=WINDOW to=STOP
  let m_vref = m_tv
  let m_res = m_tr
  let m_og = m_to
  let m_gh = m_tg
  let m_bad = SANE}
}

# One operating point at the code in m_word. A false point of the resistor body is redone as
# a short transient from the other mode's solution (run mode from CAL, as the drift bench
# runs, and CAL from run mode), and then as a start-up from zero. In run mode the loop must
# also hold OUT near GH and the inputs within the trim range.
proc point {mode tag} {
    set sane "(m_vref lt 0.5) + (m_vref gt 1.1) + (m_gh lt 0.3) + (m_gh gt 1.6)"
    if {$mode eq "run"} {
        append sane " + (abs(m_og) gt 0.2) + (abs(m_res) gt 0.006)"
    }
    put {
let m_cal = CAL
alter vcal dc = $&m_cal
op
let m_vref = v(vref)
let m_res = v(xdut.ty) - v(xdut.tx)
let m_og = v(out) - v(gh)
let m_gh = v(gh)
let m_bad = SANE} [list CAL [expr {$mode eq "cal" ? "m_vnow" : "0"}] SANE $sane]

    if {$mode eq "run"} {
        put {
if m_bad gt 0
  let m_false = m_false + 1
  alter vcal dc = $&m_vnow
  alter vcal pwl = [ 0 $&m_vnow 2e-6 $&m_vnow 2.05e-6 0 ]
  tran 50n 25u
  TRANSIENT
end} [list TRANSIENT [transient 25u 20u $sane]]
    } else {
        put {
if m_bad gt 0
  let m_false = m_false + 1
  alter vcal dc = 0
  alter vcal pwl = [ 0 0 1e-6 0 1.05e-6 $&m_vnow ]
  tran 50n 20u
  TRANSIENT
end} [list TRANSIENT [transient 20u 18u $sane]]
    }

    if {$mode eq "cal"} {
        set start {[ 0 $&m_vnow 1 $&m_vnow ]}
        lassign {100u 99u} stop window
    } else {
        set start {[ 0 $&m_vnow 100e-6 $&m_vnow 100.05e-6 0 ]}
        lassign {123u 118u} stop window
    }
    put {
if m_bad gt 0
  let m_false = m_false + 1
  alter vcal pwl = START
  tran 50n STOP uic
  TRANSIENT
  if m_bad gt 0
    echo "model: no sane operating point, TAG at code $&m_word"
    quit 1
  end
end
echo "point TAG MODE $&m_temp $&m_vnow $&m_vos $&m_word $&m_vref $&m_res $&m_og $&m_gh"
} [list START $start STOP $stop TRANSIENT [transient $stop $window $sane] TAG $tag MODE $mode]
}

# CAL-mode decision at a code into m_kept: a trial is kept while OUT stays above GH
proc decide {word} {
    set_code $word
    point cal decision
    put "let m_kept = m_og ge 0"
}

# The search's end at the offset and temperature set. When the codes m_c and m_c + 1 bracket
# the decision (kept below, dropped above), the successive approximation on a monotonic DAC
# ends at m_c, so two points do. Otherwise the six trials are run.
proc search {tag} {
    put "let m_found = -1"
    put "let m_high_dropped = 1"
    put "if m_c lt 63"
    decide "m_c + 1"
    put "let m_high_dropped = 1 - m_kept"
    put "end"
    put "let m_low_kept = 1"
    put "if m_c gt 0"
    put "if m_high_dropped gt 0"
    decide m_c
    put "let m_low_kept = m_kept"
    put "end"
    put "end"
    put "if m_high_dropped * m_low_kept gt 0"
    put "let m_found = m_c"
    put "else"
    put "let m_sar = 0"
    put "foreach b 5 4 3 2 1 0"
    decide {m_sar + 2^$b}
    put {let m_sar = m_sar + m_kept * 2^$b}
    put "end"
    put "let m_found = m_sar"
    put "end"
    put "echo \"search $tag \$&m_temp \$&m_vnow \$&m_vos \$&m_found\""
}

put "* model: trim points and search ends for the real-number model's parameters"
put ".include $header"
put ".include $netlist"
put ".include $root/spice/ref_analog.spice"
put {
VDD vdd 0 dc {vdd}
VCAL cal 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
VHOLD hold 0 0
VT5 trim5 0 0
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
XDUT vdd 0 cal hold trim5 trim4 trim3 trim2 trim1 trim0 vref out gh ref_analog

* next stage: the ADC's reference buffer input
XLREF 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CLREF vref 0 200f

Vpar supply_level 0 {vdd}

.nodeset v(xdut.xcore.x)=0.68 v(xdut.xcore.y)=0.68 v(xdut.xcore.e2)=0.63 v(xdut.tx)=0.44 v(xdut.ty)=0.44 v(vref)=0.8
.nodeset v(xdut.xbias.hx)=0.68 v(xdut.xbias.hy)=0.68 v(xdut.xbias.he2)=0.63
.nodeset v(gh)={vdd - 0.85} v(xdut.g)={vdd - 0.85} v(xdut.iref)=0.45

.control
set num_threads=1
option reltol=1e-5 rshunt=1e12
save vref out gh xdut.tx xdut.ty
let m_supply = @vpar[dc]
let m_vnow = m_supply
}

# Values kept from one analysis to the next must live in the constants plot, so each is made
# before the first analysis.
foreach name {false temp vos word level shift after cal vref res og gh bad high low res_high step zero
              c found kept high_dropped low_kept sar} {
    put "let m_$name = 0"
}

# kit delvto of the input pair, so that each applied offset replaces the last one
put {
foreach unit 1 2 3 4
  let m_base_p$unit = @m.xdut.xamp.xmip{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  let m_base_n$unit = @m.xdut.xamp.xmin{$unit}.msky130_fd_pr__pfet_01v8_lvt[delvto]
end}

# Fit temperatures: a part with -12 mV near the code that nulls it. At the nominal temperature
# also its gain probe, its supply ends, a part with +12 mV and the search with no offset.
foreach temp $fit_temps {
    put "set temp = $temp"
    put "let m_temp = $temp"
    set_offset [expr {-$offset}]
    set_code $high_code
    point run high
    if {$temp != [lindex $fit_temps 0]} {
        continue
    }
    put "let m_res_high = m_res"
    set_offset [expr {-$offset + $gain_probe}]
    set_code $high_code
    point run gain
    foreach level {1.62 1.98} {
        if {abs($level - $supply) < 1e-6} {
            continue
        }
        put "let m_vnow = $level"
        put "alter vdd dc = $level"
        set_offset [expr {-$offset}]
        set_code $high_code
        point run line
    }
    put "let m_vnow = m_supply"
    put {alter vdd dc = $&m_supply}
    set_offset $offset
    set_code $low_code
    point run low
    put {
let m_step = (m_res_high - m_res + TWICE) / (SPAN)
if m_step le 0
  echo "model: the trim step is $&m_step V, the code does not act on the offset"
  quit 1
end
let m_zero = HIGH - (m_res_high + OFFSET) / m_step} [list TWICE [expr {2 * $offset}] \
        SPAN [expr {$high_code - $low_code}] HIGH $high_code OFFSET $offset]
    set_offset 0
    put "let m_c = ceil(m_zero) - 1"
    clamp m_c
    search nominal
}

# check points, none of them a fit temperature: the search end, then VREF in run mode
foreach check $checks {
    lassign $check temp vos
    put "set temp = $temp"
    put "let m_temp = $temp"
    set_offset $vos
    put "let m_c = ceil(m_zero - ($vos) / m_step) - 1"
    clamp m_c
    search check
    set_code m_found
    point run check
}

put {echo "false_points $&m_false"}
put "rusage cputime"
put ".endc"
put ".end"

if {[catch {
    set handle [open $deck w]
    puts $handle [join $text \n]
    close $handle
} message]} {
    puts stderr "model deck: $message"
    exit 1
}
