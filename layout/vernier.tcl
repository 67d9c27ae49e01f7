# run from build/layout with VERNIER_ROOT set to the project root (make layout)

set root $env(VERNIER_ROOT)
source $root/layout/route.tcl
snap internal
drc off

proc dev {args} {
    upvar devices devices
    lassign $args inst model d g s b w l nf
    if {$nf eq ""} {set nf 1}
    lappend devices [list $inst $model $d $g $s $b $w $l $nf]
}

# shorted copy of a cell for the ends of the row: every n device on vss and
# every p device on vdd, so LVS drops it
proc dummy_of {devices} {
    lmap dev $devices {
        lassign $dev inst model d g s b w l nf
        set rail [expr {[string match p* $model] ? "vdd" : "vss"}]
        list $inst $model $rail $rail $rail $b $w $l $nf
    }
}

set lmin 0.15

# delay latch, two stages, placed in the order listed: stage one, stage two,
# then the head, so each line node's tracks stay inside its own stage. Tail
# and head are cut into fingers of 2.5 um, which keeps both rows low. Within a
# stage the devices stand in the order that lets the p row's gate straps pass
# the n row's with the least sliding, since each slide widens every slice and
# so lengthens both lines' links.
set devices {}
set tail_w 2.5; set tail_l 0.5; set tail_nf 2
                      dev xm4 nfet_01v8_lvt xa2 vbn vss vss $tail_w $tail_l $tail_nf
set in_n_w 0.84;      dev xm2 nfet_01v8_lvt a d xa1 vss $in_n_w $lmin
set keep_n_w 1.0;     dev xm10 nfet_01v8 kb t0 vss vss $keep_n_w $lmin
set load_w 1.0; set load_l 0.5
                      dev xm11 nfet_01v8 vss a vss vss $load_w $load_l
set tap_n_w 0.42;     dev xm6 nfet_01v8 t0 a vss vss $tap_n_w $lmin
set hold_n_w 1.0;     dev xm9 nfet_01v8 a en1 kb vss $hold_n_w $lmin
set en_n_w 0.84;      dev xm3 nfet_01v8_lvt xa1 en0 xa2 vss $en_n_w $lmin
set tap_p_w 0.42;     dev xm5 pfet_01v8 t0 a vdd vdd $tap_p_w $lmin
set in_p_w 0.42;      dev xm1 pfet_01v8 a d vdd vdd $in_p_w $lmin
set hold_p_w 1.0;     dev xm8 pfet_01v8 a en0 ka vdd $hold_p_w $lmin
set keep_p_w 1.0;     dev xm7 pfet_01v8 ka t0 vdd vdd $keep_p_w $lmin
set keep2_p_w 1.0;    dev xm18 pfet_01v8 kc t1 vdd vdd $keep2_p_w $lmin
set hold2_p_w 1.0;    dev xm19 pfet_01v8 q en0 kc vdd $hold2_p_w $lmin
set en_p_w 1.68; set en_p_l 0.35
                      dev xm14 pfet_01v8_lvt xb1 en1 xb2 vdd $en_p_w $en_p_l
set out_p_w 1.68; set out_p_l 0.35
                      dev xm13 pfet_01v8_lvt q a xb1 vdd $out_p_w $out_p_l
set tap2_p_w 0.42;    dev xm16 pfet_01v8 t1 q vdd vdd $tap2_p_w $lmin
set out_n_w 1.0;      dev xm12 nfet_01v8 q a vss vss $out_n_w $lmin
set hold2_n_w 1.0;    dev xm20 nfet_01v8 q en1 kd vss $hold2_n_w $lmin
set load2_w 1.2; set load2_l 2.0
                      dev xm22 nfet_01v8 vss q vss vss $load2_w $load2_l
