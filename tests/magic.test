package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require blesize

namespace eval ::magic_test {
    namespace import ::tcltest::*

    variable provisional {
        fwd_n {w 0.42 l 0.15} fwd_p {w 0.42 l 0.35} fb_n {w 0.42 l 3.0} fb_p {w 0.42 l 0.7}
        wa_n {w 0.42 l 0.15} wa_p {w 0.84 l 0.35} wb_n {w 0.42 l 0.15} wb_p {w 0.84 l 0.35}
        r0_t {w 0.42 l 0.15} r0_b {w 0.42 l 0.15} r1_t {w 0.42 l 0.15} r1_b {w 0.42 l 0.15}
    }

    # device lmin lmax, in um
    variable ranges {
        fwd_n 0.15 2 fwd_p 0.35 2 fb_n 0.15 6 fb_p 0.35 2 wa_n 0.15 2 wa_p 0.35 2
        wb_n 0.15 2 wb_p 0.35 2 r0_t 0.15 2 r0_b 0.15 2 r1_t 0.15 2 r1_b 0.15 2
    }

    proc with {device key value} {
        variable provisional
        set sizes $provisional
        dict set sizes $device $key $value
        return $sizes
    }

    proc fails {sizes} {
        set failed [catch {::blesize::rf_bitcell::tile::check_sizes $sizes} message]
        return [list $failed $message]
    }

    # SIZE CHECKS
    foreach {device lmin lmax} $ranges {
        foreach {key value} [list w 0.415 w 1.505 l [format %.3f [expr {$lmin - 0.005}]] l [format %.3f [expr {$lmax + 0.005}]]] {
            test magic-size-$device-$key-$value "$device $key $value um is refused, naming the device" -body {
                lassign [fails [with $device $key $value]] failed message
                list $failed [string match "*device $device: $key*outside*" $message]
            } -result {1 1}
        }
        foreach {key value} [list w 0.42 w 1.5 l $lmin l $lmax] {
            test magic-size-$device-$key-$value-limit "$device $key $value um at the limit is taken" -body {
                dict get [::blesize::rf_bitcell::tile::check_sizes [with $device $key $value]] $device $key
            } -result [expr {round($value * 1000)}]
        }
        test magic-size-$device-missing "a sizes dict without $device is refused" -body {
            variable provisional
            lassign [fails [dict remove $provisional $device]] failed message
            list $failed [string match "*device $device has no size*" $message]
        } -result {1 1}
    }

    test magic-size-no-l "a device without l is refused" -body {
        variable provisional
        set sizes $provisional
        fails [dict set sizes wb_p {w 0.84}]
    } -result {1 {rf_bitcell: device wb_p has no l}}

    test magic-size-garbled "a size that is no number is refused" -body {
        fails [with r1_b w 0.4x]
    } -result {1 {rf_bitcell: device r1_b: w '0.4x' is not a number}}

    test magic-size-off-grid "a size off the 5 nm grid is refused" -body {
        fails [with fb_p l 0.702]
    } -result {1 {rf_bitcell: device fb_p: l 0.702 um is not on the 0.005 um grid}}

    test magic-size-unknown "an unknown device is refused" -body {
        variable provisional
        set sizes $provisional
        fails [dict set sizes r2_t {w 0.42 l 0.15}]
    } -result {1 {rf_bitcell: unknown device r2_t}}

    test magic-size-not-dict "sizes that are no dict are refused" -body {
        fails {fwd_n {w 0.42 l 0.15} fwd_p}
    } -result {1 {rf_bitcell: the sizes are not a dict of devices}}

    test magic-layout-refuses-first "the layout is not drawn for a size out of range" -body {
        catch {::blesize::rf_bitcell::layout [with fb_n l 6.05]} message
        set message
    } -result {rf_bitcell: device fb_n: l 6.05 um is outside 0.15 to 6.0 um}

    # GEOMETRY PROCS
    test magic-um "nanometres are written as micrometres" -body {
        list [::blesize::magic::um 465] [::blesize::magic::um -85] [::blesize::magic::um 6000] [::blesize::magic::um 0]
    } -result {0.465um -0.085um 6.000um 0.000um}

