# ---------------------------------------------------------------------------
# period.test    refresh period checks at elaboration
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Icarus's elaboration messages for the controller at one PERIOD, or "ok"
proc elaborate {period} {
    global root
    set image [file join [temporaryDirectory] period_$period.vvp]
    set failed [catch {exec iverilog -g2012 -Pandret_refresh.PERIOD=$period -o $image \
                           $root/rtl/andret_refresh.sv 2>@1} output]
    file delete -force $image
    if {$failed} {
        return [lsort -unique [regexp -all -inline {andret_refresh: [^\n]*} $output]]
    }
    return ok
}

# ---------------------------------------------------------------------------
# periods that elaborate
# ---------------------------------------------------------------------------

test period_default {the 480 cycles of the RTL elaborate} -body {
    elaborate 480
} -result ok

test period_longest {496 cycles are 9.92 us, the longest multiple of 16 within 10 us} -body {
    elaborate 496
} -result ok

test period_shortest {48 cycles leave one user cycle a row} -body {
    elaborate 48
} -result ok

# ---------------------------------------------------------------------------
# periods that must fail, each for its own reason
# ---------------------------------------------------------------------------

test period_too_long {512 cycles are 10.24 us, past the 10 us hold} -body {
    elaborate 512
} -result {{andret_refresh: PERIOD times the 20 ns clock is longer than the 10 us hold}}

test period_not_whole_rows {500 cycles are no multiple of 16 rows} -body {
    elaborate 500
} -result {{andret_refresh: PERIOD is not a multiple of the 16 rows}}

test period_no_user_cycle {32 cycles are two a row, so ready never rises} -body {
    elaborate 32
} -result {{andret_refresh: PERIOD leaves no user cycle, so ready never rises}}

test period_no_write_back {16 cycles leave no cycle for a write-back} -body {
    elaborate 16
} -result {{andret_refresh: PERIOD leaves no cycle for a row's write-back}}

cleanupTests