set tap2_n_w 0.42;    dev xm17 nfet_01v8 t1 q vss vss $tap2_n_w $lmin
set keep2_n_w 1.0;    dev xm21 nfet_01v8 kd t1 vss vss $keep2_n_w $lmin
set head_w 2.5; set head_l 0.5; set head_nf 6
                      dev xm15 pfet_01v8_lvt xb2 vbp vdd vdd $head_w $head_l $head_nf
set latch_devices $devices

# stop stage pair, in the same order
set devices {}
                       dev xm4 nfet_01v8_lvt xa2 vbn vss vss $tail_w $tail_l $tail_nf
set stop_on_n_w 0.84;  dev xm3 nfet_01v8_lvt xa1 vdd xa2 vss $stop_on_n_w $lmin
set stop_in_n_w 0.84;  dev xm2 nfet_01v8_lvt p0 d xa1 vss $stop_in_n_w $lmin
set stop_in_p_w 0.42;  dev xm1 pfet_01v8 p0 d vdd vdd $stop_in_p_w $lmin
set stop_out_p_w 1.68; dev xm6 pfet_01v8_lvt p1 p0 xb1 vdd $stop_out_p_w $out_p_l
set stop_on_p_w 1.68;  dev xm7 pfet_01v8_lvt xb1 vss xb2 vdd $stop_on_p_w $en_p_l
set stop_out_n_w 1.0;  dev xm5 nfet_01v8 p1 p0 vss vss $stop_out_n_w $lmin
                       dev xm8 pfet_01v8_lvt xb2 vbp vdd vdd $head_w $head_l $head_nf
set stop_devices $devices

# edge detector
set devices {}
set rst_n_w 0.42;    dev xm2 nfet_01v8 rstn vrst vss vss $rst_n_w $lmin
set set_n_w 1.68;    dev xm5 nfet_01v8 setn cmp xs vss $set_n_w $lmin
                     dev xm6 nfet_01v8 xs arm vss vss $set_n_w $lmin
set start_n_w 1.68;  dev xm9 nfet_01v8 start startn xl vss $start_n_w $lmin
                     dev xm10 nfet_01v8 xl setn vss vss $start_n_w $lmin
set fb_n_w 0.84;     dev xm13 nfet_01v8 startn start xm vss $fb_n_w $lmin
                     dev xm14 nfet_01v8 xm rstn vss vss $fb_n_w $lmin
set clk_n_w 0.84;    dev xm16 nfet_01v8 clkb clk vss vss $clk_n_w $lmin
                     dev xm18 nfet_01v8 clkd clkb vss vss $clk_n_w $lmin
set arm_n_w 1.68;    dev xm20 nfet_01v8 enn start xe vss $arm_n_w $lmin
                     dev xm21 nfet_01v8 xe clkb vss vss $arm_n_w $lmin
set en_n_w 0.84;     dev xm23 nfet_01v8 en enn vss vss $en_n_w $lmin
set weak_w 0.42; set weak_l 1
                     dev xm25 nfet_01v8 enn en vss vss $weak_w $weak_l
set launch_n_w 1.68; dev xm27 nfet_01v8 stopn clkd xt vss $launch_n_w $lmin
                     dev xm28 nfet_01v8 xt en vss vss $launch_n_w $lmin
set stop_n_w 0.42;   dev xm30 nfet_01v8 stop stopn vss vss $stop_n_w $lmin
                     dev xm32 nfet_01v8 stopn stop vss vss $weak_w $weak_l
set rst_p_w 0.84;    dev xm1 pfet_01v8 rstn vrst vdd vdd $rst_p_w $lmin
set set_p_w 0.84;    dev xm3 pfet_01v8 setn cmp vdd vdd $set_p_w $lmin
                     dev xm4 pfet_01v8 setn arm vdd vdd $set_p_w $lmin
set start_p_w 1.68;  dev xm7 pfet_01v8 start setn vdd vdd $start_p_w $lmin
set hold_p_w 0.84;   dev xm8 pfet_01v8 start startn vdd vdd $hold_p_w $lmin
set fb_p_w 0.42;     dev xm11 pfet_01v8 startn start vdd vdd $fb_p_w $lmin
                     dev xm12 pfet_01v8 startn rstn vdd vdd $fb_p_w $lmin