    test magic-um-off-grid "a coordinate off the 5 nm grid is refused" -body {
        catch {::blesize::magic::um 462} message
        set message
    } -result {coordinate 462 nm is not on the 5 nm grid}

    test magic-box-empty "an empty box is refused" -body {
        catch {::blesize::magic::paint m1 0 0 0 100} message
        set message
    } -result {empty box 0 0 0 100}

    test magic-paint "a painted box" -body {
        ::blesize::magic::paint ndiff 0 -130 150 420
    } -result "box values 0.000um -0.130um 0.150um 0.420um\npaint ndiff\n"

    test magic-mcon "metal1 covers an mcon by 30 nm and 60 nm along its axis" -body {
        ::blesize::magic::mcon 100 200 x
    } -result "box values 0.100um 0.200um 0.270um 0.370um\npaint mcon\nbox values 0.040um 0.170um 0.330um 0.400um\npaint m1\n"

    test magic-via-stack "a via stack is a 0.26 um via in 0.26 by 0.32 um pads" -body {
        set lines [split [::blesize::magic::via_stack 1000 500] \n]
        list [lindex $lines 2] [lindex $lines 4] [lindex $lines 6]
    } -result {{box values 0.870um 0.340um 1.130um 0.660um} {box values 0.870um 0.370um 1.130um 0.630um} {box values 0.870um 0.340um 1.130um 0.660um}}

    test magic-port "a port is a label made a port with its use" -body {
        ::blesize::magic::port VDD 11 m1 0 0 140 140 power
    } -result "box values 0.000um 0.000um 0.140um 0.140um\nlabel VDD c m1\nport make 11\nport use power\nport class default\n"

    test magic-point "a point is a box of no size" -body {
        ::blesize::magic::point 4520 -85
    } -result "box values 4.520um -0.085um 4.520um -0.085um\n"

    test magic-point-off-grid "a point off the 5 nm grid is refused" -body {
        ::blesize::magic::point 4520 -83
    } -returnCodes error -result {coordinate -83 nm is not on the 5 nm grid}

    test magic-label-bracket "a bracketed name stays one Tcl word" -body {
        set line [lindex [split [::blesize::magic::label {WWLA[3]} m1 0 0 140 140] \n] 1]
        list $line [llength $line] [lindex $line 1]
    } -result {{label {WWLA[3]} c m1} 4 {WWLA[3]}}

    test magic-label-plain "a plain name is written as it is" -body {
        ::blesize::magic::label VDD m1 0 0 140 140
    } -result "box values 0.000um 0.000um 0.140um 0.140um\nlabel VDD c m1\n"

