package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::gates_test {
    namespace import ::tcltest::*

    variable stages {margin 2 word 3 latch 4 precharge 2}

    # Every device of a gate list at one size for each type.
    proc sizes_of {gates n p} {
        set sizes [dict create]
        dict for {device connection} [::blesize::gates::connections $gates] {
            dict set sizes $device [expr {[lindex $connection 0] eq "nfet" ? $n : $p}]
        }
        return $sizes
    }

    proc predecoder {} {
        return [::blesize::rf_read_predecode::gates]
    }

    proc control {} {
        variable stages
        return [::blesize::rf_read_control::gates $stages 107.84]
    }

    proc typical {gates} {
        return [sizes_of $gates {w 1.00 l 0.15} {w 1.80 l 0.35}]
    }

    proc refusal {gates sizes} {
        set failed [catch {::blesize::gates::drawing::check_sizes rf_read_predecode $gates $sizes} message]
        return [list $failed $message]
    }

    proc with {sizes device key value} {
        dict set sizes $device $key $value
        return $sizes
    }

    # SIZE CHECKS
    test gates-size-missing "a sizes dict without a device is refused" -body {
        refusal [predecoder] [dict remove [typical [predecoder]] drv2_p]
    } -result {1 {rf_read_predecode: device drv2_p has no size}}

    test gates-size-wide-nfet "an nfet past 8 um is refused, naming the device" -body {
        refusal [predecoder] [with [typical [predecoder]] nand1_nb w 8.005]
    } -result {1 {rf_read_predecode: device nand1_nb: w 8.005 um is outside 0.42 to 8.0 um}}

    test gates-size-wide-pfet "a pfet past 16 um is refused, naming the device" -body {
        refusal [predecoder] [with [typical [predecoder]] drv0_p w 16.005]
    } -result {1 {rf_read_predecode: device drv0_p: w 16.005 um is outside 0.42 to 16.0 um}}

    test gates-size-short-pfet "a pfet under 0.35 um long is refused" -body {
        refusal [predecoder] [with [typical [predecoder]] rx1_p l 0.15]
    } -result {1 {rf_read_predecode: device rx1_p: l 0.15 um is outside 0.35 to 0.7 um}}

    test gates-size-off-grid "a size off the 5 nm grid is refused" -body {
        refusal [predecoder] [with [typical [predecoder]] tx0_n w 1.002]
    } -result {1 {rf_read_predecode: device tx0_n: w 1.002 um is not on the 0.005 um grid}}

    test gates-size-unknown "an unknown device is refused" -body {
        refusal [predecoder] [dict set [typical [predecoder]] drv4_n {w 1.0 l 0.15}]
    } -result {1 {rf_read_predecode: unknown device drv4_n}}

    test gates-size-limits "every device is taken at the least and the most sizes" -body {
        set gates [control]
        list [dict size [::blesize::gates::drawing::check_sizes rf_read_control $gates [sizes_of $gates {w 0.42 l 0.15} {w 0.42 l 0.35}]]] \
            [dict get [::blesize::gates::drawing::check_sizes rf_read_control $gates [sizes_of $gates {w 8.0 l 0.5} {w 16.0 l 0.7}]] copy_pb]
    } -result {77 {w 16000 l 700 type pfet_01v8_lvt}}

    test gates-layout-refuses-first "no script is written for a size out of range" -body {
        list [catch {::blesize::rf_read_predecode::layout [with [typical [predecoder]] drv3_n l 0.505]} message] $message \
            [catch {::blesize::rf_read_control::layout [control] [dict remove [typical [control]] gates_n]} message] $message
    } -result {1 {rf_read_predecode: device drv3_n: l 0.505 um is outside 0.15 to 0.5 um} 1 {rf_read_control: device gates_n has no size}}

    # UNITS
    proc unit_of {kind in out sizes} {
        set gate [dict create kind $kind name g in $in out $out]
        set checked [::blesize::gates::drawing::check_sizes test [list $gate] $sizes]
        return [::blesize::gates::drawing::unit test $gate $checked]
    }

    proc shape {unit} {
        set rows {}
        foreach row {n p} {
            lappend rows [llength [lmap column [dict get $unit columns] {expr {[dict get $column $row] eq "" ? [continue] : 1}}]]
        }
        return [list [llength [dict get $unit columns]] {*}$rows]
    }

    test gates-unit-driver "a clock driver of 6 and 12 um takes three fingers in both rows" -body {
        set unit [unit_of inv A Y {g_n {w 6.0 l 0.15} g_p {w 12.0 l 0.35}}]
        list [shape $unit] [dict get $unit nets]
    } -result {{3 3 3} {n {VSS Y VSS Y} p {VDD Y VDD Y}}}

    test gates-unit-skewed "a narrow device beside a wide one keeps the kit's least finger" -body {
        set unit [unit_of inv A Y {g_n {w 0.42 l 0.15} g_p {w 16.0 l 0.35}}]
        list [shape $unit] [dict get $unit nets n]
    } -result {{4 1 4} {VSS Y {} {} {}}}

    test gates-unit-nand "a NAND of one finger each leaves its middle node uncontacted" -body {
        set unit [unit_of nand2 {A B} Y {g_na {w 1.0 l 0.15} g_nb {w 1.0 l 0.15} g_pa {w 1.0 l 0.35} g_pb {w 1.0 l 0.35}}]
        list [shape $unit] [dict get $unit nets] [dict get $unit pads]
    } -result {{2 2 2} {n {Y {} VSS} p {Y VDD Y}} {{A left} {B right}}}

    # Wherever both rows hold a signal at one boundary it is the same net, so that they share a riser.
    proc rows_agree {unit} {
        foreach n [dict get $unit nets n] p [dict get $unit nets p] {
            if {$n ni {"" VDD VSS} && $p ni {"" VDD VSS} && $n ne $p} {
                return 0
            }
        }
        return 1
    }

    test gates-unit-nand-mixes "NANDs of every finger mix keep their rows' signals apart" -body {
        set result {}
        foreach wa {0.42 2.0 2.5 4.5 8.0} {
            foreach wb {0.42 3.0 6.5} {
                foreach wp {0.42 5.0 16.0} {
                    set sizes [dict create g_na [list w $wa l 0.15] g_nb [list w $wb l 0.15] \
                        g_pa [list w $wp l 0.35] g_pb [list w [expr {$wp > 1 ? 0.42 : 12.0}] l 0.35]]
                    set unit [::blesize::gates::drawing::arrange [unit_of nand2 {A B} Y $sizes]]
                    lappend result [rows_agree $unit]
                }
            }
        }
        lsort -unique $result
    } -result 1

    test gates-unit-cap "a load on both rails has every contact on a rail" -body {
        set gate {kind cap name g in X types {nfet pfet}}
        set sizes [::blesize::gates::drawing::check_sizes test [list $gate] {g_n {w 4.0 l 0.15} g_p {w 1.0 l 0.35}}]
        set unit [::blesize::gates::drawing::unit test $gate $sizes]
        list [shape $unit] [dict get $unit nets]
    } -result {{2 2 2} {n {VSS VSS VSS} p {VDD VDD VDD}}}

    # ROUTING
    test gates-places-apart "pins of two nets closer than a riser pitch are refused" -body {
        ::blesize::gates::drawing::places {{net A x 1000 y 0} {net A x 1200 y 0} {net B x 1600 y 0}}
    } -returnCodes error -result {pins of A and B are 400 nm apart}

    test gates-wire-length "the replica wire's centre line is as long as asked, from any track" -body {
        set result {}
        foreach y {315 2000 7000} {
            set length 0
            set points [::blesize::gates::drawing::serpentine 0 $y 315 5000 107840]
            foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
                incr length [expr {abs([lindex $to 0] - [lindex $from 0]) + abs([lindex $to 1] - [lindex $from 1])}]
            }
            lappend result $length
        }
        set result
    } -result {107840 107840 107840}

    proc plan_of {cell ports gates sizes {frame {}}} {
        return [::blesize::gates::drawing::plan $cell $ports $gates \
            [::blesize::gates::drawing::check_sizes $cell $gates $sizes] $frame]
    }

    # Tracks on one level keep a metal3 space between them.
    proc tracks_apart {plan} {
        set levels [dict create]
        dict for {net track} [dict get $plan tracks] {
            lassign $track y x1 x2
            dict lappend levels $y [list $x1 $x2]
        }
        dict for {y spans} $levels {
            set last -1000
            foreach span [lsort -integer -index 0 $spans] {
                if {[lindex $span 0] < $last + 300} {
                    return 0
                }
                set last [lindex $span 1]
            }
        }
        return 1
    }

    test gates-plan-tracks "both cells at the least, typical and most sizes keep their tracks apart and inside" -body {
        set result {}
        foreach {cell gates} [list rf_read_predecode [predecoder] rf_read_control [control]] {
            set ports [set ::blesize::${cell}::ports]
            foreach {n p} {{w 0.42 l 0.15} {w 0.42 l 0.35} {w 1.0 l 0.15} {w 1.8 l 0.35} {w 8.0 l 0.5} {w 16.0 l 0.7}} {
                set plan [plan_of $cell $ports $gates [sizes_of $gates $n $p]]
                set inside 1
                dict for {net track} [dict get $plan tracks] {
                    lassign $track y x1 x2
                    if {$x1 < 0 || $x2 > [dict get $plan width] || $y + 165 > [dict get $plan height] - 150} {
                        set inside 0
                    }
                }
                lappend result [tracks_apart $plan] $inside
            }
        }
        lsort -unique $result
    } -result 1

    test gates-plan-ports "each signal port's track reaches a side of the cell" -body {
        set gates [predecoder]
        set plan [plan_of rf_read_predecode $::blesize::rf_read_predecode::ports $gates [typical $gates]]
        lmap port {A0 A1 P0 P1 P2 P3} {
            lassign [dict get $plan tracks $port] - x1 x2
            expr {$x1 == 0 || $x2 == [dict get $plan width]}
        }
    } -result {1 1 1 1 1 1}

    test gates-plan-port-missing "a port on no gate is refused" -body {
        set gates [predecoder]
        plan_of rf_read_predecode {A0 A1 A2 P0 P1 P2 P3 VDD VSS} $gates [typical $gates]
    } -returnCodes error -result {rf_read_predecode: port A2 is on no gate}

    test gates-plan-tie "an input named VDD reaches the top rail in metal1 and takes no track" -body {
        set gates [control]
        set plan [plan_of rf_read_control $::blesize::rf_read_control::ports $gates [typical $gates]]
        list [lsort -unique [lmap tie [dict get $plan ties] {dict get $tie net}]] [dict exists $plan tracks VDD]
    } -result {VDD 0}

    # SCRIPTS
    foreach {cell short} {rf_read_predecode predecoder rf_read_control control} {
        test gates-script-$cell "$cell's script names its maker, checks the kit, labels its ports in order and saves" -body {
            set gates [$short]
            set ports [set ::blesize::${cell}::ports]
            if {$cell eq "rf_read_predecode"} {
                set text [::blesize::rf_read_predecode::layout [typical $gates] .]
            } else {
                set text [::blesize::rf_read_control::layout $gates [typical $gates] .]
            }
            set lines [split $text \n]
            regexp {box values 0.000um 0.000um ([0-9.]+)um ([0-9.]+)um\nproperty FIXED_BBOX} $text - width height
            set labels [regexp -all -inline -line {^label \S+} $text]
            list [string match "# $cell layout, generated by blesize from *" [lindex $lines 0]] \
                [string match "*tech name*sky130A*" [lindex $lines 1]] [expr {round($width * 1000) % 10}] \
                [expr {round($height * 1000) % 10}] [expr {[lmap label $labels {lindex $label 1}] eq $ports}] \
                [lrange $lines end-4 end-1]
        } -result [list 1 1 0 0 1 [list "cd ." "save $cell" "gds write $cell.gds" "cd \$here"]]
    }

    # NEW KINDS
    proc domino_gate {args} {
        return [dict merge {kind domino name dt in {AT TP} out NT precharge PB keeper RT form series} $args]
    }

    proc refused {gates} {
        set failed [catch {::blesize::gates::check $gates} message]
        return [list $failed $message]
    }

    test gates-nor2-connections "a NOR's pfets stand in series from VDD, A next to VDD" -body {
        ::blesize::gates::connections {{kind nor2 name ca in {NA CUT_A} out XA}}
    } -result {ca_pa {pfet CA_S NA VDD VDD} ca_pb {pfet XA CUT_A CA_S VDD} ca_na {nfet XA NA VSS VSS} ca_nb {nfet XA CUT_A VSS VSS}}

    test gates-domino-series "a series stack runs from the node to VSS, the first input nearest the node" -body {
        ::blesize::gates::connections [list [domino_gate in {DECA INHB WEA}]]
    } -result {dt_pre {pfet NT PB VDD VDD} dt_keep {pfet NT RT VDD VDD} dt_n1 {nfet NT DECA DT_S1 VSS} dt_n2 {nfet DT_S1 INHB DT_S2 VSS} dt_n3 {nfet DT_S2 WEA VSS VSS}}

    test gates-domino-parallel-foot "a parallel stack stands on its foot" -body {
        ::blesize::gates::connections {{kind domino name nor in {R0 R1} foot PB out N precharge PB keeper K form parallel}}
    } -result {nor_pre {pfet N PB VDD VDD} nor_keep {pfet N K VDD VDD} nor_n1 {nfet N R0 NOR_F VSS} nor_n2 {nfet N R1 NOR_F VSS} nor_foot {nfet NOR_F PB VSS VSS}}

    test gates-domino-parallel "a parallel stack without a foot stands on VSS" -body {
        dict get [::blesize::gates::connections [list [domino_gate form parallel in {A B C D}]]] dt_n4
    } -result {nfet NT D VSS VSS}

    test gates-domino-inputs "a domino takes 2 to 4 inputs" -body {
        list [refused [list [domino_gate in {A}]]] [lindex [refused [list [domino_gate in {A B}]]] 0] \
            [lindex [refused [list [domino_gate in {A B C D}]]] 0] [refused [list [domino_gate in {A B C D E}]]]
    } -result {{1 {gate dt of kind domino has inputs A}} 0 0 {1 {gate dt of kind domino has inputs A B C D E}}}

    test gates-domino-keys "a domino without its precharge, with a misspelt key or an unknown form is refused" -body {
        list [refused [list [dict remove [domino_gate] precharge]]] \
            [refused [list [dict remove [domino_gate keepr RT] keeper]]] \
            [refused [list [domino_gate form serial]]] \
            [refused [list [dict remove [domino_gate] out]]] \
            [refused [list [domino_gate keeper {RT RF}]]]
    } -result {{1 {gate dt has no precharge}} {1 {gate dt has no keeper}} {1 {gate dt: form 'serial' is not series or parallel}} {1 {gate dt has no out}} {1 {gate dt: keeper 'RT RF' is not one net}}}

    test gates-domino-unknown-key "a key that no domino takes is refused" -body {
        refused [list [domino_gate weight 2]]
    } -result {1 {gate dt has the unknown key weight}}

    test gates-domino-foot-series "a foot on a series stack is refused" -body {
        refused [list [domino_gate foot PB]]
    } -result {1 {gate dt: a foot needs the parallel form}}

    test gates-nor2-inputs "a NOR of one or three inputs, or with another key, is refused" -body {
        list [refused {{kind nor2 name ca in {A} out X}}] [refused {{kind nor2 name ca in {A B C} out X}}] \
            [refused {{kind nor2 name ca in {A B} out X types nfet}}]
    } -result {{1 {gate ca of kind nor2 has inputs A}} {1 {gate ca of kind nor2 has inputs A B C}} {1 {gate ca has the unknown key types}}}

    test gates-kind-unknown "an unknown kind is refused by name" -body {
        refused {{kind nor3 name ca in {A B C} out X}}
    } -result {1 {gate ca has the unknown kind nor3}}

    test gates-domino-drives "a domino's node driven by another gate is refused" -body {
        refused [list {kind inv name ot in RT out NT} [domino_gate]]
    } -result {1 {gate dt drives NT, which another gate or a supply drives}}

    test gates-keeper-length "a keeper may be 4 um long, another pfet 0.7 um" -body {
        set gates [list [domino_gate]]
        set sizes [sizes_of $gates {w 1.0 l 0.15} {w 1.0 l 0.35}]
        list [dict get [::blesize::gates::drawing::check_sizes test $gates [with $sizes dt_keep l 4.0]] dt_keep l] \
            [lindex [refusal $gates [with $sizes dt_keep l 4.005]] 1] [lindex [refusal $gates [with $sizes dt_pre l 0.705]] 1]
    } -result {4000 {rf_read_predecode: device dt_keep: l 4.005 um is outside 0.35 to 4.0 um} {rf_read_predecode: device dt_pre: l 0.705 um is outside 0.35 to 0.7 um}}

    # The sheet of each new form passes xschem's drawing checks.
    test gates-sheet-new-kinds "NOR and domino sheets of every form pass the drawing's checks" -body {
        set result {}
        foreach gate [list {kind nor2 name ca in {NA CUT} out XA} [domino_gate] [domino_gate in {A B C D}] \
            [domino_gate form parallel in {A B C}] [domino_gate form parallel in {A B C D} foot PB] [domino_gate form parallel foot F]] {
            set gates [list {kind inv name rst in RESET out PB} $gate {kind inv name tail in A out Y}]
            set devices [::blesize::cell_devices test [::blesize::gates::connections $gates] [sizes_of $gates {w 1.0 l 0.15} {w 1.0 l 0.35}]]
            set ports {{RESET in} {A in} {Y out} {VDD inout} {VSS inout}}
            foreach per {8 1} {
                lappend result [catch {::blesize::xschem::drawing test $ports $devices [::blesize::gates::sheet $gates $ports $per]} message]
            }
        }
        set result
    } -result {0 0 0 0 0 0 0 0 0 0 0 0}

    # NEW UNITS
    proc domino_unit {gate n p {widest {}}} {
        set sizes [::blesize::gates::drawing::check_sizes test [list $gate] [sizes_of [list $gate] $n $p]]
        return [::blesize::gates::drawing::unit test $gate $sizes $widest]
    }

    test gates-unit-domino-series "a series stack shares its inner nodes' diffusion; each input has a pad" -body {
        set unit [domino_unit [domino_gate in {A B C}] {w 1.0 l 0.15} {w 1.0 l 0.35}]
        list [lmap column [dict get $unit columns] {dict get $column input}] [dict get $unit nets] [dict get $unit pads]
    } -result {{PB RT A B C} {n {{} {} NT {} {} VSS} p {VDD NT VDD {} {} {}}} {{PB 0} {RT {slot 2}} {A {slot 3}} {B {slot 4}} {C right}}}

    test gates-unit-domino-odd "a middle device of a series stack takes an odd number of fingers, or is refused" -body {
        set unit [domino_unit [domino_gate in {A B C}] {w 2.4 l 0.15} {w 1.0 l 0.35} {n 1200 p 1800}]
        list [lmap column [dict get $unit columns] {dict get $column input}] [dict get $unit nets n] \
            [catch {domino_unit [domino_gate in {A B C}] {w 1.205 l 0.15} {w 1.0 l 0.35} {n 1200 p 1800}} message] $message
    } -result {{PB RT A A B B B C C} {{} {} DT_S1 NT DT_S1 DT_S2 DT_S1 DT_S2 VSS DT_S2} 1 {gate dt: dt_n2 of 1205 nm cannot take an odd number of fingers}}

    test gates-unit-domino-foot "a foot on the precharge net shares its columns, keeper first" -body {
        set gate {kind domino name nor in {R0 R1 R2 R3} foot PB out N precharge PB keeper K form parallel}
        set unit [domino_unit $gate {w 1.0 l 0.15} {w 1.0 l 0.35}]
        list [lmap column [dict get $unit columns] {dict get $column input}] [dict get $unit nets] [dict get $unit pads]
    } -result {{K PB R0 R1 R2 R3} {n {{} VSS NOR_F N NOR_F N NOR_F} p {VDD N VDD {} {} {} {}}} {{K 0} {PB {slot 2}} {R0 {slot 3}} {R1 {slot 4}} {R2 {slot 5}} {R3 right}}}

    test gates-unit-domino-foot-apart "a foot whose rows would meet the precharge's signals stands beside it" -body {
        set gate {kind domino name nor in {R0 R1} foot PB out N precharge PB keeper K form parallel}
        set sizes [::blesize::gates::drawing::check_sizes test [list $gate] [dict merge [sizes_of [list $gate] {w 1.0 l 0.15} {w 1.0 l 0.35}] \
            {nor_keep {w 2.0 l 1.5} nor_pre {w 0.42 l 0.35} nor_foot {w 2.0 l 0.15}}]]
        set unit [::blesize::gates::drawing::unit test $gate $sizes {n 1200 p 1800}]
        list [lmap column [dict get $unit columns] {dict get $column input}] [dict get $unit nets] [dict get $unit pads]
    } -result {{K K PB PB PB R0 R1} {n {{} {} {} NOR_F VSS NOR_F N NOR_F} p {N VDD N VDD {} {} {} {}}} {{K 1} {PB 4} {R0 {slot 6}} {R1 right}}}

    test gates-unit-nor "a NOR of one finger each leaves its middle node uncontacted" -body {
        set unit [unit_of nor2 {A B} Y {g_na {w 1.0 l 0.15} g_nb {w 1.0 l 0.15} g_pa {w 1.0 l 0.35} g_pb {w 1.0 l 0.35}}]
        list [shape $unit] [dict get $unit nets] [dict get $unit pads]
    } -result {{2 2 2} {n {Y VSS Y} p {VDD {} Y}} {{A left} {B right}}}

    test gates-unit-nor-mixes "NORs of every finger mix keep their rows' signals apart" -body {
        set result {}
        foreach wp {0.42 4.5 9.0 16.0} {
            foreach wq {0.42 6.5} {
                foreach wn {0.42 3.0 8.0} {
                    set sizes [dict create g_pa [list w $wp l 0.35] g_pb [list w $wq l 0.35] \
                        g_na [list w $wn l 0.15] g_nb [list w [expr {$wn > 1 ? 0.42 : 6.0}] l 0.15]]
                    lappend result [rows_agree [::blesize::gates::drawing::arrange [unit_of nor2 {A B} Y $sizes]]]
                }
            }
        }
        lsort -unique $result
    } -result 1

    test gates-slot-space "a slot next to a signal contact is widened to a riser pitch off it" -body {
        set unit [::blesize::gates::drawing::arrange [domino_unit [domino_gate] {w 1.0 l 0.15} {w 1.0 l 0.35}]]
        set x [dict get $unit x]
        list [expr {[lindex $x 2] - [lindex $x 1] - 350}] [expr {[lindex $x 3] - [lindex $x 2] - 150}]
    } -result {695 480}

    test gates-pad-crossing "a pad at a boundary between two inputs' columns is refused" -body {
        set unit [dict create kind test name g fingers {} nets {n {VSS {} VSS} p {VDD {} VDD}} pads {{B 1}} \
            columns {{input A n g.1 p ""} {input B n g.2 p ""}}]
        ::blesize::gates::drawing::check_columns $unit
    } -returnCodes error -result {gate g: the gate contact of B at 1 touches a column of A}

    test gates-rows-meet "two signals at one boundary are refused" -body {
        set unit [dict create kind test name g fingers {} nets {n {{} X {}} p {{} Y {}}} pads {} \
            columns {{input A n "" p ""} {input A n "" p ""}}]
        ::blesize::gates::drawing::check_columns $unit
    } -returnCodes error -result {gate g: its rows put two signals on one boundary}

    test gates-columns-apart "an input whose columns are not side by side is refused" -body {
        set unit [dict create kind test name g fingers {} nets {n {{} {} {} {}} p {{} {} {} {}}} pads {} \
            columns {{input A n "" p ""} {input B n "" p ""} {input A n "" p ""}}]
        ::blesize::gates::drawing::check_columns $unit
    } -returnCodes error -result {gate g: the columns of A are not side by side}

    # FRAME
    proc least {gates} {
        return [sizes_of $gates {w 0.42 l 0.15} {w 0.42 l 0.35}]
    }

    test gates-frame-height "a frame as high as the rows need is kept, 10 nm lower is refused" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set frame {rows {n 1000 p 1800}}
        set natural [dict get [plan_of rf_read_predecode $ports $gates [typical $gates] $frame] height]
        list $natural [dict get [plan_of rf_read_predecode $ports $gates [typical $gates] [dict merge $frame [list height $natural]]] height] \
            [catch {plan_of rf_read_predecode $ports $gates [typical $gates] [dict merge $frame [list height [expr {$natural - 10}]]]} message] $message
    } -result {4890 4890 1 {rf_read_predecode: the rows need a height of 4890 nm, more than the frame's 4880 nm}}

    test gates-frame-tracks "a frame too low for the tracks is refused; one just high enough is kept" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set frame {rows {n 420 p 420}}
        list [catch {plan_of rf_read_predecode $ports $gates [least $gates] [dict merge $frame {height 3770}]} message] $message \
            [dict get [plan_of rf_read_predecode $ports $gates [least $gates] [dict merge $frame {height 3780}]] height]
    } -result {1 {rf_read_predecode: 6 tracks need a height of 3780 nm, more than the frame's 3770 nm} 3780}

    test gates-frame-rows "rows keep their levels for every size up to their widths; a finger 5 nm wider is refused" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set frame {rows {n 1000 p 1800} height 6740}
        set small [plan_of rf_read_predecode $ports $gates [least $gates] $frame]
        set full [plan_of rf_read_predecode $ports $gates [sizes_of $gates {w 1.0 l 0.15} {w 1.8 l 0.5}] $frame]
        list [expr {[dict get $small levels] eq [dict get $full levels]}] \
            [catch {plan_of rf_read_predecode $ports $gates [sizes_of $gates {w 1.005 l 0.15} {w 1.8 l 0.35}] $frame} message] $message
    } -result {1 1 {rf_read_predecode: a finger of 1005 nm is wider than the frame's n row of 1000 nm}}

    test gates-frame-fingers "the frame's fingers fold a device into more fingers" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set sizes [sizes_of $gates {w 2.4 l 0.15} {w 3.6 l 0.35}]
        set bare [plan_of rf_read_predecode $ports $gates $sizes]
        set framed [plan_of rf_read_predecode $ports $gates $sizes {fingers {n 1200 p 1800}}]
        lmap plan [list $bare $framed] {llength [dict get [lindex [dict get $plan units] 0] columns]}
    } -result {2 2}

    test gates-frame-fingers-three "a device 5 nm past two frame fingers takes three" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set framed [plan_of rf_read_predecode $ports $gates [sizes_of $gates {w 2.405 l 0.15} {w 1.0 l 0.35}] {fingers {n 1200 p 1800}}]
        llength [dict get [lindex [dict get $framed units] 0] columns]
    } -result 3

    test gates-frame-garbled "a frame with an unknown key, a garbled row or side is refused" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set result {}
        foreach frame {{hieght 6740} {rows {n 1000}} {rows {n 1000 p 1.8}} {height 6745} {sides {A0 up}} {sides {Q left}}
            {margin {left 3000}} {margin {left -10 right 0}} {labels maybe} {fingers {n 400 p 1800}} odd} {
            catch {plan_of rf_read_predecode $ports $gates [typical $gates] $frame} message
            lappend result $message
        }
        join $result \n
    } -result {rf_read_predecode: the frame has the unknown key hieght
rf_read_predecode: frame rows 'n 1000' is not {n NM p NM}
rf_read_predecode: frame rows p '1.8' is not a positive length in nm on the 5 nm grid
rf_read_predecode: frame height '6745' is not a positive length in nm on the 10 nm grid
rf_read_predecode: frame side of A0 'up' is not left or right
rf_read_predecode: frame sides names Q, which is no signal port
rf_read_predecode: frame margin 'left 3000' is not {left NM right NM}
rf_read_predecode: frame margin left '-10' is not a whole length in nm on the 10 nm grid
rf_read_predecode: frame labels 'maybe' is not yes or no
rf_read_predecode: frame fingers n 400 nm is under the least width of 420 nm
rf_read_predecode: the frame 'odd' is not a dict}

    test gates-frame-sides "a port's track ends on the side the frame gives it, each way round" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set bare [plan_of rf_read_predecode $ports $gates [typical $gates]]
        set framed [plan_of rf_read_predecode $ports $gates [typical $gates] {sides {A0 right P3 left}}]
        set result {}
        foreach plan [list $bare $framed] {
            set width [dict get $plan width]
            foreach port {A0 P3} {
                lassign [dict get $plan tracks $port] - x1 x2
                lappend result [expr {$x1 == 0 ? "left" : $x2 == $width ? "right" : "none"}]
            }
        }
        set result
    } -result {left right right left}

    test gates-frame-margin "a margin holds no pins and stops the ports' tracks half a metal3 space short of the edge" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set bare [plan_of rf_read_predecode $ports $gates [typical $gates]]
        set plan [plan_of rf_read_predecode $ports $gates [typical $gates] {margin {left 3000 right 1500}}]
        set width [dict get $plan width]
        set xs [lmap pin [dict get $plan pins] {dict get $pin x}]
        list [expr {$width - [dict get $bare width]}] [expr {[tcl::mathfunc::min {*}$xs] - [tcl::mathfunc::min {*}[lmap pin [dict get $bare pins] {dict get $pin x}]]}] \
            [lrange [dict get $plan tracks A0] 1 1] [expr {$width - [lindex [dict get $plan tracks P3] 2]}]
    } -result {4500 3000 150 150}

    test gates-frame-labels "with labels, each inner net's track is labelled, not as a port" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set sizes [::blesize::gates::drawing::check_sizes rf_read_predecode $gates [typical $gates]]
        set plan [::blesize::gates::drawing::plan rf_read_predecode $ports $gates $sizes {labels yes}]
        set text [::blesize::gates::drawing::label_ports $plan]
        list [lsort [regexp -all -inline -line {^label \S+ c m3$} $text]] [regexp -all {port make} $text]
    } -result {{{label A0 c m3} {label A0B c m3} {label A0T c m3} {label A1 c m3} {label A1B c m3} {label A1T c m3} {label M0 c m3} {label M1 c m3} {label M2 c m3} {label M3 c m3} {label P0 c m3} {label P1 c m3} {label P2 c m3} {label P3 c m3}} 8}

    test gates-unframed-same "without a frame both cells' scripts are the ones drawn before frames" -body {
        set folder [file join [file dirname [info script]] cases gates]
        list [expr {[::blesize::rf_read_predecode::layout [typical [predecoder]] .] eq \
                [::blesize::read_file [file join $folder rf_read_predecode_typical_layout.tcl]]}] \
            [expr {[::blesize::rf_read_control::layout [control] [typical [control]] .] eq \
                [::blesize::read_file [file join $folder rf_read_control_typical_layout.tcl]]}]
    } -result {1 1}

    test gates-framed-differs "an empty frame draws as no frame; a frame with rows does not" -body {
        set gates [predecoder]
        set ports $::blesize::rf_read_predecode::ports
        set bare [::blesize::gates::layout rf_read_predecode t $ports $gates [typical $gates] .]
        list [expr {[::blesize::gates::layout rf_read_predecode t $ports $gates [typical $gates] . {}] eq $bare}] \
            [expr {[::blesize::gates::layout rf_read_predecode t $ports $gates [typical $gates] . {rows {n 1200 p 1800}}] eq $bare}]
    } -result {1 0}

    cleanupTests
}
namespace delete ::gates_test