set clk_p_w 1.68;    dev xm15 pfet_01v8 clkb clk vdd vdd $clk_p_w $lmin
                     dev xm17 pfet_01v8 clkd clkb vdd vdd $clk_p_w $lmin
set arm_p_w 0.84;    dev xm19 pfet_01v8 enn rstn vdd vdd $arm_p_w $lmin
set en_p_w 1.68;     dev xm22 pfet_01v8 en enn vdd vdd $en_p_w $lmin
                     dev xm24 pfet_01v8 enn en vdd vdd $weak_w $weak_l
set launch_p_w 0.84; dev xm26 pfet_01v8 stopn rstn vdd vdd $launch_p_w $lmin
set stop_p_w 0.84;   dev xm29 pfet_01v8 stop stopn vdd vdd $stop_p_w $lmin
                     dev xm31 pfet_01v8 stopn stop vdd vdd $weak_w $weak_l
set edge_devices $devices

# starving bias: a start and a stop branch, the diodes side by side and the
# stop code's unit resistors in one array between dummies
set devices {}
set inv_w 0.42;        dev xm2 nfet_01v8 enb bias_en vss vss $inv_w $lmin
set clamp_w 0.42;      dev xm5 nfet_01v8 vbn_start enb vss vss $clamp_w $lmin
                       dev xm15 nfet_01v8 vbn_stop enb vss vss $clamp_w $lmin

# a 3x3 array of units for each branch, {name drain gate}, three strings of
# three in series from the drain to the rail. Both branches share one row
# between two dummy units, start and stop alternating in pairs. Eighteen units
# in a row cannot share a centroid, and this order leaves the two centroids a
# ninth of a unit apart. Each string keeps to three neighbouring places of its
# branch, so the inner nodes' tracks stay short.
proc array {start stop model rail w l nf} {
    upvar devices devices
    foreach branch [list $start $stop] {
        lassign $branch name drain gate
        set units($name) {}
        for {set string 1} {$string <= 3} {incr string} {
            set top $drain
            for {set k 1} {$k <= 3} {incr k} {
                set bottom [expr {$k < 3 ? "${name}_${string}_$k" : $rail}]
                lappend units($name) [list $top $gate $bottom]
                set top $bottom
            }
        }
    }
    set one [lindex $start 0]
    set two [lindex $stop 0]
    set letters {a b c d e f g h i}
    set next [dict create $one 0 $two 0]
    dev x${one}_dummy $model $rail $rail $rail $rail $w $l $nf
    for {set place 0} {$place < 18} {incr place} {
        set name [expr {($place % 4 == 0 || $place % 4 == 3) ? $one : $two}]
        set k [dict get $next $name]
        dict incr next $name
        lassign [lindex $units($name) $k] d g s
        dev x$name[lindex $letters $k] $model $d $g $s $rail $w $l $nf
    }
    dev x${two}_dummy $model $rail $rail $rail $rail $w $l $nf
}

set unit_w 5; set unit_l 0.5; set copy_w 4.1
array {m4 vbn_start vbn_start} {m14 vbn_stop vbn_stop} nfet_01v8_lvt vss $unit_w $unit_l 1
array {m6 vbp_start vbn_start} {m16 vbp_stop vbn_stop} nfet_01v8_lvt vss $copy_w $unit_l 1

                       dev xm1 pfet_01v8 enb bias_en vdd vdd $inv_w $lmin
set feed_w 2;          dev xm3 pfet_01v8 ta enb vdd vdd $feed_w $lmin
set off_w 0.42;        dev xm8 pfet_01v8 vbp_start bias_en vdd vdd $off_w $lmin
array {m7 vbp_start vbp_start} {m17 vbp_stop vbp_stop} pfet_01v8_lvt vdd $unit_w $unit_l 3
                       dev xm18 pfet_01v8 vbp_stop bias_en vdd vdd $off_w $lmin
                       dev xm9 pfet_01v8 s4 enb vdd vdd $feed_w $lmin