    test magic-mos-check-short "a transistor under the kit's length is refused" -body {
        catch {::blesize::magic::mos_check {type pfet_01v8_lvt l 150}} message
        set message
    } -result {transistor l 150 nm is below the kit's 350 nm}

    test magic-mos-check-type "an unknown transistor type is refused" -body {
        catch {::blesize::magic::mos_check {type nfet_05v0_nvt}} message
        set message
    } -result {unknown transistor type nfet_05v0_nvt}

    test magic-mos-draw "one transistor: diffusion, gate with end caps, two contacts" -body {
        set text [::blesize::magic::mos_draw {type nfet_01v8_lvt w 420 l 150}]
        list [regexp -all {paint ndc} $text] [string match "*0.000um -0.130um 0.150um 0.550um\npaint poly\n*paint nfetlvt*" $text] \
            [::blesize::magic::mos_extent {type nfet_01v8_lvt w 420 l 150}]
    } -result {2 1 {-285 -130 435 550}}

    # STRIPS
    test magic-between-unequal "unequal widths need the longer jog region, in both orders" -body {
        set sizes {a {w 420 l 150} b {w 1000 l 150}}
        list [::blesize::rf_bitcell::tile::between $sizes a b 1] [::blesize::rf_bitcell::tile::between $sizes b a 1] \
            [::blesize::rf_bitcell::tile::between $sizes a a 1] [::blesize::rf_bitcell::tile::between $sizes a a 0]
    } -result {325 325 280 210}

    test magic-widest "the widest of unequal devices, in both orders" -body {
        set sizes {a {w 420} b {w 1000}}
        list [::blesize::rf_bitcell::tile::widest $sizes {a b}] [::blesize::rf_bitcell::tile::widest $sizes {b a}]
    } -result {1000 1000}

    test magic-notch "a lower part between two taller parts is a notch, whichever side is taller" -body {
        list [::blesize::rf_bitcell::tile::notch_spans {{0 0 100 900} {100 0 725 420} {725 0 900 600}}] \
            [::blesize::rf_bitcell::tile::notch_spans {{0 0 100 600} {100 0 725 420} {725 0 900 900}}] \
            [::blesize::rf_bitcell::tile::notch_spans {{0 0 100 420} {100 0 725 600} {725 0 900 900}}]
    } -result {{{100 725}} {{100 725}} {}}

    test magic-open-gap "a 735 nm gap between gates leaves LVTN open; diffusion notches are left to the implant bands" -body {
        ::blesize::rf_bitcell::tile::open_gaps {rectangles {{0 0 100 900} {100 0 725 420} {725 0 900 900}}
            gates {a {0 0 100 420} b {835 0 985 420}}}
    } -result {{100 835}}

    test magic-read-strip "the read strip takes the least middle regions" -body {
        variable provisional
        set strip [::blesize::rf_bitcell::tile::read_strip [::blesize::rf_bitcell::tile::check_sizes $provisional] 0 0]
        lmap middle [dict get $strip middles] {expr {[lindex $middle 1] - [lindex $middle 0]}}
    } -result {210 280 210}

    test magic-open-gap-channel "the channel of a 0.625 um gate is no gap in the diffusion" -body {
        set sizes [::blesize::rf_bitcell::tile::check_sizes [with fwd_n l 0.625]]
        set strip [::blesize::rf_bitcell::tile::strip $sizes nfet_01v8_lvt 180 0 140 {{end QB} {gate fwd_n} {contact VSS} {gate fb_n} {end Q}}]
        list [::blesize::rf_bitcell::tile::open_gaps $strip] [dict exists [::blesize::rf_bitcell::tile::plan $sizes] width]
    } -result {{} 1}

    # PLAN AND SCRIPT
    test magic-plan-provisional "the tile of the provisional sizes" -body {
        variable provisional
        set plan [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $provisional]]
        list [dict get $plan width] [dict get $plan height]
    } -result {4520 5560}

