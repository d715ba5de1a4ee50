package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::rows_test {
    namespace import ::tcltest::*

    variable wordline {
        top_n {w 0.73 l 0.15} mid_n {w 0.88 l 0.15} foot_n {w 1.05 l 0.15} drv_n {w 0.87 l 0.15}
        drv_p {w 1.60 l 0.35} pre_p {w 0.42 l 0.35} keep_p {w 0.42 l 0.35}
    }
    variable bitcell {
        fwd_n {w 0.42 l 0.15} fwd_p {w 0.70 l 0.35} fb_n {w 0.42 l 1.48} fb_p {w 0.42 l 0.35}
        wa_n {w 0.42 l 0.15} wa_p {w 1.50 l 0.35} wb_n {w 0.42 l 0.15} wb_p {w 1.50 l 0.35}
        r0_t {w 0.94 l 0.15} r0_b {w 0.94 l 0.15} r1_t {w 0.94 l 0.15} r1_b {w 0.94 l 0.15}
    }
    variable tile {height 6740 RWL0 755 RWL1 385}

    proc with {device key value} {
        variable wordline
        set sizes $wordline
        dict set sizes $device $key $value
        return $sizes
    }

    proc refusal {sizes} {
        set failed [catch {::blesize::rf_read_wordline::drawing::check_sizes $sizes} message]
        return [list $failed $message]
    }

    proc names {ports} {
        return [lmap port $ports {lindex $port 0}]
    }

    # The boxes painted on a layer by a Magic script, in nm.
    proc boxes {text layer} {
        set found {}
        foreach {all x1 y1 x2 y2} [regexp -all -inline "box values (\\S+)um (\\S+)um (\\S+)um (\\S+)um\npaint $layer\n" $text] {
            lappend found [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}]
        }
        return $found
    }

    # PORTS
    test rows-ports-order "16 words have 52 ports: the clocks, the predecoded lines, the wordlines, the supplies" -body {
        set names [names [::blesize::rf_read_rows::ports 16]]
        list [llength $names] [lmap index {0 1 2 5 6 10 17 18 33 34 49 50 51} {lindex $names $index}]
    } -result {52 {WCLK0 WCLK1 {PA0[0]} {PA0[3]} {PB0[0]} {PA1[0]} {PB1[3]} {RWL0[0]} {RWL0[15]} {RWL1[0]} {RWL1[15]} VDD VSS}}

    test rows-ports-directions "the lines are inputs, the wordlines outputs and the supplies inout" -body {
        set counts [dict create]
        foreach port [::blesize::rf_read_rows::ports 16] {
            dict incr counts [lindex $port 1]
        }
        set counts
    } -result {in 18 out 32 inout 2}

    foreach {words reason} {0 none 3 odd 18 {past 16} sixteen text} {
        test rows-words-$words "a word count that is $reason is refused" -body [list ::blesize::rf_read_rows::ports $words] \
            -returnCodes error -result "rf_read_rows: words '$words' is not an even number from 2 to 16"
    }

    # SELECTED LINES
    test rows-nets-words "each word takes PA by its low two bits and PB by its high two" -body {
        lmap {word port} {0 0 1 0 4 1 6 0 11 1 15 0} {
            set nets [::blesize::rf_read_rows::nets $word $port]
            list [dict get $nets PA] [dict get $nets PB] [dict get $nets WCLK] [dict get $nets RWL]
        }
    } -result {{{PA0[0]} {PB0[0]} WCLK0 {RWL0[0]}} {{PA0[1]} {PB0[0]} WCLK0 {RWL0[1]}} {{PA1[0]} {PB1[1]} WCLK1 {RWL1[4]}} {{PA0[2]} {PB0[1]} WCLK0 {RWL0[6]}} {{PA1[3]} {PB1[2]} WCLK1 {RWL1[11]}} {{PA0[3]} {PB0[3]} WCLK0 {RWL0[15]}}}

    test rows-nets-unique "the 16 words take 16 different pairs of lines, and every line four words" -body {
        set pairs {}
        set uses [dict create]
        for {set word 0} {$word < 16} {incr word} {
            set nets [::blesize::rf_read_rows::nets $word 0]
            lappend pairs [list [dict get $nets PA] [dict get $nets PB]]
            dict incr uses [dict get $nets PA]
            dict incr uses [dict get $nets PB]
        }
        list [llength [lsort -unique $pairs]] [lsort -unique [dict values $uses]] [dict size $uses]
    } -result {16 4 8}

    test rows-schematic-instances "the schematic places both ports of every word, each named after both" -body {
        set text [::blesize::rf_read_rows::schematic 4]
        list [regexp -all -line {^C \{rf_read_wordline.sym\}} $text] [regexp -all -line {name=xword3_port1\}$} $text] \
            [regexp -all -line {^C \{devices/lab_pin.sym\} .*lab=PB1\[0\]\}$} $text]
    } -result {8 1 4}

    # STRIP LAYOUT
    # The via of each cell and input lies on the selected line's track, at the height of the input's bar.
    test rows-layout-vias "each cell's vias land on its selected PA and PB lines and on WCLK" -body {
        variable wordline
        variable bitcell
        set tile [::blesize::rf_read_rows::tile $bitcell]
        set plan [::blesize::rf_read_wordline::drawing::plan [::blesize::rf_read_wordline::drawing::check_sizes $wordline] $tile]
        set width [dict get $plan width]
        set bars [::blesize::rf_read_wordline::drawing::bars $plan]
        set tracks [::blesize::rf_read_rows::tracks]
        set vias [dict create]
        foreach box [boxes [::blesize::rf_read_rows::layout $wordline $bitcell 16] via1] {
            lassign $box x1 y1 x2 y2
            dict set vias [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]] 1
        }
        set wrong {}
        for {set word 0} {$word < 16} {incr word} {
            foreach port {0 1} {
                set chosen [dict create WCLK WCLK PA PA[expr {$word % 4}] PB PB[expr {$word / 4}]]
                dict for {input track} $chosen {
                    lassign [dict get $bars $input] - y1 - y2
                    set x [expr {$port * $width + [dict get $tracks $track]}]
                    set y [::blesize::rf_read_rows::place_y $tile $word [expr {($y1 + $y2) / 2}]]
                    if {![dict exists $vias [list $x $y]]} {
                        lappend wrong "word $word port $port $track"
                    }
                }
            }
        }
        list [dict size $vias] $wrong
    } -result {130 {}}

    test rows-layout-cells "16 words hold 32 cells, the odd words mirrored, and 52 ports" -body {
        variable wordline
        variable bitcell
        set text [::blesize::rf_read_rows::layout $wordline $bitcell 16]
        list [regexp -all -line {^getcell rf_read_wordline$} $text] [regexp -all -line {^getcell rf_read_wordline v$} $text] \
            [regexp -all -line {^identify xword15_port1$} $text] [regexp -all -line {^port make} $text] \
            [lrange [split $text \n] 2 4]
    } -result {16 16 1 52 {{drc off} {snap internal} {addpath ../rf_read_wordline}}}

    test rows-layout-array "each wordline pin lies at the height of rf_array's pin of the same name" -body {
        variable wordline
        variable bitcell
        set tile [::blesize::rf_read_rows::tile $bitcell]
        set plan [::blesize::rf_read_wordline::drawing::plan [::blesize::rf_read_wordline::drawing::check_sizes $wordline] $tile]
        set array [::blesize::rf_array::pins [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $bitcell]] 16 8]
        set wrong {}
        set count 0
        foreach pin [::blesize::rf_read_rows::pins $plan $tile 16] {
            lassign $pin name - - y1 - y2
            if {[string match RWL* $name]} {
                incr count
                lassign [lindex $array [lsearch -exact -index 0 $array $name]] - - - ay1 - ay2
                if {$ay1 != $y1 || $ay2 != $y2} {
                    lappend wrong $name
                }
            }
        }
        list $count $wrong
    } -result {32 {}}

    test rows-layout-edge "no metal2 comes within 300 nm of the strip's left edge, where rf_array abuts" -body {
        variable wordline
        variable bitcell
        set text [::blesize::rf_read_rows::layout $wordline $bitcell 16]
        tcl::mathfunc::min {*}[lmap box [boxes $text m2] {lindex $box 0}]
    } -result 310

    test rows-layout-words "the layout is not written for an odd word count" -body {
        variable wordline
        variable bitcell
        ::blesize::rf_read_rows::layout $wordline $bitcell 5
    } -returnCodes error -result {rf_read_rows: words '5' is not an even number from 2 to 16}

    # WORDLINE CELL
    test rows-leaf-tracks "RWL runs on the RWL0 track from the left edge and stops short of the right; the RWL1 track stays free" -body {
        variable wordline
        variable tile
        set text [::blesize::rf_read_wordline::layout $wordline $tile]
        regexp {box values 0.000um 0.000um ([0-9.]+)um \S+\nproperty FIXED_BBOX} $text - width
        set width [expr {round($width * 1000)}]
        set rwl {}
        set crossing {}
        # The strip's RWL1 wire and its spaces fill the band from the VSS rail to the RWL line.
        foreach box [boxes $text m1] {
            lassign $box x1 y1 x2 y2
            if {$y1 < 755 - 115 && $y2 > 130} {
                lappend crossing $box
            }
            if {$x1 == 0 && $y1 <= 755 - 115 && $y2 >= 755 + 115} {
                lappend rwl [expr {$width - $x2 >= 400}]
            }
        }
        list $rwl $crossing [llength [boxes $text m2]]
    } -result {1 {} 0}

    test rows-leaf-bars "each input's bar runs under every line of its input with room for a via pad" -body {
        variable wordline
        variable tile
        set plan [::blesize::rf_read_wordline::drawing::plan [::blesize::rf_read_wordline::drawing::check_sizes $wordline] $tile]
        set bars [::blesize::rf_read_wordline::drawing::bars $plan]
        set wrong {}
        dict for {name x} [::blesize::rf_read_rows::tracks] {
            set input [string trimright $name 0123456789]
            if {$input in {VDD VSS}} {
                continue
            }
            lassign [dict get $bars $input] x1 - x2
            if {$x1 > $x - 160 || $x2 < $x + 160} {
                lappend wrong $name
            }
        }
        list [lsort [dict keys $bars]] $wrong
    } -result {{PA PB WCLK} {}}

    test rows-leaf-script "the cell's script names its maker, fixes a box on the 10 nm grid and labels six ports" -body {
        variable wordline
        variable tile
        set text [::blesize::rf_read_wordline::layout $wordline $tile]
        set lines [split $text \n]
        regexp {box values 0.000um 0.000um ([0-9.]+)um ([0-9.]+)um\nproperty FIXED_BBOX} $text - width height
        list [lindex $lines 0] $height [expr {round($width * 1000) % 10}] [regexp -all -line {^port make} $text] \
            [lrange $lines end-4 end-1]
    } -result [list "# rf_read_wordline layout, generated by blesize from the sizing of the read wordline driver" \
        6.740 0 6 [list "cd ." "save rf_read_wordline" "gds write rf_read_wordline.gds" "cd \$here"]]

    test rows-leaf-fingers "the output pfet is split into fingers that fit the row" -body {
        variable tile
        lmap w {1.6 4.45 4.455 6.0} {
            set sizes [with drv_p w $w]
            dict get [::blesize::rf_read_wordline::drawing::plan [::blesize::rf_read_wordline::drawing::check_sizes $sizes] $tile] count
        }
    } -result {1 2 3 3}

    test rows-leaf-tile-short "a tile too short for the precharge pfet is refused" -body {
        ::blesize::rf_read_wordline::layout [with pre_p w 1.5] {height 5140 RWL0 755 RWL1 385}
    } -returnCodes error -result {rf_read_wordline: a tile of 5140 nm leaves 625 nm for the pfets, too little for pre_p}

    test rows-leaf-tile-tracks "tracks too close together are refused" -body {
        ::blesize::rf_read_wordline::layout [with pre_p w 0.42] {height 6740 RWL0 700 RWL1 385}
    } -returnCodes error -result {rf_read_wordline: tracks RWL0 700 and RWL1 385 leave no room for the VSS tap and the free RWL1 track}

    test rows-leaf-tile-keys "a tile without its tracks is refused" -body {
        ::blesize::rf_read_wordline::layout [with pre_p w 0.42] {height 6740}
    } -returnCodes error -result {rf_read_wordline: tile 'height 6740' is not a dict of height, RWL0 and RWL1}

    # SIZE CHECKS
    dict for {device limit} [::blesize::rf_read_wordline::drawing::limits] {
        foreach key {w l} {
            lassign [dict get $limit $key] least most
            foreach value [list [format %.3f [expr {$least - 0.005}]] [format %.3f [expr {$most + 0.005}]]] {
                test rows-size-$device-$key-$value "rf_read_wordline refuses $device $key $value um" -body {
                    lassign [refusal [with $device $key $value]] failed message
                    list $failed [string match "rf_read_wordline: device $device: $key*outside*" $message]
                } -result {1 1}
            }
        }
    }

    test rows-size-missing "a sizes dict without a device is refused" -body {
        variable wordline
        refusal [dict remove $wordline keep_p]
    } -result {1 {rf_read_wordline: device keep_p has no size}}

    test rows-size-wide "a width past its limit is refused, and no script is written" -body {
        variable tile
        list [refusal [with drv_p w 6.5]] [catch {::blesize::rf_read_wordline::layout [with drv_n w 3.5] $tile} message] $message
    } -result {{1 {rf_read_wordline: device drv_p: w 6.5 um is outside 0.42 to 6.0 um}} 1 {rf_read_wordline: device drv_n: w 3.5 um is outside 0.42 to 3.0 um}}

    test rows-size-off-grid "a size off the 5 nm grid is refused" -body {
        refusal [with foot_n w 1.052]
    } -result {1 {rf_read_wordline: device foot_n: w 1.052 um is not on the 0.005 um grid}}

    test rows-size-unknown "an unknown device is refused" -body {
        variable wordline
        set sizes $wordline
        refusal [dict set sizes keep_n {w 0.42 l 0.15}]
    } -result {1 {rf_read_wordline: unknown device keep_n}}

    test rows-size-strip "the strip refuses what the cell refuses" -body {
        variable bitcell
        ::blesize::rf_read_rows::layout [with top_n l 0.2] $bitcell 16
    } -returnCodes error -result {rf_read_wordline: device top_n: l 0.2 um is outside 0.15 to 0.15 um}

    cleanupTests
}
namespace delete ::rows_test