set bypass_w 5; set bypass_l 0.35; set bypass_nf 8
                       dev xm10 pfet_01v8_lvt s3 sc3 s4 vdd $bypass_w $bypass_l $bypass_nf
                       dev xm11 pfet_01v8_lvt s2 sc2 s3 vdd $bypass_w $bypass_l $bypass_nf
                       dev xm12 pfet_01v8_lvt s1 sc1 s2 vdd $bypass_w $bypass_l $bypass_nf
                       dev xm13 pfet_01v8_lvt s0 sc0 s1 vdd $bypass_w $bypass_l $bypass_nf

# series resistors, top and bottom heads alternating along each chain
proc chain {prefix nodes w l} {
    upvar devices devices
    for {set i 1} {$i < [llength $nodes]} {incr i} {
        set a [lindex $nodes [expr {$i - 1}]]
        set b [lindex $nodes $i]
        if {$i % 2} {set ends [list $a $b]} else {set ends [list $b $a]}
        dev ${prefix}_$i res_high_po_0p35 {*}$ends - vss $w $l
    }
}
proc chain_nodes {name from to count} {
    set nodes [list $from]
    for {set i 1} {$i < $count} {incr i} {lappend nodes ${name}_$i}
    lappend nodes $to
}

# the long fixed resistors are cut into segments about 4.2 um long. The tallest
# segment sets the height of the whole row and each cut widens the cell, and
# these counts gave the least area.
set res_w 0.35
set start_res_l 69.4; set start_res_cuts 22
chain xr1 [chain_nodes r1 ta vbn_start $start_res_cuts] $res_w [expr {double($start_res_l) / $start_res_cuts}]

set code_l 1.68
dev xr_dummy_left res_high_po_0p35 vss vss - vss $res_w $code_l
set code_nodes {s4 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 s3 s2_1 s2_2 s2_3 s2 s1_1 s1 s0}
for {set i 1} {$i < [llength $code_nodes]} {incr i} {
    set a [lindex $code_nodes [expr {$i - 1}]]
    set b [lindex $code_nodes $i]
    if {$i % 2} {set ends [list $a $b]} else {set ends [list $b $a]}
    dev xr[expr {$i + 1}] res_high_po_0p35 {*}$ends - vss $res_w $code_l
}
dev xr_dummy_right res_high_po_0p35 vss vss - vss $res_w $code_l

set stop_res_l 47.0; set stop_res_cuts 15
chain xr17 [chain_nodes r17 s0 vbn_stop $stop_res_cuts] $res_w [expr {double($stop_res_l) / $stop_res_cuts}]
set bias_devices $devices

# filter capacitors below the bias row: {instance top_plate bottom_plate w l}
set cap_w 10; set cap_l 10
set bias_caps [list [list xc1 vbn_start vss $cap_w $cap_l] [list xc2 vdd vbp_start $cap_w $cap_l] \
    [list xc3 vbn_stop vss $cap_w $cap_l] [list xc4 vdd vbp_stop $cap_w $cap_l]]

