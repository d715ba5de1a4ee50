package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::rows_write_test {
    namespace import ::tcltest::*

    variable bitcell {
        fwd_n {w 0.42 l 0.15} fwd_p {w 0.70 l 0.35} fb_n {w 0.42 l 1.48} fb_p {w 0.42 l 0.35}
        wa_n {w 0.42 l 0.15} wa_p {w 1.50 l 0.35} wb_n {w 0.42 l 0.15} wb_p {w 1.50 l 0.35}
        r0_t {w 0.94 l 0.15} r0_b {w 0.94 l 0.15} r1_t {w 0.94 l 0.15} r1_b {w 0.94 l 0.15}
    }
    variable tile {height 6740 WWLA 2245 WWLB 2615 WWLAB 5985 WWLBB 6355}

    # Sizes of every device of a cell: nfets n, pfets p, keepers 0.42 um by keeper, the inverters that
    # drive the wordlines drive_n and drive_p.
    proc sizes {cell gates n p keeper drive_n drive_p} {
        set drivers {}
        foreach gate $gates {
            if {[dict exists $gate out] && [dict get $gate out] in {WWLA WWLB WWLAB WWLBB}} {
                lappend drivers [dict get $gate name]
            }
        }
        set sizes [dict create]
        dict for {device connection} [::blesize::gates::connections $gates] {
            set nfet [expr {[lindex $connection 0] eq "nfet"}]
            if {[string match *_keep $device]} {
                dict set sizes $device [dict create w 0.42 l $keeper]
            } elseif {[regsub {_[np]$} $device {}] in $drivers} {
                dict set sizes $device [dict create w [expr {$nfet ? $drive_n : $drive_p}] l [expr {$nfet ? 0.15 : 0.35}]]
            } else {
                dict set sizes $device [dict create w [expr {$nfet ? $n : $p}] l [expr {$nfet ? 0.15 : 0.35}]]
            }
        }
        return $sizes
    }

    # The least sizes and large ones, as {decoder sizes, wordline gates, wordline sizes}.
    proc least {} {
        set gates [::blesize::rf_write_wordline::gates]
        return [list [sizes rf_decoder_nor4 [::blesize::rf_decoder_nor4::gates] 0.42 0.42 0.35 0.42 0.42] $gates \
            [sizes rf_write_wordline $gates 0.42 0.42 0.35 0.42 0.42]]
    }

    proc large {} {
        set gates [::blesize::rf_write_wordline::gates {true 4 complement 3}]
        return [list [sizes rf_decoder_nor4 [::blesize::rf_decoder_nor4::gates] 1.5 3.0 1.5 3.0 6.0] $gates \
            [sizes rf_write_wordline $gates 1.5 3.0 1.5 3.0 6.0]]
    }

    proc names {ports} {
        return [lmap port $ports {lindex $port 0}]
    }

    # The centres of the boxes painted on a layer by a Magic script, in nm.
    proc centres {text layer} {
        set found [dict create]
        foreach {all x1 y1 x2 y2} [regexp -all -inline "box values (\\S+)um (\\S+)um (\\S+)um (\\S+)um\npaint $layer\n" $text] {
            lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}] x1 y1 x2 y2
            dict set found [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]] 1
        }
        return $found
    }

    # PORTS
    test rows_write-ports-order "16 words have 87 ports: the rails, the enables, CUT, RESET, the wordlines, the supplies" -body {
        set names [names [::blesize::rf_write_rows::ports 16]]
        list [llength $names] [lmap index {0 3 4 8 15 16 17 18 19 20 21 36 37 84 85 86} {lindex $names $index}]
    } -result {87 {{RTA[0]} {RTA[3]} {RFA[0]} {RTB[0]} {RFB[3]} WEA WEB1 CUT_A CUT_B RESET {WWLA[0]} {WWLA[15]} {WWLAB[0]} {WWLBB[15]} VDD VSS}}

    test rows_write-ports-directions "the rails and controls are inputs, the wordlines outputs, the supplies inout" -body {
        set counts [dict create]
        foreach port [::blesize::rf_write_rows::ports 16] {
            dict incr counts [lindex $port 1]
        }
        set counts
    } -result {in 21 out 64 inout 2}

    test rows_write-ports-two "2 words have the same inputs and 8 wordlines" -body {
        llength [::blesize::rf_write_rows::ports 2]
    } -result 31

    foreach {words reason} {0 none 1 {one, odd} 3 odd 18 {past 16} sixteen text 4.0 {not whole}} {
        test rows_write-words-$words "a word count that is $reason is refused" -body [list ::blesize::rf_write_rows::ports $words] \
            -returnCodes error -result "rf_write_rows: words '$words' is not an even number from 2 to 16"
    }

    # DECODER INPUTS
    test rows_write-rails-words "a decoder takes the false rail of each 1 bit of its word and the true rail of each 0" -body {
        lmap {word port} {0 A 5 B 10 A 15 B} {
            dict values [::blesize::rf_write_rows::rails $word $port]
        }
    } -result {{{RTA[0]} {RTA[1]} {RTA[2]} {RTA[3]}} {{RFB[0]} {RTB[1]} {RFB[2]} {RTB[3]}} {{RTA[0]} {RFA[1]} {RTA[2]} {RFA[3]}} {{RFB[0]} {RFB[1]} {RFB[2]} {RFB[3]}}}

    # A rail is high when it mismatches the address: the true rail of a 1 bit, the false rail of a 0 bit.
    test rows_write-rails-select "every address leaves the inputs of its own word's decoder low and no other's" -body {
        set wrong {}
        foreach port {A B} {
            for {set address 0} {$address < 16} {incr address} {
                set high {}
                for {set bit 0} {$bit < 4} {incr bit} {
                    lappend high [expr {($address >> $bit) & 1 ? "RT$port\[$bit\]" : "RF$port\[$bit\]"}]
                }
                set selected {}
                for {set word 0} {$word < 16} {incr word} {
                    set inputs [dict values [::blesize::rf_write_rows::rails $word $port]]
                    if {![llength [lmap input $inputs {expr {$input in $high ? $input : [continue]}}]]} {
                        lappend selected $word
                    }
                }
                if {$selected ne $address} {
                    lappend wrong "$port $address: $selected"
                }
            }
        }
        set wrong
    } -result {}

    test rows_write-nets "a row's cells share DECA and DECB by word and take the common controls" -body {
        set decoder [::blesize::rf_write_rows::decoder_nets 6 B]
        set wordline [::blesize::rf_write_rows::wordline_nets 6]
        list [dict get $decoder DEC] [dict get $decoder RESET] [dict get $wordline DECB] [dict get $wordline CUT_B] \
            [dict get $wordline WWLBB]
    } -result {{DECB[6]} RESET {DECB[6]} CUT_B {WWLBB[6]}}

    test rows_write-rails-port "a port other than A or B is refused" -body {
        ::blesize::rf_write_rows::rails 3 C
    } -returnCodes error -result "rf_write_rows: port 'C' is not A or B"

    test rows_write-schematic-instances "4 words place 8 decoders and 4 wordline cells, named by word and port" -body {
        set text [::blesize::rf_write_rows::schematic 4]
        list [regexp -all -line {^C \{rf_decoder_nor4.sym\}} $text] [regexp -all -line {^C \{rf_write_wordline.sym\}} $text] \
            [regexp -all -line {name=xdecoder3_b\}$} $text] [regexp -all -line {name=xwordline3\}$} $text] \
            [regexp -all -line {^C \{devices/lab_pin.sym\} .*lab=RFB\[0\]\}$} $text]
    } -result {8 4 1 1 2}

    # TILE
    test rows_write-tile "the tile gives the bitcell row's height and write wordline tracks" -body {
        variable bitcell
        ::blesize::rf_write_rows::tile $bitcell
    } -result {height 6740 WWLA 2245 WWLB 2615 WWLAB 5985 WWLBB 6355}

    foreach {name key value result} {
        pair-least WWLB 2615 ok pair-close WWLB 2610 refused
        rail-least WWLBB 6355 ok rail-close WWLBB 6360 refused
    } {
        test rows_write-tile-$name "wordline tracks a metal1 space apart with their vias pass, 5 nm closer fail" -body {
            variable tile
            set changed [dict replace $tile $key $value]
            expr {[catch {::blesize::rf_write_rows::check_tile $changed}] ? "refused" : "ok"}
        } -result $result
    }

    # METAL4
    # DECB's drop spans 1000 to 3000 nm: a level at 3700 clears it only in a column left of DECB's.
    foreach {order result} {{DECB DECA} 1 {DECA DECB} 1 {DECB RESET} 0 {RESET DECB} 1} {
        test rows_write-metal4-[join $order -] "a level crosses the drop of a net only in a column right of that net's" -body {
            set levels {DECB 1000 DECA 3700 RESET 2000}
            set targets {DECB 3000 DECA 3700 RESET 2000}
            ::blesize::rf_write_rows::clear $order $levels $targets 630
        } -result $result
    }

    test rows_write-metal4-pitch "a level 630 nm off a drop's end clears it, 625 nm does not" -body {
        set targets {DECB 3000 DECA 3630 RESET 3625}
        list [::blesize::rf_write_rows::clear {DECB DECA} {DECB 1000 DECA 3630} $targets 630] \
            [::blesize::rf_write_rows::clear {DECB RESET} {DECB 1000 RESET 3625} $targets 630]
    } -result {1 0}

    # Plans of the two cells with only what the metal4 routes read: the tracks of RESET and DEC in the decoder,
    # of RESET, DECA and DECB in the wordline cell.
    proc routed {reset dec {height 6740}} {
        return [dict create \
            rf_decoder_nor4 [dict create height $height width 14000 tracks [dict create RESET [list $reset 150 5000] DEC [list $dec 150 5000]]] \
            rf_write_wordline [dict create height $height width 30000 tracks {RESET {315 150 4000} DECA {2340 150 4000} DECB {990 150 4000}}]]
    }

    proc level_of {routes net} {
        foreach wire [dict get $routes wires] {
            lassign $wire name x1 y1 x2 y2
            if {$name eq $net && $y1 == $y2 && $x1 != $x2} {
                lappend levels $y1
            }
        }
        return $levels
    }

    foreach {reset level} {315 3485 3300 4745} {
        test rows_write-metal4-level-$reset "DECA takes the clear level nearest the DEC track, below or above it" -body {
            level_of [::blesize::rf_write_rows::metal4 [routed $reset 4115]] DECA
        } -result $level
    }

    test rows_write-metal4-none "a row too low for a level clear of both decoder tracks is refused" -body {
        ::blesize::rf_write_rows::metal4 [routed 315 945 1600]
    } -returnCodes error -result "rf_write_rows: no metal4 level takes DECA past the RESET and DEC tracks of the decoders"

    # STRIP LAYOUT
    foreach case {least large} {
        test rows_write-layout-$case "with $case sizes 16 words hold 48 cells, the odd words mirrored, and 87 ports" -body {
            variable bitcell
            lassign [$case] decoder gates wordline
            set text [::blesize::rf_write_rows::layout $decoder $gates $wordline $bitcell 16]
            list [regexp -all -line {^getcell rf_decoder_nor4$} $text] [regexp -all -line {^getcell rf_decoder_nor4 v$} $text] \
                [regexp -all -line {^getcell rf_write_wordline$} $text] [regexp -all -line {^getcell rf_write_wordline v$} $text] \
                [regexp -all -line {^identify xdecoder15_b$} $text] [regexp -all -line {^port make} $text] \
                [lrange [split $text \n] 2 5]
        } -result {16 16 8 8 1 87 {{drc off} {snap internal} {addpath ../rf_decoder_nor4} {addpath ../rf_write_wordline}}}
    }

    # Each decoder input takes a via2 on the line of its rail at the height of its track.
    test rows_write-layout-vias "each decoder's inputs land on the lines of the rails that mismatch its word" -body {
        variable bitcell
        variable tile
        lassign [least] decoder gates wordline
        set plans [::blesize::rf_write_rows::plans $decoder $gates $wordline $tile]
        set vias [centres [::blesize::rf_write_rows::layout $decoder $gates $wordline $bitcell 16] via2]
        set places [dict create]
        foreach line [::blesize::rf_write_rows::strip_lines $plans] {
            dict set places [lindex $line 0] [lindex $line 1]
        }
        set wrong {}
        set count 0
        for {set word 0} {$word < 16} {incr word} {
            foreach port {A B} {
                dict for {input rail} [::blesize::rf_write_rows::rails $word $port] {
                    set y [lindex [dict get $plans rf_decoder_nor4 tracks $input] 0]
                    set centre [list [dict get $places $rail] [::blesize::rf_write_rows::place_y $tile $word $y]]
                    incr count
                    if {![dict exists $vias $centre]} {
                        lappend wrong "word $word port $port $input"
                    }
                }
            }
        }
        list $count $wrong
    } -result {128 {}}

    test rows_write-layout-array "each wordline pin lies at the height of rf_array's pin of the same name" -body {
        variable bitcell
        variable tile
        lassign [least] decoder gates wordline
        set plans [::blesize::rf_write_rows::plans $decoder $gates $wordline $tile]
        set array [::blesize::rf_array::pins [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $bitcell]] 16 8]
        set wrong {}
        set count 0
        foreach pin [::blesize::rf_write_rows::pins $plans $tile 16] {
            lassign $pin name - - y1 - y2
            if {[string match WWL* $name]} {
                incr count
                lassign [lindex $array [lsearch -exact -index 0 $array $name]] - - - ay1 - ay2
                if {$ay1 != $y1 || $ay2 != $y2} {
                    lappend wrong $name
                }
            }
        }
        list $count $wrong
    } -result {64 {}}

    test rows_write-layout-inside "no metal2, metal3 or metal4 of the strip leaves its box" -body {
        variable bitcell
        variable tile
        lassign [large] decoder gates wordline
        set plans [::blesize::rf_write_rows::plans $decoder $gates $wordline $tile]
        set width [::blesize::rf_write_rows::width $plans]
        set top [expr {16 * [dict get $tile height]}]
        set text [::blesize::rf_write_rows::layout $decoder $gates $wordline $bitcell 16]
        set outside 0
        set count 0
        foreach {all x1 y1 x2 y2 layer} [regexp -all -inline "box values (\\S+)um (\\S+)um (\\S+)um (\\S+)um\npaint (\\S+)\n" $text] {
            if {$layer ni {m2 m3 m4 via1 via2 via3}} {
                continue
            }
            incr count
            lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}] x1 y1 x2 y2
            if {$x1 < 0 || $y1 < 0 || $x2 > $width || $y2 > $top} {
                incr outside
            }
        }
        list [expr {$count > 1000}] $outside
    } -result {1 0}

    # REFUSALS
    test rows_write-layout-garbled "a garbled size of the wordline cell is refused" -body {
        variable bitcell
        lassign [least] decoder gates wordline
        dict set wordline at1_n w wide
        ::blesize::rf_write_rows::layout $decoder $gates $wordline $bitcell 16
    } -returnCodes error -result "rf_write_wordline: device at1_n: w 'wide' is not a number"

    test rows_write-layout-missing "a decoder device without a size is refused" -body {
        variable bitcell
        lassign [least] decoder gates wordline
        ::blesize::rf_write_rows::layout [dict remove $decoder nor_foot] $gates $wordline $bitcell 16
    } -returnCodes error -result "rf_decoder_nor4: device nor_foot has no size"

    test rows_write-layout-words "an odd word count is refused before any drawing" -body {
        variable bitcell
        lassign [least] decoder gates wordline
        ::blesize::rf_write_rows::layout $decoder $gates $wordline $bitcell 15
    } -returnCodes error -result "rf_write_rows: words '15' is not an even number from 2 to 16"

    test rows_write-plans-height "the cells follow the tile's height, and a tile too low for their tracks is refused" -body {
        variable tile
        lassign [least] decoder gates wordline
        set taller [::blesize::rf_write_rows::plans $decoder $gates $wordline [dict replace $tile height 6750]]
        list [dict get $taller rf_decoder_nor4 height] [dict get $taller rf_write_wordline height] \
            [catch {::blesize::rf_write_rows::plans $decoder $gates $wordline [dict replace $tile height 5660]} message] $message
    } -match glob -result {6750 6750 1 {rf_decoder_nor4: * tracks need a height of * nm, more than the frame's 5660 nm}}

    cleanupTests
}
namespace delete ::rows_write_test