    test magic-plan-grows "a longer feedback nfet widens the tile by its length" -body {
        set short [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes [with fb_n l 3.0]]]
        set long [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes [with fb_n l 5.5]]]
        expr {[dict get $long width] - [dict get $short width]}
    } -result 2500

    test magic-script "the script starts with its title and makes the ports in order" -body {
        variable provisional
        set text [::blesize::rf_bitcell::layout $provisional build/out]
        list [lindex [split $text \n] 0] [regexp -all -inline {label (\w+) c m[12]\nport make (\d+)} $text] \
            [string match "*cd build/out\nsave rf_bitcell\ngds write rf_bitcell.gds\n*" $text]
    } -result [list {# rf_bitcell layout, generated by blesize from the sizing of the bitcell} \
        {{label WWLA c m1
port make 1} WWLA 1 {label WWLAB c m1
port make 2} WWLAB 2 {label WWLB c m1
port make 3} WWLB 3 {label WWLBB c m1
port make 4} WWLBB 4 {label RWL0 c m1
port make 5} RWL0 5 {label RWL1 c m1
port make 6} RWL1 6 {label WBLA c m2
port make 7} WBLA 7 {label WBLB c m2
port make 8} WBLB 8 {label RBL0 c m2
port make 9} RBL0 9 {label RBL1 c m2
port make 10} RBL1 10 {label VDD c m1
port make 11} VDD 11 {label VSS c m1
port make 12} VSS 12} 1]

    test magic-script-bbox "the abutment box is the tile, set from a box in um" -body {
        variable provisional
        string match "*box values 0.000um 0.000um 4.520um 5.560um\nproperty FIXED_BBOX \\\[box values\\\]\n*" [::blesize::rf_bitcell::layout $provisional]
    } -result 1

    test magic-script-steps "the recipe reads as named steps" -body {
        variable provisional
        regexp -all -inline -line {^# [A-Z ]+$} [::blesize::rf_bitcell::layout $provisional]
    } -result {{# PLACE DEVICES} {# CONNECT GATES} {# ROUTE STORAGE} {# ROUTE WORDLINES} {# ROUTE BITLINES} {# SHIELD BITLINES} {# ROUTE SUPPLIES} {# TIE WELLS} {# MARK IMPLANTS} {# LABEL PORTS} {# SAVE}}

    # SHIELDS
    proc tile {sizes} {
        return [::blesize::rf_bitcell::tile::plan [::blesize::rf_bitcell::tile::check_sizes $sizes]]
    }

    # Metal2 lines of the tile and of its neighbours on both sides, as name and centre.
    proc lines {plan} {
        set width [dict get $plan width]
        set lines {}
        foreach shift [list [expr {-$width}] 0 $width] {
            dict for {bitline x} [dict get $plan columns] {
                lappend lines [list $bitline [expr {$x + $shift}]]
            }
            foreach shield [dict get $plan shields] {
                lassign $shield net x1 x2
                lappend lines [list $net [expr {($x1 + $x2) / 2 + $shift}]]
            }
        }
        return $lines
    }

    # The nearest metal2 line on the left and on the right of each read bitline.
    proc sides {plan} {
        set sides {}
        foreach bitline {RBL0 RBL1} {
            set x [dict get $plan columns $bitline]
            set left {}
            set right {}
            foreach line [lines $plan] {
                lassign $line name centre
                if {$centre < $x && ($left eq "" || $centre > [lindex $left 1])} {
                    set left $line
                }
                if {$centre > $x && ($right eq "" || $centre < [lindex $right 1])} {
                    set right $line
                }
            }
            lappend sides $bitline [list [lindex $left 0] [lindex $right 0]]
        }
        return $sides
    }

    # Shields closer than 140 nm to a bitline's via pad of 260 nm or its line of 140 nm, here or next door.
    proc too_close {plan} {
        set width [dict get $plan width]
        set found {}
        foreach shift [list [expr {-$width}] 0 $width] {
            foreach shield [dict get $plan shields] {
                lassign $shield net x1 x2
                dict for {bitline x} [dict get $plan columns] {
                    set x [expr {$x + $shift}]
                    foreach {part half} {pad 130 line 70} {
                        set gap [expr {max($x1 - ($x + $half), ($x - $half) - $x2)}]
                        if {$gap < 140} {
                            lappend found [list $net $x1 $bitline $x $part $gap]
                        }
                    }
                }
            }
        }
        return $found
    }

    test magic-shield-sides "a supply line lies on each side of each read bitline" -body {
        variable provisional
        sides [tile $provisional]
    } -result {RBL0 {VSS VDD} RBL1 {VDD VSS}}

    test magic-shield-edge "the left-edge shield keeps the metal2 space to the next tile's WBLB" -body {
        variable provisional
        set plan [tile $provisional]
        set first [lindex [dict get $plan shields] 0]
        list $first [expr {[dict get $plan columns WBLB] + 70 + 140 <= [dict get $plan width] + [lindex $first 1]}]
    } -result {{VSS 0 140} 1}

    test magic-shield-space "the shields keep the metal2 space from the bitlines' via pads and lines" -body {
        variable provisional
        too_close [tile $provisional]
    } -result {}

    test magic-shielded-pitch "a via pad, a shield and two spaces" -body {
        ::blesize::rf_bitcell::tile::shielded_pitch
    } -result 680

    foreach {device lmin lmax} $ranges {
        foreach {key value} [list w 0.42 w 1.5 l $lmin l $lmax] {
            test magic-shield-$device-$key-$value "the tile with $device $key $value um keeps its shields" -body {
                set plan [tile [with $device $key $value]]
                list [sides $plan] [too_close $plan]
            } -result {{RBL0 {VSS VDD} RBL1 {VDD VSS}} {}}
        }
    }

    # IMPLANTS
    # Each hint as name and box in nm.
    proc hints {text} {
        set hints {}
        foreach {all x1 y1 x2 y2 name} [regexp -all -inline {box values (\S+)um (\S+)um (\S+)um (\S+)um\nproperty (MASKHINTS_\w+) \{\*\}\[box values\]\n} $text] {
            lappend hints $name [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}]
        }
        return $hints
    }

    test magic-implant-hints "both implant hints run from edge to edge of the tile, as separate words" -body {
        variable provisional
        set lines [split [::blesize::rf_bitcell::layout $provisional] \n]
        set found {}
        foreach index [lsearch -all $lines "property MASKHINTS_*"] {
            lappend found [lindex $lines $index-1] [lindex $lines $index]
        }
        set found
    } -result {{box values 0.000um 0.905um 4.520um 2.835um} {property MASKHINTS_NSDM {*}[box values]} {box values 0.000um 3.520um 4.520um 4.610um} {property MASKHINTS_PSDM {*}[box values]}}

    test magic-implant-enclosure "the hints enclose the diffusion and gates of every strip by 125 nm" -body {
        variable provisional
        set wide [dict map {device size} $provisional {dict set size w 1.5}]
        set short {}
        foreach sizes [list $provisional $wide] {
            set plan [tile $sizes]
            set hints [hints [::blesize::rf_bitcell::layout $sizes]]
            dict for {name strip} [dict get $plan strips] {
                set hint [expr {[dict get $strip type] eq "nfet_01v8_lvt" ? "MASKHINTS_NSDM" : "MASKHINTS_PSDM"}]
                lassign [dict get $hints $hint] - bottom - top
                foreach box [concat [dict get $strip rectangles] [dict values [dict get $strip gates]]] {
                    lassign $box - y1 - y2
                    if {$y1 - $bottom < 125 || $top - $y2 < 125} {
                        lappend short [list $name $hint $box]
                    }
                }
            }
        }
        list [llength $hints] $short
    } -result {4 {}}

    # PINS
    test magic-pin-layers "wordline pins are metal1 on their track, bitline pins metal2 on their column" -body {
        variable provisional
        set plan [tile $provisional]
        set found {}
        foreach port {WWLA WWLAB WWLB WWLBB RWL0 RWL1} {
            lassign [::blesize::rf_bitcell::tile::pin $plan $port] layer x1 y1 x2 y2
            lappend found $port $layer [expr {($y1 + $y2) / 2 == [dict get $plan tracks $port]}]
        }
        foreach port {WBLA WBLB RBL0 RBL1} {
            lassign [::blesize::rf_bitcell::tile::pin $plan $port] layer x1 y1 x2 y2
            lappend found $port $layer [expr {($x1 + $x2) / 2 == [dict get $plan columns $port]}]
        }
        set found
    } -result {WWLA m1 1 WWLAB m1 1 WWLB m1 1 WWLBB m1 1 RWL0 m1 1 RWL1 m1 1 WBLA m2 1 WBLB m2 1 RBL0 m2 1 RBL1 m2 1}

    test magic-pin-unknown "an unknown port is refused, naming it" -body {
        variable provisional
        ::blesize::rf_bitcell::tile::pin [tile $provisional] Q
    } -returnCodes error -result {rf_bitcell: no port Q}

    test magic-pin-unknown-wordline "an unknown wordline is refused, naming it" -body {
        variable provisional
        ::blesize::rf_bitcell::tile::pin [tile $provisional] WWLC
    } -returnCodes error -match glob -result {*WWLC*}

    cleanupTests
}
namespace delete ::magic_test