# connectivity from the schematic
proc read_subckts {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set subckts [dict create]
    set instances {}
    set inside ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [lindex $words 1]
            dict set subckts $inside [lrange $words 2 end]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside ""
        } elseif {$inside eq "vernier" && [string match x* [lindex $words 0]]} {
            lappend instances [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    return [list $subckts $instances]
}

lassign [read_subckts $root/spice/vernier.spice] top instances
set top_ports [dict get $top vernier]
set ports [dict create]
set cells [lsort -unique [lmap instance $instances {lindex $instance 1}]]
foreach cell $cells {
    lassign [read_subckts $root/build/netlist/$cell.spice] leaf
    dict set ports $cell [dict get $leaf $cell]
}

# stage cells at one width, each line entering at the left edge, and the stop
# cell's output bridge where the latch has its own, so both lines have equal
# links. The first stop stage turns its gates outward, so that p0 meets the
# second stage's gates in the middle channel without a bridge.
set shapes [dict create]
set stop_options {line {p0 p1 d} left {d} right {p0} outward {xm4 xm3 xm2 xm1} deep {xm4 xm8}}
set trial [route::cell vernier_stop_trial [dict get $ports vernier_stop] $stop_devices $stop_options]
set latch [route::cell vernier_latch [dict get $ports vernier_latch] $latch_devices \
    [list probes {a} line {a q d en0 en1} left {d en0} deep {xm4 xm15} width [dict get $trial width]]]
set pitch [dict get $latch width]
dict set shapes vernier_latch $latch
set stop [route::cell vernier_stop [dict get $ports vernier_stop] $stop_devices \
    [dict merge $stop_options [list width $pitch at [list p1 [dict get $latch bridges q]]]]]
dict set shapes vernier_stop $stop
if {[dict get $stop width] != $pitch} {error "the stop cell is wider than the latch"}
dict set shapes vernier_latch_end [route::cell vernier_latch_end {vdd vss} [dummy_of $latch_devices] \
    [list width $pitch]]
dict set shapes vernier_stop_end [route::cell vernier_stop_end {vdd vss} [dummy_of $stop_devices] \
    [list width $pitch]]
dict set shapes vernier_edge [route::cell vernier_edge [dict get $ports vernier_edge] $edge_devices \
    {right start}]
set bias [route::cell vernier_bias [dict get $ports vernier_bias] $bias_devices \
    [list bottom [lsort -unique [concat {*}[lmap cap $bias_caps {lrange $cap 1 2}]]]]]
dict set shapes vernier_bias $bias
set floor [tcl::mathfunc::min {*}[lmap shape [dict values $shapes] {dict get $shape bottom}]]
route::caps vernier_bias $bias $bias_caps $floor

# floor plan, left to right: each stop stage pair is followed by the latch
# pair it clocks, so a stop node's tap to its latch lies inside its own link,
# and the crossed lead slices keep the same alternation
set order {xbias xedge end_stop_left end_latch_left xleadstop xleadstart xleadload}
for {set k 0} {$k < 10} {incr k} {lappend order xstop$k xlatch$k}
lappend order end_stop_right end_latch_right

set entries {}
set placed {}
foreach inst $order {
    if {[string match end_* $inst]} {
        set cell [expr {[string match *latch* $inst] ? "vernier_latch_end" : "vernier_stop_end"}]
        lappend entries [list $inst $cell {vdd vdd vss vss}]
        continue
    }
    set found [lsearch -exact -index 0 $instances $inst]
    if {$found < 0} {error "$inst is not in the schematic"}
    lassign [lindex $instances $found] name cell nets
    set map [dict create]
    foreach port [dict get $ports $cell] net $nets {dict set map $port $net}
    lappend entries [list $inst $cell $map]
    lappend placed $inst
}
foreach instance $instances {
    if {[lindex $instance 0] ni $placed} {error "[lindex $instance 0] has no place in the floor plan"}
}

set row [route::row vernier $top_ports $entries $shapes {^(s\d+|p\d+|l\d|lq|start|stop)$}]
load vernier
select top cell
set bbox [box values]
puts "vernier: [dict get $row width] x [expr {[dict get $row top] - [dict get $row bottom]}] internal units,\
 [dict get $row tracks] metal4 tracks, bbox $bbox"

# link lengths of both lines, metal4 then each metal3 bridge, in um
foreach net [dict keys [dict get $row lengths]] {
    if {[regexp {^(s\d+|p\d+|l\d|lq)$} $net]} {
        set um [lmap length [dict get $row lengths $net] {format %.1f [expr {$length / 200.0}]}]
        puts "link $net: $um"
    }
}
gds write vernier.gds
quit -noprompt
